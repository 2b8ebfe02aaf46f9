PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/dibcolpittsvco.toml
CORNER ?= tt
L ?= 1.6n
Q ?= 10
C1 ?= 1p
C2 ?= 1p
TANK_OPTIONS := $(if $(GM),--gm $(GM)) $(if $(CV),--cv $(CV)) $(if $(F),--f $(F))

MODEL := build/model/dibcolpittsvco.osdi
# what every signoff run of the configuration loads: the extracted core and the compiled model
SIM_INPUTS := extract $(MODEL)
RUN := build/signoff/dibcolpittsvco
RECORDS := build/model/records
RECORD_CORNERS := tt ss_cold ff_hot ff_high_rc
RUN_NAME ?= sign-off run of commit $(shell git rev-parse --short HEAD)
# ngspice runs at once inside a command bench that a target runs alone
RUNS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: main setup tank leeson leeson-check leeson-tone gmid corners test pytest signoff $(SIGNOFF_RUNS) limits layout extract layout-plot settle crossings mismatch model model-pll model-tuning model-ripple datasheet

# DAILY USE
main: setup tank leeson

tank:
	$(PYTHON) -m vco tank --L $(L) --Q $(Q) --C1 $(C1) --C2 $(C2) $(TANK_OPTIONS)

# every term printed, phase-noise lines labelled as estimates
leeson: $(SIM_INPUTS)
	VCO_RUNS=$(RUNS) signoff sim $(CONFIG) leeson --corner $(CORNER) --out build/leeson/$(CORNER)
	@sed -e '/_dbc = /s|$$| dBc/Hz, estimate from .noise|' build/leeson/$(CORNER)/spec/leeson/$(CORNER)/command.log

leeson-check: $(SIM_INPUTS)
	VCO_RUNS=$(RUNS) signoff sim $(CONFIG) leeson_rb --corner $(CORNER)

leeson-tone: $(SIM_INPUTS)
	VCO_RUNS=$(RUNS) signoff sim $(CONFIG) leeson_tone --corner $(CORNER)

gmid:
	$(PYTHON) gmid/gmid.py build/gmid

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LAYOUT
layout: setup
	$(PYTHON) layout/vco_core.py build/gds/vco_core.gds

# Magic's netlist, then the simulated one with parallel fingers merged
extract: layout
	signoff extract layout/vco_core_magic.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# committed picture, remade by hand after a layout change
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/vco_core.gds doc/vco_core_layout.png

# MODEL
$(MODEL): model/dibcolpittsvco.va
	mkdir -p $(@D)
	openvaf $< -o $@

# fitted to the transistors at CORNER, with its parameters and its figures against them
model: $(SIM_INPUTS)
	VCO_RUNS=$(RUNS) signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# 20 us of the compiled model with 50 fF straight on clk and a divider behind it, at ngspice's
# default settings, counted against its own f0. CARD names a fitted card, else the defaults run.
model-pll: $(MODEL)
	$(PYTHON) -m vco.model_pll --osdi $(MODEL) $(if $(CARD),--card $(CARD)) --out build/model/pll

# SIGN-OFF
# pytest and the configurations side by side, each one's output printed whole when it ends
test: setup
	$(MAKE) --no-print-directory -j $(words pytest $(SIGNOFF_RUNS)) --output-sync=target pytest $(SIGNOFF_RUNS)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the limits files are included, not run
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: $(SIM_INPUTS)
	signoff run signoff/$*.toml

corners: signoff

limits:
	rsync -rl --exclude pending ../shared/lock/ .

# OUTSIDE CI
SWEEPS := sweeps/sweeps.toml
JOBS ?= 4
CROSSING_BENCHES := regloop selfbias top startup tune stress tail tailloop tailstart
BAND_BENCHES := regloop top startup tune stress tail
CORE_SWEEPS := sweeps/core_sweeps.toml

# varactor gates started from the operating point against their settled charge
settle: $(SIM_INPUTS)
	signoff sim $(SWEEPS) settle --corner tt,ff_hot -j $(JOBS) --out build/settle

# slow and hot, fast and cold, fast and hot at low supply, and passives against transistors, each on
# the band that covers there, with the core's margin at each and the phase noise at the weakest one.
# ff with high R and C is a sign-off corner, and is run here as well so that the record is whole. A
# missed row is recorded rather than stopping the rest.
crossings: $(SIM_INPUTS)
	-signoff sim $(CONFIG) $(BAND_BENCHES) --corner ss_cold --at temp=100 --at band=0 --samples 0 -j $(JOBS) --out build/crossings/ss_hot
	-signoff sim $(CONFIG) selfbias tailloop tailstart --corner ss_cold --at temp=100 --samples 0 -j $(JOBS) --out build/crossings/ss_hot_bias
	-signoff sim $(CORE_SWEEPS) core --corner ss_cold,tt,ff_hot --at temp=100 --at band=0 --samples 0 -j $(JOBS) --out build/crossings/hot_core
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at temp=0 --samples 0 -j $(JOBS) --out build/crossings/ff_cold
	-signoff sim $(CORE_SWEEPS) core --corner ff_hot --at temp=0 --samples 0 -j $(JOBS) --out build/crossings/ff_cold_core
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --samples 0 -j $(JOBS) --out build/crossings/ff_hot_low
	-signoff sim $(CORE_SWEEPS) core --corner ff_hot --at vdd=1.62 --samples 0 -j $(JOBS) --out build/crossings/ff_hot_low_core
	-signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ss_low_rc --samples 0 -j $(JOBS) --out build/crossings/ss_low_rc
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) leeson --corner ff_high_rc --samples 0 -j $(JOBS) --out build/crossings/ff_high_rc
	-signoff sim $(CORE_SWEEPS) core --corner ss_low_rc,ff_high_rc --samples 0 -j $(JOBS) --out build/crossings/rc_core

# 20 fixed-seed samples of the whole IP's frequency and swing at tt
mismatch: $(SIM_INPUTS)
	signoff sim $(SWEEPS) top --corner tt --samples 20 -j $(JOBS) --out build/mismatch

# RECORDS FROM THE MODEL
# Each takes the model card that the sign-off run fitted at its corner.
$(RUN)/report.json:
	$(MAKE) signoff

model-tuning: $(MODEL) $(RUN)/report.json
	mkdir -p $(RECORDS)
	for corner in $(RECORD_CORNERS); do \
	  $(PYTHON) -m vco.model_records tuning $(RUN)/spec/model/$$corner/dibcolpittsvco_$$corner.spice \
	    $(RECORDS)/tuning_$$corner.csv || exit 1; \
	done

model-ripple: $(MODEL) $(RUN)/report.json
	mkdir -p $(RECORDS)
	$(PYTHON) -m vco.model_records ripple $(RUN)/spec/model/tt/dibcolpittsvco_tt.spice $(RECORDS)/ripple_tt.csv

# DATASHEET
# tables and curves from the sign-off run, the model's records and the committed layout picture
datasheet: model-tuning model-ripple
	$(PYTHON) -m vco.datasheet --run $(RUN) --core-run build/signoff/vco_core --records $(RECORDS) --out doc \
	  --run-name "$(RUN_NAME)"
