# KIRS build and checks

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
VENV = build/venv
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

.PHONY: all logic cdac convert test signoff clean

all: logic cdac

logic: build/sar/kirs_sar_cosim.vvp

build/sar/kirs_sar_cosim.vvp: rtl/kirs_sar.sv bench/kirs_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

cdac: spice/kirs_cdac.sp

spice/kirs_cdac.sp: spice/gen_cdac.py
	python3 spice/gen_cdac.py > $@.tmp
	mv $@.tmp $@

convert: all
	$(SIGNOFF) sim signoff/kirs.toml convert --corner typical -j 2

# The tests run in their own environment, so a fresh machine needs nothing but Python.
$(VENV)/bin/pytest:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest klayout

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/kirs.toml -j $(JOBS)

clean:
	rm -rf build
