# current_dac: switch NMOS could not pull the segment gate to its line

## 1. Observation

In a version where every source was a multiple of one narrow unit at low current density (w=0.15u, l=1u, 0.125 uA), a segment never turned on within the 20 ns window. Its gate fell from 1.2 V at about 3 mV/ns and the output stayed at the old code. The result comes from a transient of the schematic at tt, with the segment line generated locally.

## 2. Cause

The inverter that drives a segment gate takes its low rail from the bias line. At low current density the line sits at vdd less a small |Vgs|, here 0.73 V. The switch NMOS then has only 0.47 V of gate drive with 0.73 V of source bias, which leaves it in weak inversion (about 180 kOhm for w=1u against 13 kOhm with the line at 0.61 V).

## 3. Fix

The sources now run at the density of the `pbias` unit (w=0.4u, l=1u at 1 uA), so both local lines sit near 0.63 V and the switch is a 2 um NMOS. Any bias line that feeds such inverters must stay near 0.6 V or lower, which rules out low-density LSB devices on their own line.
