# CONTROL LOGIC
# The decks reach build/logic/pa_ctrl.vvp as $ROOT/build/logic/pa_ctrl.vvp through d_cosim.
PA_CTRL_VVP := build/logic/pa_ctrl.vvp
PA_CTRL_RTL := rtl/clear_sync.sv rtl/pa_ctrl.sv

.PHONY: logic logic-bench logic-flow

logic: $(PA_CTRL_VVP)

$(PA_CTRL_VVP): $(PA_CTRL_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s pa_ctrl -o $@ $^

logic-bench:
	bash logic/bench.sh

logic-flow:
	bash logic/flow.sh
