RTL := rtl/loop_cosim.sv rtl/mash11.sv rtl/dtc_code.sv
COSIM := build/cosim/loop_cosim.vvp

.PHONY: cosim logic

cosim: $(COSIM)

# icarus image of the code path, run by d_cosim through ivlng
$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s loop_cosim -o $@ $(RTL)

# icarus images of the logic bench and the reset test, a few seconds, so always rebuilt
logic:
	$(PYTHON) benches/logic.py --build-only
