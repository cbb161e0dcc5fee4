# ============================================================================
# Makefile    Build, test and sign-off targets of PHARB
# ============================================================================

PYTHON         ?= python3
SIGNOFF        ?= signoff
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS           ?= $(shell nproc)
comma          := ,
CONFIG         := signoff/pharb.toml

.DEFAULT_GOAL := all

include rtl/rtl.mk
include benches/logic/logic.mk
include flow/flow.mk
include doc/plots/plots.mk

.PHONY: all build units layout extracted picture test cal model yield signoff pending rounding powerup crossings clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
build: gates cosim units layout extracted cells

# The committed unit tables are rebuilt here and compared by sign-off.
units:
	$(PYTHON) units/characterise.py --out build/units --jobs $(JOBS)

# The drawn unit array, from its klayout.db script
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/pharb_core.py --out build/layout/pharb_core.gds

# Picture of the drawn array for the documentation
picture: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py --gds build/layout/pharb_core.gds --out doc/pharb_core_layout.png

# Magic's C-only extraction of the array, with each group's parallel units
# merged into one device, so the whole-circuit benches stay fast
extracted: layout
	$(SIGNOFF) extract signoff/pharb_core.toml pharb_core
	$(PYTHON) layout/merge_extracted.py --extracted build/extracted/pharb_core.spice --out build/extracted/pharb_core_merged.spice

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
# The d_cosim harness test loads the co-simulation library
test: cosim
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

# The run count comes first and the table of rows last, and a failing
# signoff sim still fails the target once the table is printed.
CAL_OUT := build/cal
cal: gates extracted
	@$(PYTHON) signoff/sim_runs.py count $(CONFIG) cal -j $(JOBS)
	@rm -f $(CAL_OUT)/spec/table.md
	@status=0; \
	echo "$(SIGNOFF) sim $(CONFIG) cal -j $(JOBS) --out $(CAL_OUT)"; \
	$(SIGNOFF) sim $(CONFIG) cal -j $(JOBS) --out $(CAL_OUT) || status=$$?; \
	$(PYTHON) signoff/sim_runs.py table $(CAL_OUT) cal || status=1; \
	exit $$status

# The model bench at the three corners, and its parts drawn with mismatch
MODEL_CORNERS := tt,ss_cold,ff_hot
YIELD_PARTS   ?= 10000
model: gates extracted
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model

yield: model
	$(PYTHON) model/pharb_model.py yield $(foreach corner,$(subst $(comma), ,$(MODEL_CORNERS)),build/model/spec/model/$(corner)/parameters.json) --parts $(YIELD_PARTS) --seed 1 | tee build/model/yield.txt

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

# Rounding case at tt: C*V/T lies 0.9 LSB above the static delivered
# current of code 67
ROUNDING_VREF ?= 0.8067
rounding: gates extracted
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --at vref=$(ROUNDING_VREF) --samples 0 -j $(JOBS) --out build/rounding

# Calibration right after a 10 us supply ramp, CAL_EN 8 us after VDD valid
powerup: gates extracted
	$(SIGNOFF) sim $(CONFIG) powerup --corner ss_cold,ff_hot --at tsupply=10u --samples 0 -j $(JOBS) --out build/powerup

# Each block's shorter benches where the specification's ranges cross,
# nominal and with 30 mismatch samples. Both runs go ahead when one misses
# a row, and the target fails at the end.
CROSSINGS := ss_cold,ff_hot_low,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot
crossings: gates extracted
	status=0; \
	$(SIGNOFF) sim sweeps/crossings.toml loop startup headroom comply settle comparator cal --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/nominal || status=1; \
	$(SIGNOFF) sim sweeps/crossings.toml dac match --corner $(CROSSINGS) --samples 30 -j $(JOBS) --out build/crossings/mismatch || status=1; \
	exit $$status

clean:
	rm -rf build
