# ============================================================================
# Makefile    Netlists, RTL builds and tests of the Ovesta PLL
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bias current_dac charge_pump pfd sampler ring divider output_buffer
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells behavioural test check crossings plots lock-plots jitter-plot tuning-plots clean \
        ring-sweep layout layout-plot sw flow loop-transistors spur-convergence loop-hold

all: cells

include rtl.mk

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

cells: $(NETLISTS)

# xschem comments out the top-level .subckt line and its continuations, and
# writes bus ports with commas, which ngspice would take as one node. Both are
# undone here. Its own folder must exist, or runs that start together can exit
# without a netlist.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/cells/xschem -N $*.spice $<
	awk '/^\*\*\.subckt / { sub(/^\*\*/, ""); header = 1; gsub(/,/, " "); print; next } \
	     header && /^\*\+/  { sub(/^\*/, ""); gsub(/,/, " "); print; next } \
	     { header = 0 } \
	     /^\*\*\.ends/      { sub(/^\*\*/, "") } \
	     /^\.end$$/          { next } \
	     { print }' build/cells/xschem/$*.spice > $@

# ----------------------------------------------------------------------------
# Ring layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/ring.gds

# Magic keeps reading stdin after a script error, so stdin is closed and the
# GDS is checked for.
build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/ring.log 2>&1
	@test -s $@ || { tail -20 build/layout/ring.log; exit 1; }

# KLayout's Python module draws the committed picture of the layout.
PYTHON_EXE ?= python3

layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds --out doc/ring_layout.png

# ----------------------------------------------------------------------------
# Control logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

# Synthesis to detailed route in build/flow, then the routed design's
# violations, slack at the slow and fast corners, and power.
flow:
	python3 bench/flow.py

# ----------------------------------------------------------------------------
# Closed loop on behavioural blocks
# ----------------------------------------------------------------------------

# The behavioural deck's hold latches carry code 512, rtl-cosim's default.
behavioural: rtl-cosim
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/loop_behavioural.spice > loop_behavioural.log 2>&1
	python3 -m model.lock_report build/behavioural/loop_behavioural.txt \
	    --csv build/behavioural/loop_behavioural.csv

# ----------------------------------------------------------------------------
# Plots for the datasheet
# ----------------------------------------------------------------------------

# Each plot reads the folder of one signoff sim run, copied under build: the
# loop bench at tt and ss, the model bench at tt and the ring sweep of
# ring-sweep at each corner of SWEEP_PLOTS.
LOOP_RUNS   ?= build/loop_runs
MODEL_RUN   ?= build/model_runs/tt
SWEEP_PLOTS ?= tt

EXTRACTED   := extracted ring, schematic netlists of the other blocks

plots: lock-plots jitter-plot tuning-plots

lock-plots:
	python3 doc/plot_lock.py $(LOOP_RUNS)/tt/cycles.csv --out doc/lock_transient.png \
	    --label "the loop bench at tt (signoff sim signoff/ovesta.toml loop --corner tt)" \
	    --source "$(EXTRACTED)"
	python3 doc/plot_lock.py $(LOOP_RUNS)/ss/cycles.csv --out doc/lock_transient_ss.png \
	    --label "the loop bench at ss (signoff sim signoff/ovesta.toml loop --corner ss)" \
	    --source "$(EXTRACTED)"

jitter-plot:
	python3 doc/plot_jitter.py $(MODEL_RUN) --out doc/jitter_by_source.png \
	    --label "the model bench at tt (signoff sim signoff/ovesta.toml model --corner tt)" \
	    --loop "the loop model's noise transfers at the bang-bang gain of its own total" \
	    --source "$(EXTRACTED)"

# tt keeps the plain name that the documents cite
tuning-plots:
	for corner in $(SWEEP_PLOTS); do \
	    name=tuning_curves_$$corner; [ $$corner = tt ] && name=tuning_curves; \
	    python3 doc/plot_tuning.py build/ring_sweep/$$corner.csv --output doc/$$name.png \
	        --label "the ring sweep at $$corner (RING_SWEEP=1 signoff sim signoff/ovesta.toml ring --corner $$corner)" \
	        --source "extracted ring, schematic bias and DAC" || exit 1; \
	done

# ----------------------------------------------------------------------------
# Bring-up library
# ----------------------------------------------------------------------------

# The logic bench loads build/sw/libovesta.so and fails without it.
sw:
	$(MAKE) -C sw

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: rtl-test rtl-cosim-check
	python3 -m unittest discover -s tests -p 'test_*.py'

