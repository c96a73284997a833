# ============================================================================
# rtl.mk    Icarus builds and checks of the integral path
# ============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_SOURCES     := rtl/integral_path.sv
RTL_TESTBENCH   := tests/rtl/integral_path_tb.sv
RTL_WRAPPER     := bench/cosim/integral_cosim.sv
RTL_PRESET_CODE ?= 512
RTL_GAIN_K      ?= 5

# Keep the including Makefile's default goal, or let its next target take it.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: rtl-test rtl-cosim rtl-cosim-check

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

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
