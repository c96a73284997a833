# PFD pulses cut at the falling clock edge

With clocks 1 ns high and `div` 3 ns ahead of `ref`, `up` and `dn` were both about 1.14 ns wide and their difference was 13 ps instead of -3 ns. This came from a tt transient of the earlier netlist with the charge pump as load, not from the current schematic.

The NAND that sets each half had a pull-up gated by the clock, so the NAND node rose and the output fell whenever the clock went low. Each flip-flop held its state only for the high time of its clock, which would also have made the range depend on the divider's duty cycle.

The clock-gated pull-up was removed. The NAND node is now pulled up only when the flip-flop is disarmed (M4, M18) and holds its level on its own capacitance while the clock is low. The same run with the current sizes gave `dn` 3.12 ns wide and a difference of -3.00 ns. Note that `br` and `bd` float during the low clock phase, so a deck needs `.ic` on them to start in the neutral state.
