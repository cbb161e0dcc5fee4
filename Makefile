# ============================================================================
# Makefile    Build, test and sign-off targets of PHARB
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/pharb.toml

include rtl/rtl.mk

.PHONY: all build units test cal signoff pending rounding powerup clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
build: cosim units

# The committed unit tables are rebuilt here and compared by sign-off.
units:
	$(PYTHON) units/characterise.py --out build/units --jobs 3

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

cal: cosim
	$(SIGNOFF) sim $(CONFIG) cal -j 3

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

# Rounding case at tt: C*V/T lies 0.9 LSB above the delivered current of
# code 70, so the search must end on code 71.
ROUNDING_VREF ?= 0.8067
rounding: cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --at vref=$(ROUNDING_VREF) -j 1 --out build/rounding

# Calibration right after a 10 us supply ramp, CAL_EN 3 us after VDD valid
powerup: cosim
	$(SIGNOFF) sim $(CONFIG) powerup --corner ss_cold,ff_hot --at tsupply=10u -j 2 --out build/powerup

clean:
	rm -rf build
