PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup lane blocks channels plots unit signoff test corners clean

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

corners:
	for corner in tt ss_hot ss_cold ff_cold; do \
		$(PYTHON) benches/lane.py --corner $$corner | tee build/lane-$$corner.txt; done

clean:
	rm -rf build
