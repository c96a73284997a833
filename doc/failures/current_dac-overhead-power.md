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

## 5. Rebuild

The rebuilt DAC steers each source's current between `tail` and `dump` and has no gate line or mirror, so its own overhead is the current it dumps and the leakage of its 67 inverters. The current dumped is largest at code 0, where the whole span runs into `dump` and through the pump's holder to `vss`. The holder serves the DAC alone, so its supply current (M25, M26, M28, M29 and M31 of the pump) is counted as well. The testbench reads both at code 0 with `tail` at 0.7 V in range 1.

The table gives the figures of `signoff sim signoff/ovesta.toml current_dac --corner C --samples 0 -j 1` on the schematic, at -40 and 125 C and at each corner's own supply. The overhead is the sum of the DAC's share and the holder's.

| Corner | Supply | Span into dump at code 0 (uA) | Holder (uA) | Overhead (mW) |
|---|---|---|---|---|
| tt, -40 C | 1.2 V | 195 | 35.4 | 0.276 |
| tt, 125 C | 1.2 V | 174 | 35.6 | 0.252 |
| ss, -40 C | 1.14 V | 132 | 25.9 | 0.180 |
| ss, 125 C | 1.14 V | 125 | 27.1 | 0.173 |
| ff, -40 C | 1.26 V | 295 | 49.1 | 0.433 |
| ff, 125 C | 1.26 V | 249 | 47.3 | 0.373 |

## 6. Conclusion

Not met at ff, -40 C, 1.26 V, where the overhead is 0.433 mW against 0.4 mW. The span alone takes 0.372 mW there, because its size is fixed by the frequency plan (a span fraction of at least 0.455 of the tail current), so the holder would have to draw less than 22 uA at that corner, against the 49 uA it draws. The other corners are met with at least 0.027 mW to spare. The row reads range 1. In range 3 the same run gives a span of 544 uA (code 0 to 1023 at tail 0.85 V), 1.85 times that of range 1, so a loop that locks in range 3 at ff, -40 C would dump about 0.69 mW at code 0, which no holder can bring under 0.4 mW. Calibration picks the low ranges where the ring is fast, but no run yet shows which range ff, -40 C takes. Only one design of the steered DAC was run against this row.

## 7. With the final holder

The pump's holder was finished after the figures above: a second stage
(M28 into M33) and four P units (M31) into `dump`, which draw 79 uW at ff,
-40 C, 1.26 V against the 49 uA of the first holder. The CI run of the head
with both gives 0.470 mW at ff, -40 C, 1.26 V and 0.408 mW at ff, 125 C,
1.26 V, 0.275 to 0.301 mW at tt and 0.190 to 0.197 mW at ss (`current_dac`
bench, schematic). The row stays open at ff, still with one attempt on the
steered design.
