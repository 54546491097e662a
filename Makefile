# KIRS build and checks

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
VENV = build/venv
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

.PHONY: all gates logic-power power logic logic-bench logic-reset cdac layout layout-png convert model fft records offset-200 flow test signoff crossings clean

all: logic cdac layout gates

logic: build/sar/kirs_sar_cosim.vvp

RTL = rtl/kirs_sar.sv rtl/kirs_clock_gate.sv

build/sar/kirs_sar_cosim.vvp: $(RTL) bench/kirs_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The logic's own testbenches. signoff runs these targets too.
LOGIC_BENCH = bench/logic/kirs_sar_model.sv bench/logic/kirs_sar_harness.sv bench/logic/kirs_sar_tb.sv

logic-bench: $(RTL) $(LOGIC_BENCH)
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic.vvp $^
	vvp -N build/logic/logic.vvp

logic-reset: $(RTL) bench/logic/kirs_sar_reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic_reset.vvp $^
	vvp -N build/logic/logic_reset.vvp

cdac: spice/kirs_cdac.sp

spice/kirs_cdac.sp: spice/gen_cdac.py
	python3 spice/gen_cdac.py > $@.tmp
	mv $@.tmp $@

# Every analog leaf is drawn from IHP's PCells by its own klayout.db script
DRAWN = kirs_comparator kirs_cdac kirs_tgate kirs_bias

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/common.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/$*.py $@

build/gds/kirs_cdac.gds: spice/gen_cdac.py

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

convert: all
	$(SIGNOFF) sim signoff/kirs.toml convert --corner typical -j 2

# The whole IP's current at typical: kirs_adc and the routed logic at transistor level (about an hour)
power: all
	$(SIGNOFF) sim signoff/kirs.toml power --corner typical -j 1

# Stock OpenROAD flow of kirs_sar, always from an empty work folder, then its figures. The flow's
# own output goes to build/flow/run.log, because the sign-off bench reads what this target prints.
# PYTHON_EXE is dropped for the flow, which would otherwise run its own scripts with KLayout's Python.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK = $(CURDIR)/build/flow

define run_flow
	@rm -rf $(1)
	@mkdir -p $(1)
	@echo "flow: kirs_sar through ORFS for ihp-sg13g2, log in $(1:$(CURDIR)/%=%)/run.log"
	@cd $(1) && env -u PYTHON_EXE $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(1) finish > run.log 2>&1 \
	    || { tail -n 40 run.log >&2; echo "flow: ORFS failed" >&2; exit 1; }
endef

flow:
	$(call run_flow,$(FLOW_WORK))
	@python3 flow/flow_report.py $(FLOW_WORK)

# The power testbench's netlist comes from a flow run of its own, out of reach of the flow bench's
# clean-up, so a CI run can't remove it while the power bench reads it.
POWER_FLOW_WORK = $(CURDIR)/build/power_flow
FLOW_SOURCES = $(RTL) $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)

gates: build/power/kirs_sar_gates.sp

build/power/kirs_sar_gates.sp: $(FLOW_SOURCES) flow/gates_spice.py
	$(call run_flow,$(POWER_FLOW_WORK))
	@mkdir -p $(@D)
	python3 flow/gates_spice.py $(POWER_FLOW_WORK)/results/ihp-sg13g2/kirs_sar/base/6_final.v \
	    $(POWER_FLOW_WORK)/results/ihp-sg13g2/kirs_sar/base/6_final.spef -o $@

# Estimated power of the routed logic at the typical library, from OpenSTA with the switching of a
# gate-level run over 20 conversions. The kit's Liberty reads about 1.7 times the transistor current.
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
POWER_RESULTS = $(POWER_FLOW_WORK)/results/ihp-sg13g2/kirs_sar/base

logic-power: build/power/kirs_sar_gates.sp bench/logic/kirs_sar_activity_tb.sv flow/power.tcl
	@mkdir -p build/logic_power
	iverilog -g2012 -o build/logic_power/activity.vvp $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v \
	    $(POWER_RESULTS)/6_final.v bench/logic/kirs_sar_activity_tb.sv 2> build/logic_power/iverilog.log \
	    || { cat build/logic_power/iverilog.log >&2; exit 1; }
	vvp -N build/logic_power/activity.vvp +vcd=build/logic_power/activity.vcd
	KIRS_LIBERTY=$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	    KIRS_NETLIST=$(POWER_RESULTS)/6_final.v KIRS_SPEF=$(POWER_RESULTS)/6_final.spef KIRS_SDC=flow/kirs_sar.sdc \
	    KIRS_VCD=build/logic_power/activity.vcd sta -no_init -exit flow/power.tcl

# The converter model at the typical corner, its block runs included (about 3 minutes)
model: all
	$(SIGNOFF) sim signoff/kirs.toml model --corner typical --samples 0 -j 1 --out build/model

# 64 conversions of a tone on transistors (about an hour), then the model on the same sampled inputs
fft: model
	$(SIGNOFF) sim signoff/kirs.toml fft --corner typical -j 1 --out build/fft
	python3 model/compare_fft.py build/fft/spec/fft/typical/run.log build/model/spec/model/typical/parameters.json \
	    doc/model_vs_transistors.md

# Records too long for CI and the datasheet's curves, from the model runs of a whole signoff run
MODEL_RUNS ?= build/signoff/kirs/spec/model
RUN_NAME ?= $(MODEL_RUNS)
$(VENV)/.plots: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check matplotlib
	touch $@

records: $(VENV)/.plots
	$(VENV)/bin/python model/records.py $(MODEL_RUNS) doc/model_records.md --plots doc/plots --run "$(RUN_NAME)"

# Offset over 200 mismatch samples at typical, on the extracted core
offset-200: all
	$(SIGNOFF) sim signoff/kirs.toml offset --corner typical --samples 200 -j $(JOBS) --out build/offset_200
	{ echo "# Comparator offset over 200 mismatch samples"; echo; \
	  echo "Written by make offset-200: the offset testbench at typical, extracted comparator core, schematic bias."; \
	  echo; cat build/offset_200/spec/table.md; } > doc/offset_200.md

# The tests run in their own environment, so a fresh machine needs nothing but Python.
$(VENV)/bin/pytest:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest klayout numpy

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's ranges, outside CI. The
# figures are kept even when a row fails, so the run's status is passed on only after the copy.
crossings: all
	$(SIGNOFF) run crossings/kirs_crossings.toml -j 3; status=$$?; \
	mkdir -p build/crossings; \
	cp build/signoff/kirs_crossings/spec/table.md build/signoff/kirs_crossings/spec/values.csv build/crossings/; \
	cat build/crossings/table.md; exit $$status

clean:
	rm -rf build
