# ----------------------------------------------------------------------------
# Makefile  Netlist generation, typical run and tests of cairn-vref
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

OPENVAF ?= openvaf

.PHONY: all netlist gds extracted model typical test crossings long sigma monitor_spread tempco_groups draws plots clean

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

# ---- Verilog-A model ----------------------------------------------------------
model: build/model/cairn_vref.osdi

build/model/cairn_vref.osdi: model/cairn_vref.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# ---- Whole reference at typical ------------------------------------------------
# One run of the output bench with no mismatch sample; the line holds vref_v and idd_ua.
# Every run of the configuration loads the compiled model. The run's own folder
# keeps the records of make test, and a failed run prints its log and fails.
typical: netlist extracted model
	mkdir -p build
	$(SIGNOFF) sim signoff/cairn_vref.toml output --corner typical --samples 0 --out build/typical \
	  > build/typical.txt 2>&1 || { cat build/typical.txt; exit 1; }
	grep '^output typical:' build/typical.txt

# ---- Tests and sign-off -----------------------------------------------------------
test: netlist extracted model
	$(PYTHON) -m pytest
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ---- Crossings ------------------------------------------------------------------------
# The benches that run through the start-up, the dips, the power-down and the
# reset, the supply monitor's levels, and each block's shortest bench, at every
# crossing of the specification's ranges, CROSSING_JOBS runs at a time, outside CI.
# The lines of every run are gathered in one file, and cairn_vref/crossings.py
# types out the record's tables from it into build/crossings/tables.rst.
# signoff sim judges every row of a bench at the forced corner, typical-only rows
# too, and exits with 1 on such a miss, so its exit status is not used. A run
# that printed no figures fails the target.
CROSSINGS        := slow_cold slow_cold_high fast_hot_low slow_fast_passives_low slow_fast_passives_high \
                    fast_slow_passives_low fast_slow_passives_high slow_hot_low slow_hot_high \
                    slow_hot_fast_passives_low slow_hot_fast_passives_high fast_cold_low fast_cold_high \
                    fast_cold_slow_passives_low fast_cold_slow_passives_high
CROSSING_BENCHES := output headroom startup restart dip dip_shallow powerdown monitor stability psrr switches
CROSSING_JOBS    ?= 4

crossings: netlist extracted
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P $(CROSSING_JOBS) -n 2 sh -c '$(SIGNOFF) sim benches/crossings/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.txt 2>&1; true'
	cat build/crossings/*.txt | grep -v '^Not a sign-off' > build/crossings/results.txt
	cat build/crossings/results.txt
	$(PYTHON) -m cairn_vref.crossings build/crossings/results.txt > build/crossings/tables.rst
	! grep -E 'exited with|not measured|no line' build/crossings/results.txt

# ---- Records too long for CI -------------------------------------------------------
# sigma runs the output bench on 200 mismatch samples at typical, eight at a
# time. signoff sim exits with 1 when a row misses, the stretch sigma among
# them, so its status is not used; the script fails unless every sample printed.
# draws needs the records of a whole run (make test, or DRAWS_RECORDS) for the
# model's typical parameters and the population of make tempco_groups (or
# DRAWS_POPULATION) for the samples it fits its draws to, and runs the compiled
# model.
SIGMA_SAMPLES := 200

# monitor_spread runs the supply monitor's bench on 100 mismatch samples at
# slow_cold with a seed that CI does not use, for the spread of its levels.
MONITOR_SAMPLES := 100
MONITOR_SEED    := 7

# tempco_groups runs the tempco bench on 100 mismatch samples at typical with a
# seed that CI does not use, once with every device varied and once for each
# device group alone (benches/spread/tempco_groups.toml), and apportions the
# spread of the trimmed residual slope among the groups and the trim's steps.
# GROUPS=mirror, for instance, runs every device and that group alone.
GROUP_SAMPLES := 100
GROUP_SEED    := 11
GROUP_JOBS    ?= 8
GROUPS        ?= npn_pair resistors mirror cascodes sense_pair correction
GROUP_DIR     ?= build/long/groups

long: sigma tempco_groups draws

sigma: netlist extracted model
	mkdir -p build/long
	-$(SIGNOFF) sim signoff/cairn_vref.toml output --corner typical --samples $(SIGMA_SAMPLES) -j 8 \
	  --out build/long/sigma > build/long/sigma.log 2>&1
	$(PYTHON) -m cairn_vref.longruns sigma build/long/sigma $(SIGMA_SAMPLES) > build/long/sigma.txt
	cat build/long/sigma.txt

monitor_spread: netlist extracted model
	mkdir -p build/long
	-$(SIGNOFF) sim benches/spread/monitor_spread.toml monitor --corner slow_cold --samples $(MONITOR_SAMPLES) \
	  --seed $(MONITOR_SEED) -j $(CROSSING_JOBS) --out build/long/monitor > build/long/monitor.log 2>&1
	$(PYTHON) -m cairn_vref.longruns monitor build/long/monitor $(MONITOR_SAMPLES) > build/long/monitor.txt
	cat build/long/monitor.txt

tempco_groups: netlist extracted model
	rm -rf $(GROUP_DIR) && mkdir -p $(GROUP_DIR)
	-$(SIGNOFF) sim benches/spread/tempco_groups.toml tempco --corner typical --samples $(GROUP_SAMPLES) \
	  --seed $(GROUP_SEED) -j $(GROUP_JOBS) --out $(GROUP_DIR)/all > $(GROUP_DIR)/all.log 2>&1
	for group in $(GROUPS); do \
	  $(SIGNOFF) sim benches/spread/tempco_groups.toml tempco_$$group --corner typical --samples $(GROUP_SAMPLES) \
	    --seed $(GROUP_SEED) -j $(GROUP_JOBS) --out $(GROUP_DIR)/$$group > $(GROUP_DIR)/$$group.log 2>&1; \
	done; true
	$(PYTHON) -m cairn_vref.longruns groups $(GROUP_DIR) $(GROUP_SAMPLES) $(GROUP_SEED) $(GROUPS) > $(GROUP_DIR).txt
	cat $(GROUP_DIR).txt

DRAWS_RECORDS    ?= build/signoff/cairn_vref
DRAWS_POPULATION ?= $(GROUP_DIR)/all/spec/tempco

draws: model
	rm -rf build/long/draws && mkdir -p build/long/draws
	printf 'set num_threads=1\nosdi %s\n' "$(CURDIR)/build/model/cairn_vref.osdi" > build/long/draws/.spiceinit
	SIGNOFF_DIR=$(CURDIR)/build/long/draws SPICE_USERINIT_DIR=$(CURDIR)/build/long/draws \
	  $(PYTHON) -m cairn_vref.longruns draws $(DRAWS_RECORDS) $(DRAWS_POPULATION) > build/long/draws.txt
	cat build/long/draws.txt

# ---- Datasheet plots ----------------------------------------------------------------
# Drawn from the records of a whole run: make test, then make plots.
plots:
	$(PYTHON) -m cairn_vref.plots build/signoff/cairn_vref

clean:
	rm -rf build
