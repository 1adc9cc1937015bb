BUILD ?= ../build/logic
PYTHON ?= python3
RTL = tia_cal.sv tia_clock_gate.sv
MODEL = tia_analog_model.sv

# the clock gate's simulation latch takes a nonblocking assignment, which Verilator flags
VERILATOR_WAIVERS = -Wno-COMBDLY

.PHONY: run smoke cosim logic logic-icarus logic-verilator logic-reset

# one simulator at a time
.NOTPARALLEL:

# the run target always recompiles, so a changed source is never judged by an old build
run:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/tb_tia_cal.vvp tb_tia_cal.sv $(RTL)
	vvp -n $(BUILD)/tb_tia_cal.vvp | tee $(BUILD)/smoke.log

smoke: run
	grep -qx "failures = 0" $(BUILD)/smoke.log

# the logic for ngspice's d_cosim
cosim:
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/tia_cal_cosim.vvp tia_cal_cosim.sv $(RTL)

logic-icarus:
	mkdir -p $(BUILD)
	rm -f $(BUILD)/logic_icarus.log
	iverilog -g2012 -Wall -o $(BUILD)/tb_logic.vvp $(MODEL) tb_logic.sv $(RTL)
	vvp -n $(BUILD)/tb_logic.vvp > $(BUILD)/logic_icarus.log

logic-verilator:
	mkdir -p $(BUILD)
	rm -f $(BUILD)/logic_verilator.log
	verilator --binary --timing --sched-zero-delay $(VERILATOR_WAIVERS) -j 1 --Mdir $(BUILD)/verilator --top-module tb_logic -o tb_logic \
	  $(MODEL) tb_logic.sv $(RTL) > $(BUILD)/verilator_build.log 2>&1 \
	  || { tail -n 40 $(BUILD)/verilator_build.log; exit 1; }
	$(BUILD)/verilator/tb_logic > $(BUILD)/logic_verilator.log

logic-reset:
	mkdir -p $(BUILD)
	rm -f $(BUILD)/reset_icarus.log
	iverilog -g2012 -Wall -o $(BUILD)/tb_reset.vvp tb_reset.sv $(RTL)
	vvp -n $(BUILD)/tb_reset.vvp > $(BUILD)/reset_icarus.log

logic: logic-icarus logic-verilator logic-reset
	$(PYTHON) logic_figures.py $(BUILD)/logic_icarus.log $(BUILD)/logic_verilator.log $(BUILD)/reset_icarus.log
