RTL := rtl/loop_cosim.sv rtl/mash11.sv rtl/dtc_cal.sv
COSIM := build/cosim/loop_cosim.vvp

.PHONY: cosim

cosim: $(COSIM)

# icarus image of the code path, run by d_cosim through ivlng
$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s loop_cosim -o $@ $(RTL)
