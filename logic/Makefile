SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
ROOT := $(abspath ..)
BUILD := $(ROOT)/build/logic

.PHONY: bench synth fault unit all

all: synth bench

bench:
	cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) benches/logic.py

synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -s synth.ys

# the planted calibration-sense bug, applied to a copy of the committed tree
fault:
	rm -rf $(BUILD)/fault && mkdir -p $(BUILD)/fault
	cd $(ROOT) && git archive HEAD | tar -x -C $(BUILD)/fault
	cd $(BUILD)/fault && patch -p1 < tests/faults/cal_sense.patch
	cd $(BUILD)/fault && PYTHONPATH=$(BUILD)/fault $(PYTHON) benches/logic.py | tee $(BUILD)/fault.txt
	grep -q '^failures = [1-9]' $(BUILD)/fault.txt

unit:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests/test_plant.py
