SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup lane channels plots unit signoff test corners reviews clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet -e .

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER)

channels:
	$(PYTHON) -m intrel.channel

plots:
	$(PYTHON) tools/plot_channels.py

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

CORNERS := tt ss_hot ss_cold ff_cold

corners:
	mkdir -p build/results
	for corner in $(CORNERS); do \
		$(PYTHON) benches/lane.py --corner $$corner | tee build/results/lane-$$corner.txt; done

# design-review runs, each at the corners its finding names
reviews:
	mkdir -p build/results
	for corner in $(CORNERS); do \
		$(PYTHON) benches/r1_clock.py --corner $$corner | tee build/results/r1-$$corner.txt; \
		$(PYTHON) benches/driver_op.py --corner $$corner | tee build/results/r4-$$corner.txt; \
		$(PYTHON) benches/tree.py --corner $$corner | tee build/results/r5-$$corner.txt; \
		$(PYTHON) benches/ser40to8.py --corner $$corner | tee build/results/r8-$$corner.txt; done
	for corner in $(CORNERS) ff_hot_high; do \
		$(PYTHON) benches/offstate.py --corner $$corner | tee build/results/r7-$$corner.txt; done

clean:
	rm -rf build
