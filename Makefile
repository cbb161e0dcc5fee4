# ============================================================================
# Makefile    Build, test and sign-off targets of PHARB
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/pharb.toml

include rtl/rtl.mk

.PHONY: all build units test cal signoff pending rounding beside clean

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

# Rounding case: C*V/T set 0.9 LSB above a code's trial current at tt
rounding: cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --at vref=$(ROUNDING_VREF) -j 1

clean:
	rm -rf build
