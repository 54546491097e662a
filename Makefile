# KIRS build and checks

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all logic cdac convert test signoff crossings clean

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

test:
	python3 -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/kirs.toml -j $(JOBS)

# Each block's shortest bench at the crossings of the specification's ranges, outside CI. The
# figures are kept even when a row fails, so the run's status is passed on only after the copy.
crossings: all
	$(SIGNOFF) run crossings/kirs_crossings.toml -j 3; status=$$?; \
	mkdir -p build/crossings; \
	cp build/signoff/kirs_crossings/spec/table.md build/signoff/kirs_crossings/spec/values.csv build/crossings/; \
	cat build/crossings/table.md; exit $$status

clean:
	rm -rf build
