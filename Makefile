# ----------------------------------------------------------------------------
# Makefile  Netlist generation, typical run and tests of cairn-vref
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist gds extracted typical test crossings plots clean

all: typical

# ---- Generated netlist ------------------------------------------------------
netlist: circuits/brokaw_core.spice

circuits/brokaw_core.spice: circuits/make_brokaw_core.py
	$(PYTHON) circuits/make_brokaw_core.py

# ---- Drawn core -------------------------------------------------------------
# Phony, so an edited script or kit always rebuilds it. A run takes about a second.
gds:
	$(KLAYOUT_PYTHON) layout/brokaw_core.py

# Magic's extraction drops the schematic's selft=0, so it is put back before the
# whole reference simulates the extracted core.
extracted: gds
	$(SIGNOFF) extract signoff/brokaw_core.toml brokaw_core
	$(PYTHON) layout/restore_selft.py

# ---- Whole reference at typical ------------------------------------------------
# One run of the output bench with no mismatch sample; the line holds vref_v and idd_ua.
typical: netlist extracted
	$(SIGNOFF) sim signoff/cairn_vref.toml output --corner typical --samples 0 | grep '^output typical:'

# ---- Tests and sign-off -----------------------------------------------------------
test: netlist extracted
	$(PYTHON) -m pytest
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ---- Crossings ------------------------------------------------------------------------
# Each block's shortest bench at every crossing of the specification's ranges, four
# runs at a time, outside CI. The lines of every run are gathered in one file.
# signoff sim judges every row of a bench at the forced corner, typical-only rows
# too, and exits with 1 on such a miss, so its exit status is not used. A run
# that printed no figures fails the target.
CROSSINGS        := slow_cold fast_hot_low slow_fast_passives_low slow_fast_passives_high fast_slow_passives_low fast_slow_passives_high
CROSSING_BENCHES := output headroom restart stability psrr switches

crossings: netlist extracted
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim benches/crossings/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.txt 2>&1; true'
	cat build/crossings/*.txt | grep -v '^Not a sign-off' > build/crossings/results.txt
	cat build/crossings/results.txt
	! grep -E 'exited with|not measured|no line' build/crossings/results.txt

# ---- Datasheet plots ----------------------------------------------------------------
# Drawn from the records of a whole run: make test, then make plots.
plots:
	$(PYTHON) -m cairn_vref.plots build/signoff/cairn_vref

clean:
	rm -rf build
