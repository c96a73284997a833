# ============================================================================
# Makefile    Netlists, RTL builds and tests of the Ovesta PLL
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bias current_dac charge_pump pfd sampler ring divider output_buffer
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells behavioural test check plots clean ring-sweep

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
# Closed loop on behavioural blocks
# ----------------------------------------------------------------------------

# The behavioural deck's hold latches carry code 512, rtl-cosim's default.
behavioural: rtl-cosim
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/loop_behavioural.spice > loop_behavioural.log 2>&1
	cd bench && python3 lock_report.py ../build/behavioural/loop_behavioural.txt \
	    --csv ../build/behavioural/loop_behavioural.csv

# ----------------------------------------------------------------------------
# Lock plots for the documents
# ----------------------------------------------------------------------------

# The runs are the loop bench's own folders, from signoff sim at tt and at ss.
LOOP_RUNS ?= build/loop_runs

plots:
	python3 doc/plot_lock.py $(LOOP_RUNS)/tt/cycles.csv --out doc/lock_transient.png \
	    --label "the loop bench at tt (signoff sim signoff/ovesta.toml loop --corner tt)"
	python3 doc/plot_lock.py $(LOOP_RUNS)/ss/cycles.csv --out doc/lock_transient_ss.png \
	    --label "the loop bench at ss (signoff sim signoff/ovesta.toml loop --corner ss)"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: rtl-test rtl-cosim-check
	python3 -m unittest discover -s tests -p 'test_*.py'

check: all test
	signoff run signoff/ovesta.toml

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Ring bench over every band at every range, one corner after another
# ----------------------------------------------------------------------------

SWEEP_CORNERS := tt ss ff

ring-sweep: cells
	@mkdir -p build/ring_sweep
	for corner in $(SWEEP_CORNERS); do \
	    RING_SWEEP=1 signoff sim signoff/ovesta.toml ring --corner $$corner \
	        > build/ring_sweep/$$corner.log 2>&1 || exit 1; \
	    cp build/signoff/ovesta.sim.ring/spec/ring/$$corner/ring_table.csv \
	        build/ring_sweep/$$corner.csv; \
	done
