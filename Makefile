# Ennet build and test

PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build test pytest check-rings klayout-lvs signoff gmid sizing headroom sensitivity vdta-read clean

all: deps build

deps:
	@echo "== installing Python dependencies"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build:
	@echo "== building netlists and layouts into build/"
	$(PYTHON) -m ennet.build

pytest: build
	@echo "== pytest"
	$(PYTHON) -m pytest -q

# design steps, run by hand: the gm/ID tables, then the sizing, which simulates the schematic
gmid:
	@echo "== gm/ID sweeps into build/gmid/"
	$(PYTHON) -m ennet.design.gmid --build build

sizing: gmid build
	@echo "== sizing of the biquad"
	$(PYTHON) -m ennet.design.sizing --build build

# reads the layouts and ring lists in build/, so run it after make build
check-rings:
	@echo "== ring continuity"
	$(PYTHON) -m ennet.checks.ring_check build

# every drawn cell against its netlist in the kit's KLayout LVS deck
klayout-lvs: build
	@echo "== KLayout LVS"
	$(PYTHON) -m ennet.checks.klayout_lvs build

# saturation margins of the biquad's schematic at every corner and tuning end
headroom: build
	@echo "== headroom"
	$(PYTHON) -m ennet.design.headroom --build build --report build/headroom.md

# the extracted VDTA inside the biquad at tt, run by hand after a signoff run
vdta-read: build
	@echo "== extracted VDTA"
	$(PYTHON) -m ennet.design.vdta_read --build build

# measured f0 sensitivity, from the last signoff run, against the gm/ID tables
sensitivity: gmid
	@echo "== f0 sensitivity"
	$(PYTHON) -m ennet.design.sensitivity --build build

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: deps build pytest check-rings klayout-lvs headroom signoff sensitivity
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
