FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/zarva_ladder_ctrl/base
FLOW_GATES := $(FLOW_BUILD)/gates
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: flow flow-gates flow-bench

flow:
	flow/run.sh

# GATE-LEVEL RUN
# Icarus prints 'sorry' for the cells' ifnone paths and still simulates them. The
# testbench's exit code is not judged here, because figures.py fails unless the
# log ends with its failure count.
flow-gates:
	mkdir -p $(FLOW_GATES)
	iverilog -g2012 -Wno-timescale -s tb_zarva_ladder_ctrl -o $(FLOW_GATES)/tb_zarva_ladder_ctrl.vvp \
	    rtl/tb_zarva_ladder_ctrl.sv $(FLOW_RESULTS)/6_final.v \
	    $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v \
	    > $(FLOW_GATES)/compile.log 2>&1 || { cat $(FLOW_GATES)/compile.log >&2; exit 1; }
	vvp -n $(FLOW_GATES)/tb_zarva_ladder_ctrl.vvp > $(FLOW_GATES)/sim.log 2>&1 || true

# FLOW BENCH
flow-bench:
	flow/run.sh
	$(MAKE) --no-print-directory flow-gates
	python3 flow/figures.py \
	    --route $(FLOW_BUILD)/logs/ihp-sg13g2/zarva_ladder_ctrl/base/5_2_route.json \
	    --slack $(FLOW_BUILD)/reports/ihp-sg13g2/zarva_ladder_ctrl/base/6_corner_slack.rpt \
	    --gates $(FLOW_GATES)/sim.log
