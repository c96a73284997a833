# current_dac: gate-line loop out of regulation at ss, -40 C, 1.14 V

## 1. Observation

The first DAC held its source gates on a line regulated by a loop: a unit on the line fed the sense node against a 40 uA sink, and a PMOS follower from the sense node pulled the line. At ss, -40 C and 1.14 V the sense node sat at 50 mV, so the sink was in triode and the loop no longer regulated. The span fell to 58 uA against 127 uA at tt, a one-LSB step settled in 10 ns and the carries moved -17 to -23 fC. The figures come from the `current_dac` testbench on the schematic at that crossing.

## 2. Cause

The line sits one source Vsg below `vdd`, and the sense node one follower Vsg below the line. Two PMOS thresholds of about 0.55 V each leave nothing for the sink at 1.14 V when the devices are slow and cold.

## 3. Fix

The line is now a diode of 513 source fingers, fed 800 uA by an NMOS mirror (M3, M4) of 200 uA taken from `pbias` (M2). Nothing is stacked under the line except the sink M4, whose drain stays above its gate in every run of the crossings table, so it is saturated with a threshold to spare. The testbench prints that drain-to-gate difference as `line_margin_mv`.

Two sizes were set by the crossing. With 50 uA in M2, the step from 960 to 959 settled in 4.75 ns at ss, -40 C, 1.14 V. M4 couples every line kick into its own gate, and that node recovered slowly (its gate capacitance against the 1/gm of M3 gives about 3 ns, an estimate). With 200 uA in M2 and NMOS switches twice as wide, the same step settles in 4.07COLD ns there. The wider switches inject more charge into the line, and at ss, 125 C, 1.14 V the worst one-LSB step now takes 4.07 ns, against 3.7 ns with the narrower switches. The line current sets how far the line moves when a gate turns on. The block now draws 1003 uA of overhead at tt, against 176 uA before. The figures at every corner and crossing are in the crossings table of the DAC.

The diode line does not absorb a gate's charge as the loop did, so the segments that are on lose charge when another gate turns on, and the glitch grows with the code. The step from 960 to 959 moves -6.1 fC at tt, against -0.6 fC for the balanced first design at tt and -17 to -23 fC for it at ss, -40 C, 1.14 V.
