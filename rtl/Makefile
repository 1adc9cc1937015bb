BUILD ?= ../build/logic

.PHONY: run smoke

# the run target always recompiles, so a changed source is never judged by an old build
run:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/tb_tia_cal.vvp tb_tia_cal.sv tia_cal.sv tia_clock_gate.sv
	vvp -n $(BUILD)/tb_tia_cal.vvp | tee $(BUILD)/smoke.log

smoke: run
	grep -qx "failures = 0" $(BUILD)/smoke.log
