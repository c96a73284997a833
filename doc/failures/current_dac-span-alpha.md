# current_dac: span fraction outside the alpha window

## 1. Observation

The span fraction (DAC span over the tail current at code 512, `tail` at 0.85 V) must lie between 0.455 and 0.496. The lower end gives 20% of the output frequency at the lowest alpha (0.44), and the upper end is 1023 times the LSB fraction of 4.85e-4 allowed at the highest alpha (1.03). The window is therefore 0.476 plus or minus 4.3%. The previous schematic gave 0.437 at `ss_cold_bcs` in range 3 and 0.514 (LSB fraction 5.02e-4) at `ff_hot_wcs` in range 0 (`current_dac` testbench, figures in the crossings document of the DAC).

## 2. Cause

The base current M1 hangs on `pbias`, while the DAC sources hang on their own line, which is fed through M2, the NMOS mirror M3 and M4 and the diode M7. The ratio of the two paths moves with range and corner for two reasons.

- The line sits one PMOS Vsg below `vdd` and falls as the current grows, while `reference` rises. From range 0 to range 3 at ss, 125 C, 1.14 V the line fell from 0.629 to 0.505 V and `reference` rose from 0.332 to 0.445 V, so the drain voltage of M4 moved 0.24 V away from that of M3. Channel-length modulation then lowers the line current in the high ranges.
- The sources (0.5 x 0.73 um fingers) and M1 (4 x 1 um) differ in geometry, so their threshold and mobility move differently over process and temperature.

At ss, 125 C the span fraction falls by 9% from range 0 to range 3, and at range 1 it spreads by about 11% over the corners and crossings. Either spread alone exceeds the 8.6% of the window. These DC figures come from a copy of the testbench's transfer section on the previous schematic.

## 3. Attempts

The table gives the span fraction at ranges 0 and 3 (tail 0.85 V) from the `current_dac` testbench on the schematic.

| Attempt | Design | Range 0 | Range 3 | Where |
|---|---|---|---|---|
| 1 | previous schematic | 0.494 | 0.452 | ss, 125 C, 1.14 V |
| 2 | M3 and M4 at 0.5 um length | 0.524 | 0.462 | ss, 125 C, 1.14 V |

## 4. Conclusion

Not met. The shorter mirror of attempt 2 shows that the mirror's drain voltage carries part of the range spread, and a longer one would carry less, but it would slow `reference` (see the note on the line settling). Tying the base to the DAC's own line would make the fraction a ratio of finger counts, but the line kick would then move the base current as well and multiply the glitch.