# Every configuration is signed off, and the last verdict printed is
# ovesta.toml's. A run that fails still lets the others run.
CONFIGS := $(filter-out %.limits.toml signoff/ovesta.toml,$(wildcard signoff/*.toml)) signoff/ovesta.toml

check: all layout sw test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS        := ss_cold_wcs ss_cold_bcs ff_hot_wcs ff_hot_bcs
CROSSING_BENCHES ?= bias current_dac charge_pump pfd sampler detector divider output_buffer ring loop model
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log))

# Each bench runs once at each crossing in its own run folder, so make -j can
# run them side by side. A run's log ends with its exit status, and any bench
# that can't run fails the target after the rest have run.
crossings: $(CROSSING_LOGS)
	@status=0; for log in $(CROSSING_LOGS); do \
	    grep -E "^[a-z_]+ [a-z_]+:" $$log || true; \
	    tail -n 1 $$log | grep -qx "exit 0" || { status=1; echo "$$log failed"; }; \
	done; exit $$status

build/crossings/%.log: FORCE | cells
	@mkdir -p build/crossings
	@echo "== $*"
	bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	signoff sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$* > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; mv $@.part $@

FORCE:

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Ring bench over every band at every range, one corner after another
# ----------------------------------------------------------------------------

SWEEP_CORNERS := tt ss ff

# Each corner leaves the bench's table for the plots and a copy with its
# origin in the header, which is the form kept in tests/cases.
ring-sweep: cells layout
	@mkdir -p build/ring_sweep
	for corner in $(SWEEP_CORNERS); do \
	    RING_SWEEP=1 signoff sim signoff/ovesta.toml ring --corner $$corner \
	        > build/ring_sweep/$$corner.log 2>&1 || exit 1; \
	    cp build/signoff/ovesta.sim.ring/spec/ring/$$corner/ring_table.csv \
	        build/ring_sweep/$$corner.csv; \
	    { echo "# Every band of every range at DAC codes 0 and 1023 and calibration's own runs, corner $$corner."; \
	      echo "# Generated by 'make ring-sweep' (RING_SWEEP=1 signoff sim signoff/ovesta.toml ring --corner $$corner)"; \
	      echo "# on the extracted ring with the schematic bias, DAC, buffers and divider."; \
	      cat build/ring_sweep/$$corner.csv; } > build/ring_sweep/ring_sweep_$$corner.csv; \
	done

# ----------------------------------------------------------------------------
# Closed transistor loop outside CI: 128 cycles and the spur's convergence
# ----------------------------------------------------------------------------

LOOP_CORNERS  := tt ss ff
LOOP_RUNS_DIR := build/transistor_runs
SPUR_BENCHES  := loop loop_halved loop_floor

bench_log = $(LOOP_RUNS_DIR)/$(1).$(2)/spec/$(1)/$(2)/command.log

# Each run is one bench at one corner, named BENCH.CORNER, with its own
# signoff folder, so that make -j runs them side by side. The loop bench
# runs through bench/transistors.toml too, which differs from CI's
# configuration only in its time-outs.
loop-transistors: $(LOOP_CORNERS:%=$(LOOP_RUNS_DIR)/loop_transistors.%.log)

spur-convergence: $(foreach bench,$(SPUR_BENCHES),$(LOOP_CORNERS:%=$(LOOP_RUNS_DIR)/$(bench).%.log))
	@printf '%-8s %12s %12s %10s %12s %8s %8s\n' corner spur_dbc halved_dbc change_db floor_dbc locked halved
	@for corner in $(LOOP_CORNERS); do \
	    normal=$$(sed -n "s/^spur_dbc = //p" $(call bench_log,loop,$$corner)); \
	    halved=$$(sed -n "s/^spur_dbc = //p" $(call bench_log,loop_halved,$$corner)); \
	    floor=$$(sed -n "s/^spur_dbc = //p" $(call bench_log,loop_floor,$$corner)); \
	    locked=$$(sed -n "s/^locked = //p" $(call bench_log,loop,$$corner)); \
	    halved_locked=$$(sed -n "s/^locked = //p" $(call bench_log,loop_halved,$$corner)); \
	    [ -n "$$normal" ] && [ -n "$$halved" ] && [ -n "$$floor" ] || { echo "$$corner: a spur figure is missing"; exit 1; }; \
	    awk -v corner=$$corner -v normal=$$normal -v halved=$$halved -v floor=$$floor \
	        -v locked=$$locked -v halved_locked=$$halved_locked \
	        'BEGIN { printf "%-8s %12s %12s %10.2f %12s %8s %8s\n", corner, normal, halved, halved - normal, floor, locked, halved_locked }'; \
	done

# A run whose spec rows fail leaves its log as .part, so the table reads the
# signoff folder's command log and make -k lets the other corners finish.
HOLD_FIGURES := locked_first_us locked_end locked_drops reversals_last128 mean_error_last64_ps \
                error_drift_ps_per_48 code_min_last128 code_max_last128 pbias_drift_mv_per_us

loop-hold:
	@status=0; $(MAKE) -k $(LOOP_CORNERS:%=$(LOOP_RUNS_DIR)/loop_hold.%.log) || status=1; \
	for corner in $(LOOP_CORNERS); do \
	    log=$(call bench_log,loop_hold,$$corner); \
	    [ -f $$log ] || { echo "$$corner: no run"; continue; }; \
	    echo "== $$corner"; \
	    for figure in $(HOLD_FIGURES); do \
	        printf '  %-24s %s\n' $$figure "$$(sed -n "s/^$$figure = //p" $$log)"; \
	    done; \
	done; \
	exit $$status

$(LOOP_RUNS_DIR)/%.log: | cells layout
	@mkdir -p $(LOOP_RUNS_DIR)
	/usr/bin/time -v signoff sim bench/transistors.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
	    --out $(LOOP_RUNS_DIR)/$* > $@.part 2>&1 || { tail -30 $@.part; exit 1; }
	mv $@.part $@
