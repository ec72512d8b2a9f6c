# CONTROL LOGIC
# The decks reach build/logic/pa_ctrl.vvp as $ROOT/build/logic/pa_ctrl.vvp through d_cosim.
PA_CTRL_VVP := build/logic/pa_ctrl.vvp

.PHONY: logic logic-bench logic-flow

logic: $(PA_CTRL_VVP)

$(PA_CTRL_VVP): rtl/pa_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

logic-bench:
	bash logic/bench.sh

logic-flow:
	bash logic/flow.sh
