# current_dac: negative carries under kit mismatch

## 1. Observation

With units of 0.2 x 0.5 um (a segment was one device of m=8), 100 kit mismatch samples at tt gave a carry step of 159 +- 288 nA against an LSB of 123 nA. In 83 of the 100 samples at least one carry was negative, the worst at -5.6 LSB. The figures come from the schematic.

## 2. Cause

The PDK's mismatch model for `sg13_lv_pmos` draws a threshold shift of 2.2 mV um over the root of the gate area, a mobility factor of 0.33% um over the same root, and a width error of 4 nm and a length error of 2 nm for every device, whatever its multiplier. On a 0.2 um wide device the width error alone is 2%, and it is shared by all eight units of a segment, so it does not average out. The threshold term of a 0.8 um2 segment at a gm/I near 7 per volt adds another 2%. A carry compares one segment with the six binary bits below it, so both groups add, and 288 nA follows from these terms.

## 3. Fix

Every element is now one device made of fingers (`ng`) of a 0.5 x 0.73 um unit, so the width error is 4 nm against the whole width (0.1% for a segment). The unit area per LSB is 3.65 times that of the first design and the LSB itself is 1.7 times larger, as the span requires. Bits 0 to 2 are 0.2 to 0.5 um wide and at most 2.8 um long, trimmed to 1, 2 and 4 LSB at tt, and without mismatch every step stays above 0.30 LSB at the corners and crossings that were run.

From the terms in section 2 the spread of a carry should then be about 0.75 LSB, against 2.3 LSB before. A carry stays positive in every one of 10 samples only with a spread near 0.3 LSB, which needs about six times the present area (18 um2 a segment) by those terms. The samples in section 5 spread wider than 0.75 LSB, and the cause of that difference was not found, so the area needed may be larger still.

## 4. Why the area stops here

The sources are switched at their gates, so a segment that turns on draws its gate and channel charge from the shared gate line. That charge grows with the gate area and moves the line (by up to 13.6 mV at tt), and every segment already on loses current until the line recovers. At the present area the glitch therefore grows with the code (-6.1 fC for the step from 960 to 959 at tt), and the worst one-LSB settling is 3.12 ns at tt and 4.07 ns at ss (125 C, 1.14 V). The line's time constant grows with the gate area on it, so six times the area would, by that scaling, take the settling well past the 4 ns allowed unless the line current grew to about 5 mA. This is an estimate, and that size was not simulated.

Steering the current of a static source between `tail` and a dump avoids the gate charge, but it needs a switch above `tail`. At 1.14 V and `tail` at 0.85 V only 0.29 V is left, which a source in saturation needs for itself. A cascode switched at its gate needs four devices for each of the 21 elements, 84 in all, against a budget of 70.

## 5. Results

The table gives the smallest step over every code, tail voltage and range, from `signoff sim -j 1 --samples 10 --corner tt --out build/signoff/dac_mm signoff/ovesta.toml current_dac` on the schematic. 10 of the 10 samples have a negative step, so the row `dac_min_step_mismatch` (at least 0.25 LSB in every sample) is not met.

| Sample | Smallest step (LSB) | Negative steps at tail 0.7 V | Carry 511 to 512 (LSB) | Carry 31 to 32 (LSB) |
|---|---|---|---|---|
| 1 | -2.24 | 9 | -1.80 | 1.28 |
| 2 | -2.48 | 13 | -0.89 | 0.49 |
| 3 | -1.09 | 18 | 3.00 | -0.81 |
| 4 | -0.46 | 16 | 0.57 | -0.19 |
| 5 | -2.00 | 9 | 0.20 | 1.01 |
| 6 | -1.36 | 6 | 0.80 | 1.95 |
| 7 | -1.78 | 4 | 1.58 | 2.12 |
| 8 | -0.96 | 3 | 0.12 | 1.40 |
| 9 | -1.34 | 4 | 0.20 | 0.52 |
| 10 | -1.30 | 5 | 0.41 | 0.28 |

A negative carry 511 to 512 is a segment against the binary bits, and a negative carry 31 to 32 is bit 5 against bits 0 to 4, which repeats in all 16 blocks of 64 codes.

## 6. Attempts

The table lists the designs that were run under kit mismatch at tt with the `current_dac` testbench on the schematic.

| Attempt | Source unit | Area per LSB | Samples with a negative step | Smallest step (LSB) |
|---|---|---|---|---|
| 1 | 0.2 x 0.5 um, a segment one device of m=8 | 1 | 83 of 100 | -5.6 |
| 2 | 0.5 x 0.73 um fingers, a segment one device of ng=8 (present design) | 3.65 | 10 of 10 | -2.48, and -2.77 in the CI run |

The second run is the command of section 5.

## 7. Conclusion

Not met. A step of at least 0.25 LSB in each of 10 samples needs a carry spread near 0.23 LSB, since every sample holds 15 segment carries and the carries of bit 5. From attempt 2 that is about five times less spread, so about 25 times its area, and by the terms of section 2 at least eleven times. The line diode must grow with the sources so that it tracks them, and the gate charge that every switching dumps into the line grows with the area. At eleven times the area the line diode alone would hold about 20 pF of gate, and the line kick and its recovery, which already set the settling and the glitch, would scale with it unless the line current grew by the same factor, against an overhead that is already four times the power budget.

## 8. Rebuild

The DAC was rebuilt from one unit finger of 0.3 x 5.2 um on `pbias`. Each of the 63 segments is one device of 16 fingers, and bits 3 to 0 are devices of 8, 4, 2 and 1 fingers, so a carry sets 16 fingers against 15. The width error of section 2 then acts on each of the five devices once, and the threshold and mobility terms act on 31 fingers of 1.56 um2. By the kit's parameters and a gm/I of 7.45 per volt the carry spread is 0.075 LSB from threshold and mobility, 0.030 LSB from width and 0.007 LSB from length, 0.081 LSB in all. `python3 bench/dac_mismatch.py` draws 100 kit mismatch samples of one segment against bits 3 to 0 and gives 0.078 LSB at tt, 0.081 LSB at ss and 0.073 LSB at ff (`--corner ss`, `--corner ff`), against the 0.18 LSB allowed.

## 9. Results

The table gives the smallest step of each of 10 fixed-seed samples over every code at tail 0.85 V in ranges 0, 1 and 3, and the carry where it falls. It comes from `signoff sim signoff/ovesta.toml current_dac --corner tt --samples 10 -j 1` on the schematic, with the dump held by the pump's holder. Carry k is the step from code 16k+15 to 16k+16.

| Sample | Smallest step (LSB) | Carry, range 1 | Carry, range 0 | Carry, range 3 |
|---|---|---|---|---|
| 1 | 0.918 | 55 | 56 | 55 |
| 2 | 0.860 | 1 | 22 | 1 |
| 3 | 0.798 | 21 | 21 | 28 |
| 4 | 0.751 | 14 | 14 | 14 |
| 5 | 0.828 | 33 | 12 | 33 |
| 6 | 0.917 | 62 | 62 | 62 |
| 7 | 0.824 | 51 | 51 | 51 |
| 8 | 0.747 | 28 | 28 | 55 |
| 9 | 0.795 | 55 | 55 | 55 |
| 10 | 0.907 | 57 | 57 | 57 |

Every sample keeps every step above 0.74 LSB, so the row `dac_min_step_mismatch` (at least 0.25 LSB in each sample) is met. Without mismatch the smallest step over tt, ss and ff at both temperature ends and 1.14 V is 0.923 LSB (ff, 125 C), and it is 0.945 LSB at ff, -40 C, where the earlier design fell to 0.08 LSB.
