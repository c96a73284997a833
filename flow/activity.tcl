# ============================================================================
# activity.tcl    Switching activity for the final power report
# ============================================================================

# Tracking with the bus idle: early and the other data inputs toggle on one
# reference cycle in ten, and the clocks run at their constraint periods, so
# the divided-clock counter is counted at its fastest (417 MHz, not 125 MHz).
set_power_activity -input -activity 0.1 -clock [get_clocks clk]
