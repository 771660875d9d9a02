# ----------------------------------------------------------------------------
# Makefile  Netlist generation, typical run and tests of cairn-vref
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist typical test plots clean

all: typical

# ---- Generated netlist ------------------------------------------------------
netlist: circuits/brokaw_core.spice

circuits/brokaw_core.spice: circuits/make_brokaw_core.py
	$(PYTHON) circuits/make_brokaw_core.py

# ---- Whole reference at typical ------------------------------------------------
# One run of the output bench with no mismatch sample; the line holds vref_v and idd_ua.
typical: netlist
	$(SIGNOFF) sim signoff/cairn_vref.toml output --corner typical --samples 0 | grep '^output typical:'

# ---- Tests and sign-off -----------------------------------------------------------
test: netlist
	$(PYTHON) -m pytest
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ---- Datasheet plots ----------------------------------------------------------------
# Drawn from the records of a whole run: make test, then make plots.
plots:
	$(PYTHON) -m cairn_vref.plots build/signoff/cairn_vref

clean:
	rm -rf build
