RTL := rtl/loop_cosim.sv rtl/mash11.sv rtl/dtc_code.sv
COSIM := build/cosim/loop_cosim.vvp
LOGIC_RTL := $(filter-out rtl/loop_cosim.sv,$(wildcard rtl/*.sv))
LOGIC := build/logic/logic_bench.vvp build/logic/reset_bench.vvp

.PHONY: cosim logic

cosim: $(COSIM)

# icarus image of the code path, run by d_cosim through ivlng
$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s loop_cosim -o $@ $(RTL)

# icarus images of the logic bench and the reset test
logic: $(LOGIC)

$(LOGIC): $(LOGIC_RTL) benches/logic/logic_bench.sv benches/logic/reset_bench.sv benches/logic.py
	$(PYTHON) benches/logic.py --build-only
