SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS ?= 1
export OPENBLAS_NUM_THREADS ?= 1
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(CONFIGS))

.PHONY: setup layout extract lane lane-reference blocks power power-corners logic flow crossed channels plots unit signoff test corners reviews oob power-idle clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet -e .

RUNS := $(PYTHON) tools/runs.py

# tx_final is drawn by its script; the GDS and its extraction are built, never committed
layout:
	$(PYTHON) layout/tx_final.py build/layout/tx_final.gds

# the capacitance-only extraction and the netlist made from it that signoff and the benches simulate
extract: layout
	signoff extract signoff/tx_final.toml tx_final -D merged= --to build/extracted/magic
	$(PYTHON) tools/merge_fingers.py build/extracted/magic/tx_final.spice build/extracted/tx_final.merged.spice

lane:
	$(RUNS) --summary lane-status-$(CORNER) "lane-$(CORNER)=$(PYTHON) benches/lane.py --corner $(CORNER)"

# the lane and its 2 ps-step reference of the same window at tt, then the comparison
lane-reference:
	$(RUNS) --summary lane-reference-status \
		"lane-reference-tt=$(PYTHON) benches/lane.py --corner tt --reference" \
		"lane-tt=$(PYTHON) benches/lane.py --corner tt" \
		"lane-compare-tt=$(PYTHON) tools/lane_compare.py build/run/lane-reference/tt build/run/lane/tt"

blocks:
	$(RUNS) --summary blocks-status-$(CORNER) "blocks-$(CORNER)=$(PYTHON) benches/blocks.py --corner $(CORNER)"

# each block's power and the energy per bit by group, from the slice with every block's supply metered
power:
	$(RUNS) --summary power-status-$(CORNER) "power-$(CORNER)=$(PYTHON) benches/power.py --corner $(CORNER)"

power-corners:
	$(RUNS) --summary power-status "power-tt=$(PYTHON) benches/power.py --corner tt" "power-ff_cold=$(PYTHON) benches/power.py --corner ff_cold"

# the logic's self-checking bench and reset test, its synthesis, and the planted calibration-sense bug
logic:
	$(MAKE) -C logic synth
	$(RUNS) --summary logic-status "logic=$(PYTHON) benches/logic.py" "logic-fault=$(MAKE) -C logic fault"

# the logic through the kit's stock OpenROAD flow, and the picture of the routed logic
FLOW_GDS := build/flow/results/ihp-sg13g2/intrel_logic/base/6_final.gds
flow:
	rm -rf build/flow
	$(RUNS) --summary flow-status "flow=$(PYTHON) benches/flow.py"
	$${PYTHON_EXE:-python3} tools/plot_layout.py $(FLOW_GDS) doc/plots/logic-routed.png --size 560x560

# each block's short bench at the crossed corners, recorded under results/crossed
CROSSED_BENCHES := bias clockpath tree ser40to8 tx_final driver_op driver drvbias comparators offstate idle
crossed:
	$(PYTHON) tools/crossed.py --jobs 3 $(CROSSED_BENCHES)

channels:
	$(PYTHON) -m intrel.channel

plots:
	$(PYTHON) tools/plot_channels.py

unit:
	$(RUNS) --summary unit-status "unit=$(PYTHON) -m pytest -q tests"

# the smaller configurations run beside intrel's, whose lanes leave cores free, and print when done
signoff: extract
	@status=0; pids=(); logs=(); \
	for config in $(filter-out signoff/intrel.toml,$(CONFIGS)); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1 & pids+=($$!); logs+=($$log); \
	done; \
	signoff run signoff/intrel.toml || status=1; \
	for i in "$${!pids[@]}"; do wait $${pids[$$i]} || status=1; cat $${logs[$$i]}; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

CORNERS := tt ss_hot ss_cold ff_cold
OFFSTATE_CORNERS := $(CORNERS) ff_hot_high

# every run is recorded under results/, and the target fails if any run failed
corners:
	$(RUNS) --summary corners-status \
		$(foreach corner,$(CORNERS),"lane-$(corner)=$(PYTHON) benches/lane.py --corner $(corner)")

# design-review runs, each at the corners its finding names
reviews:
	$(RUNS) --summary reviews-status \
		$(foreach corner,$(CORNERS),"r1-$(corner)=$(PYTHON) benches/r1_clock.py --corner $(corner)") \
		$(foreach corner,$(CORNERS),"r4-$(corner)=$(PYTHON) benches/driver_op.py --corner $(corner)") \
		$(foreach corner,$(CORNERS),"v1-$(corner)=$(PYTHON) benches/drvbias.py --corner $(corner)") \
		$(foreach corner,$(CORNERS),"r5-$(corner)=$(PYTHON) benches/tree.py --corner $(corner)") \
		$(foreach corner,$(CORNERS),"r8-$(corner)=$(PYTHON) benches/ser40to8.py --corner $(corner)") \
		$(foreach corner,$(OFFSTATE_CORNERS),"r7-$(corner)=$(PYTHON) benches/offstate.py --corner $(corner)")

# each block's power in idle with dp_en low, at tt and at the corner of most power
power-idle:
	$(RUNS) --summary power-idle-status \
		$(foreach corner,tt ff_cold,"power-idle-$(corner)=$(PYTHON) benches/power.py --corner $(corner) --idle")

# the whole COMWAKE and COMRESET burst sequences on the drive end, one run after another
oob:
	$(RUNS) --summary oob-status \
		$(foreach sequence,comwake comreset,$(foreach corner,$(CORNERS),"oob-$(sequence)-$(corner)=$(PYTHON) benches/oob.py --sequence $(sequence) --corner $(corner)"))

clean:
	rm -rf build
