# ============================================================================
# rtl.mk    Icarus builds and checks of the control logic
# ============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_SOURCES     := rtl/integral_path.sv
RTL_TESTBENCH   := tests/rtl/integral_path_tb.sv
RTL_WRAPPER     := bench/cosim/integral_cosim.sv
RTL_PRESET_CODE ?= 512
RTL_GAIN_K      ?= 5

CONTROL_SOURCES := rtl/pll_control.sv rtl/divided_count.sv rtl/integral_path.sv
CONTROL_WRAPPER := bench/cosim/pll_control_cosim.sv
RTL_PRESET_RANGE ?= 2
RTL_PRESET_BAND  ?= 16
RTL_GEAR_K       ?= 5
RTL_RATIO        ?= 8

# Keep the including Makefile's default goal, or let its next target take it.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: rtl-test rtl-cosim rtl-cosim-check rtl-control-cosim rtl-control-cosim-check

# ----------------------------------------------------------------------------
# Icarus testbench
# ----------------------------------------------------------------------------

rtl-test: build/rtl/integral_path_tb.vvp
	$(VVP) -n $<

build/rtl/integral_path_tb.vvp: $(RTL_SOURCES) $(RTL_TESTBENCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# d_cosim builds
# ----------------------------------------------------------------------------

# Always recompiled, because the preset and the gain come from the command line.
rtl-cosim:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -P integral_cosim.PRESET_CODE=$(RTL_PRESET_CODE) \
	    -P integral_cosim.GAIN_K=$(RTL_GAIN_K) -o build/rtl/integral_cosim.vvp \
	    $(RTL_WRAPPER) $(RTL_SOURCES)

# The check deck's latches hold preset 949, so these values are fixed.
rtl-cosim-check:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -P integral_cosim.PRESET_CODE=949 -P integral_cosim.GAIN_K=2 \
	    -o build/rtl/cosim_check.vvp $(RTL_WRAPPER) $(RTL_SOURCES)
	$(NGSPICE) -b bench/cosim_check.spice > build/rtl/cosim_check.log 2>&1
	@grep -E '^[a-z0-9_]+ += ' build/rtl/cosim_check.log
	@grep -q '^cosim_check = PASS' build/rtl/cosim_check.log

# The control logic in its tracking state, for the loop decks. Example:
# make rtl-control-cosim RTL_PRESET_RANGE=1 RTL_PRESET_BAND=12 RTL_PRESET_CODE=481
rtl-control-cosim:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s pll_control_cosim \
	    -P pll_control_cosim.PRESET_RANGE=$(RTL_PRESET_RANGE) \
	    -P pll_control_cosim.PRESET_BAND=$(RTL_PRESET_BAND) \
	    -P pll_control_cosim.PRESET_CODE=$(RTL_PRESET_CODE) \
	    -P pll_control_cosim.GEAR_K=$(RTL_GEAR_K) -P pll_control_cosim.RATIO=$(RTL_RATIO) \
	    -o build/rtl/pll_control_cosim.vvp $(CONTROL_WRAPPER) $(CONTROL_SOURCES)

# The check deck reads range 1, band 12 and code 700, so these are fixed.
rtl-control-cosim-check:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s pll_control_cosim -P pll_control_cosim.PRESET_RANGE=1 \
	    -P pll_control_cosim.PRESET_BAND=12 -P pll_control_cosim.PRESET_CODE=700 \
	    -P pll_control_cosim.GEAR_K=5 -P pll_control_cosim.RATIO=8 \
	    -o build/rtl/pll_control_check.vvp $(CONTROL_WRAPPER) $(CONTROL_SOURCES)
	$(NGSPICE) -b bench/cosim/pll_control_check.spice > build/rtl/pll_control_check.log 2>&1
	@grep -E '^[a-z0-9_]+ += ' build/rtl/pll_control_check.log
	@grep -q '^pll_control_check = PASS' build/rtl/pll_control_check.log

# make test runs rtl-cosim-check, which brings the control wrapper's check.
rtl-cosim-check: rtl-control-cosim-check

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
