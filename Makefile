# ---------------------------------------------------------------------------
# Makefile    Gumbal LNA benches, trim search and sign-off
# ---------------------------------------------------------------------------

CONFIG    := signoff/gumbal.toml
BENCHES   := ac noise power tran stab startup headroom half trim model \
             det_slope det_load cmp_offset caltb
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: all typical trim test check clean layout extract layout-png \
        crossings trim-codes noise-breakdown cs-noise plots model-sweeps \
        cal-logic cal-flow cal-tables cal-png

all: typical

# ---------------------------------------------------------------------------
# Typical corner
# ---------------------------------------------------------------------------
# The benches simulate the extracted core, so it is drawn and extracted
# first. signoff sim exits 1 on a missed row, so every bench runs and
# results.tcl judges the exit codes and the missed rows against the pending
# list.
typical: extract
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 \
	        > build/typical/$$bench.out 2>&1; \
	    echo $$? > build/typical/$$bench.status; \
	    cat build/typical/$$bench.out; \
	done
	@echo
	@tclsh scripts/results.tcl $(BENCHES)

# ---------------------------------------------------------------------------
# Trim search at every corner and mismatch sample
# ---------------------------------------------------------------------------
trim: extract
	signoff sim $(CONFIG) trim

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole, after the core is drawn. The
# verdict is the last line of each run. The pending list is printed either
# way, and SIGNOFF FAIL or SIGNOFF ERROR of any run fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test extract
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=$$?; \
	done; \
	echo; echo "Pending (signoff/pending):"; \
	grep -v -e '^[[:space:]]*#' -e '^[[:space:]]*$$' signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Corner crossings outside CI
# ---------------------------------------------------------------------------
CROSSINGS         := ss_hot_rchigh ff_cold_rclow ff_cold_rchigh ss_cold_rclow \
                     tt_hot_low tt_cold_high
CROSSING_BENCHES  := ac noise trim startup headroom model det_slope cmp_offset

# A missed row stops nothing, so that every crossing is recorded. The target
# still fails at the end when any run did.
crossings: extract
	@status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim scripts/crossings.toml $$bench --corner $$corner \
	            --samples 0 || status=1; \
	    done; \
	    mkdir -p build/crossings; rm -rf build/crossings/$$corner; \
	    cp -r build/signoff/crossings.sim.trim/spec/trim/$$corner \
	        build/crossings/$$corner || status=1; \
	done; \
	exit $$status

# Chosen trim codes of the last sign-off run and of the crossings
trim-codes:
	@tclsh scripts/trim_codes.tcl build/signoff/gumbal/spec/trim build/crossings

# ---------------------------------------------------------------------------
# Datasheet records outside CI
# ---------------------------------------------------------------------------
# Noise shares by device group at typical, with the core extracted
NOISE_RUN := build/signoff/datasheet.sim.noise_devices/spec/noise_devices/tt

noise-breakdown: extract
	signoff sim scripts/datasheet.toml noise_devices --corner tt --samples 0
	tclsh scripts/noise_breakdown.tcl $(NOISE_RUN)

# Drain noise factor of the CS device alone at its circuit bias, tt, 27 and
# 85 C, with the core extracted
cs-noise: extract
	signoff sim scripts/datasheet.toml cs_noise --corner tt --samples 0 --at temp=27,85

# Plots of the last whole sign-off run (make check)
plots:
	$(PYTHON) scripts/plots.py

# Model at every corner of the last whole sign-off run, with a fine power sweep
model-sweeps:
	tclsh model/sweeps.tcl

# ---------------------------------------------------------------------------
# Calibration logic
# ---------------------------------------------------------------------------
# Self-checking testbench and reset test in Icarus
cal-logic:
	tclsh model/cal_bench.tcl

# Stock OpenROAD flow on gumbal_cal, with the slack at both corners
cal-flow:
	tclsh flow/run.tcl

# Testbench tables from the model parameters of the last whole sign-off run
cal-tables:
	tclsh model/cal_tables.tcl

# Picture of the routed block from the last `make cal-flow`
CAL_GDS := build/flow/results/sky130hd/gumbal_cal/base/6_final.gds

cal-png:
	$${PYTHON_EXE:-python3} scripts/layout_png.py --gds $(CAL_GDS) \
	    --png doc/gumbal_cal_layout.png --width 480 --height 480

# ---------------------------------------------------------------------------
# Layout of the core
# ---------------------------------------------------------------------------
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/gumbal_core.gds

# Magic keeps running after a script error, so the target checks that the
# GDS was written.
layout:
	@mkdir -p build/layout
	@rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gumbal_core.tcl </dev/null
	@test -s $(CORE_GDS)

# The simulation netlist of the core: signoff's extraction with the fingers
# merged and the resistor contact heads added (layout/extracted.tcl)
CORE_EXT := build/extracted/gumbal_core.spice
CORE_SIM := build/extracted/gumbal_core_sim.spice

extract: layout
	@rm -f $(CORE_EXT) $(CORE_SIM)
	signoff extract signoff/gumbal_core.toml gumbal_core
	tclsh layout/extracted.tcl $(CORE_EXT) $(CORE_SIM)

layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py

clean:
	rm -rf build
