# ============================================================================
# activity.tcl    Switching activity for the final power report
# ============================================================================

# Every data input, the bus included, toggles on one reference cycle in ten,
# and the clocks run at their constraint periods, so the divided-clock counter
# is counted at its fastest (417 MHz, as in a band search). The bench takes
# the power in lock from a session of its own.
set_power_activity -input -activity 0.1 -clock [get_clocks clk]
