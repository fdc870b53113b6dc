PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/gaitsynth.toml

.PHONY: all test signoff pending loop-full loop-behavioural plots crossings replay-check clean layout

all: cosim logic model layout

include rtl/Makefile.inc
include model/Makefile.inc

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# full transistor loop at typical, outside CI (about 40 minutes)
loop-full: cosim
	$(PYTHON) benches/loop_full.py

plots:
	$(PYTHON) benches/plot_vco.py doc/plots/vco_tuning.png build/signoff/gaitsynth.sim.vco/spec/vco/*/tuning.csv

# block benches at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

# the spur replay against the ngspice model on 2^16 cycles at the slow corner, outside CI
replay-check: all
	$(PYTHON) model/replay_check.py

# the drawn DTC; PYTHON_EXE must have the klayout module
layout:
	$(PYTHON_EXE) layout/dtc.py build/gds/dtc.gds

clean:
	rm -rf build

# the loop on ideal phase blocks, which checks signs and code timing alone
loop-behavioural: cosim
	cd build/cosim && ngspice -b ../../benches/loop_behavioural.sp | grep -E "^(error|Error)"
