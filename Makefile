.PHONY: logic

logic: build/sar/kirs_sar_cosim.vvp

build/sar/kirs_sar_cosim.vvp: rtl/kirs_sar.sv bench/kirs_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
