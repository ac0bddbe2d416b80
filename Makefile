# Ennet build and test

PYTHON ?= python3
RUN ?= a run of make model-fit
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build test pytest check-rings klayout-lvs signoff gmid sizing sizing-check headroom sensitivity vdta-read model-fit model-check lp4-model-check datasheet clean

all: deps build

deps:
	@echo "== installing Python dependencies"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build:
	@echo "== building netlists and layouts into build/"
	$(PYTHON) -m ennet.build
	@echo "== compiling the Verilog-A models"
	mkdir -p build/va
	openvaf models/khn_biquad.va -o build/va/khn_biquad.osdi
	openvaf models/khn_section.va -o build/va/khn_section.osdi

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
# The generator run again for the biquad's f0, Q and gm2/gm1 must write the committed sizing. Its
# calibration writes its netlists into build/spice/, so they are built again from the sizing after.
sizing-check: gmid build
	@echo "== sizing of the biquad, against the committed one"
	$(PYTHON) -m ennet.design.sizing --build build --output build/sizing_check/khn_sizing.toml --report build/sizing_check/sizing.md --run "make sizing-check"
	$(PYTHON) -m ennet.build --no-layout
	cmp build/sizing_check/khn_sizing.toml ennet/blocks/khn_sizing.toml && echo "SIZING CHECK PASS" || { echo "SIZING CHECK FAIL: the generator does not write the committed sizing"; diff build/sizing_check/khn_sizing.toml ennet/blocks/khn_sizing.toml; exit 1; }

sensitivity: gmid
	@echo "== f0 sensitivity"
	signoff sim signoff/khn.toml tune --schematic --corner tt
	$(PYTHON) -m ennet.design.sensitivity --build build

# the model's tables, fitted by hand to the extracted biquad at tt
model-fit: build
	@echo "== Verilog-A model fit"
	signoff extract signoff/khn.toml khn_biquad
	$(PYTHON) -m ennet.design.model_fit --build build --run "$(RUN)"

# the model against the last signoff run's extracted biquad at tt
model-check: build
	@echo "== Verilog-A model against the extracted biquad"
	$(PYTHON) -m ennet.checks.model_check --build build

# the low-pass's two-section model against its netlist at tt, the schematic unless LP4_NETLIST names another
LP4_NETLIST ?= build/spice/khn_lp4.spice

lp4-model-check: build
	@echo "== Verilog-A model of the low-pass against its netlist"
	$(PYTHON) -m ennet.checks.lp4_model_check --build build --netlist $(LP4_NETLIST)

# the datasheet from the last signoff runs, the curves of one run at tt and the low-pass's level study,
# against the committed one
datasheet:
	@echo "== datasheet"
	signoff sim signoff/khn.toml ac --corner tt --samples 0
	signoff sim signoff/khn.toml noise --corner tt
	signoff sim signoff/lp4.toml response --corner tt --samples 0
	signoff sim signoff/studies/lp4_level.toml thd_level --schematic
	$(PYTHON) -m ennet.datasheet --build build --check

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: deps build pytest check-rings klayout-lvs headroom signoff sensitivity model-check lp4-model-check datasheet sizing-check
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# by hand, outside CI: pictures of the biquad and the low-pass, mismatch counts and corner crossings of the biquad
.PHONY: picture yields crossings
PYTHON_EXE ?= $(PYTHON)
JOBS ?= 2
SAMPLES ?= 300

# the layouts of the biquad and the low-pass as PNGs in the kit's colours, from the current build
picture:
	@echo "== pictures of the biquad and the low-pass"
	$(PYTHON_EXE) -m ennet.picture --gds build/gds/khn_biquad.gds --output doc/khn_biquad.png
	$(PYTHON_EXE) -m ennet.picture --gds build/gds/khn_lp4.gds --output doc/khn_lp4.png --width 2000

# signoff sim exits 1 when a row is missed, which still leaves every sample to count
yields: build
	@echo "== mismatch samples of ac at tt"
	signoff sim -j $(JOBS) signoff/khn.toml ac --corner tt --samples $(SAMPLES) --out build/yields/ac || test $$? -eq 1
	@echo "== mismatch samples of thd at ss_hot"
	signoff sim -j $(JOBS) signoff/khn.toml thd --corner ss_hot --samples $(SAMPLES) --out build/yields/thd || test $$? -eq 1
	@echo "== mismatch counts"
	$(PYTHON) -m ennet.yields --ac build/yields/ac --thd build/yields/thd --samples $(SAMPLES)

crossings: build
	@echo "== corner crossings"
	$(PYTHON) -m ennet.crossings --run --jobs $(JOBS)
