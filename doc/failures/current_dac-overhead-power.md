# current_dac: overhead four times the power budget

## 1. Observation

Besides the current it delivers to `tail`, the DAC draws about 1.0 mA from `vdd` at tt (1003 uA at code 512), which is 1.2 mW against the 0.3 mW that the plan allows for the block. The figure is `overhead_ua_512` of the `current_dac` testbench on the schematic. The 0.3 mW budget is taken as overhead alone, that is 250 uA at 1.2 V, because the tail current belongs to the ring.

## 2. Cause

The overhead is the 200 uA of M2 and M3 and the 800 uA that M4 draws through the line diode M7. The line current sets the transconductance that brings the line back after a gate dumps its charge, and so the one-LSB settling and the glitch. With a diode line the output error of a kick is the dumped charge times the sources' share of the line's transconductance, and the recovery time is the line's capacitance over that transconductance. At 250 uA the line's transconductance falls by about three and the sources at full scale hold a share about four times larger, so both figures worsen by that much.

## 3. Attempts

The table gives the designs that were run with the `current_dac` testbench on the schematic.

| Attempt | Design | Overhead (uA) | Worst one-LSB settling (ns) | Where |
|---|---|---|---|---|
| 1 | line held by a loop, M4 sinking 40 uA (first design) | 176 at tt | 10 | ss, -40 C, 1.14 V, loop out of regulation |
| 2 | diode line, 50 uA in M2 (see the note on the gate-line headroom) | not recorded | 4.75 | ss, -40 C, 1.14 V |
| 3 | diode line, 200 uA in M2 and 800 uA in the line, bit switches at 0.7 width | 1003 at tt, 753 at ss, 125 C | 3.76 | ss, 125 C, 1.14 V |

## 4. Conclusion

Not met. Attempt 2 did not record its overhead, so two of the three attempts carry a figure for this row. Within the gate-switched design, an overhead of 250 uA leaves the settling over the 4 ns of the row `dac_settling`, and a regulated line at that current has no headroom at ss, -40 C, 1.14 V. The best figure that also meets the settling row is 1003 uA at tt (1.2 mW).
