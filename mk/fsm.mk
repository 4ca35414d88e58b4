# Calibration FSM compiled for ngspice's d_cosim (Icarus)

FSM_SOURCE := rtl/anicol_cal.sv
FSM_BUILD := build/fsm

.PHONY: fsm fsm-clean

fsm: $(FSM_BUILD)/anicol_cal.vvp

# ngspice lowers the case of sim_args paths, so the output name stays lower case
$(FSM_BUILD)/anicol_cal.vvp: $(FSM_SOURCE)
	mkdir -p $(FSM_BUILD)
	iverilog -g2012 -s anicol_cal -o $@ $<

fsm-clean:
	rm -rf $(FSM_BUILD)
