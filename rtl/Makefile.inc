RTL_BUILD := build/rtl
RTL_SOURCES := rtl/zarva_ladder_ctrl.sv
RTL_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
RTL_LOG := $(RTL_BUILD)/tb_zarva_ladder_ctrl.log

.PHONY: rtl rtl-test rtl-check

rtl: $(RTL_BUILD)/zarva_ladder_ctrl_cosim.vvp

$(RTL_BUILD)/zarva_ladder_ctrl_cosim.vvp: rtl/zarva_ladder_ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog $(RTL_IVERILOG_FLAGS) -s zarva_ladder_ctrl_cosim -o $@ $^

$(RTL_BUILD)/tb_zarva_ladder_ctrl.vvp: rtl/tb_zarva_ladder_ctrl.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog $(RTL_IVERILOG_FLAGS) -s tb_zarva_ladder_ctrl -o $@ $^

# The testbench prints its counts and ends with $finish whatever they are. rtl-test,
# the logic bench, fails only when the counts are missing, so that sign-off judges
# them as figures, and rtl-check fails the project's tests on any failure.
rtl-test: $(RTL_BUILD)/tb_zarva_ladder_ctrl.vvp
	vvp -n $< > $(RTL_LOG) || true
	cat $(RTL_LOG)
	grep -q '^failures = ' $(RTL_LOG)

rtl-check: rtl-test
	grep -qx 'failures = 0' $(RTL_LOG)

test: rtl-check
