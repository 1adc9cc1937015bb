BUILD ?= ../build/logic

.PHONY: smoke

smoke:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/tb_tia_cal.vvp tb_tia_cal.sv tia_cal.sv
	vvp -n $(BUILD)/tb_tia_cal.vvp
