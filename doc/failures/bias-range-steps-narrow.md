# bias: range steps of 0.7 to 1.4 too narrow for the crossings

## 1. Observation

With range currents of 0.71, 0.92, 1.18 and 1.39 of the 10 uA unit (tt), the ring on the real bias and DAC reached only 1371 MHz in range 3, band 0, DAC code 1023 at ss, -40 C, 1.14 V with worst-case passives, which is 1.6 % above the 1350 MHz that the frequency plan asks for. At ff, 125 C, 1.14 V with best-case passives, range 0 with the steps then set to 0.62 to 1.58 put 750 MHz at mid-scale between band 29 (760 MHz) and band 31 (740 MHz), so calibration would pick band 30, one band from the slow end of the bank. The figures come from the schematic, in single runs of the `ring` bench's deck at those crossings.

## 2. Cause

The beta multiplier's current and the ring's own speed move together over process and temperature. For the same range, band and code (range 0, band 16, mid-scale) the ring at ss, -40 C ran at 0.49 of its frequency at ff, 125 C, and the DAC's span collapses at ss, -40 C (13 % against 31 % at tt), so the top of the plan rests on the range alone. The slow end of the bank has band steps of only 1.3 %, so two bands of margin there need about 3 % more range than reaching 712 MHz does.

## 3. Fix

The base leg was narrowed and the two switched legs widened, giving 0.585, 0.896, 1.31 and 1.62 of the unit at tt. Range 3 now reaches 1393 MHz at ss, -40 C (worst-case passives), and at ff, 125 C (best-case passives) 750 MHz lies near band 27 of range 0, with band 28 at 740 MHz at mid-scale.
