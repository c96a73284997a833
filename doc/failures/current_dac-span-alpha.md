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

## 5. Rebuild

The rebuilt DAC hangs every source on `pbias`, so the gate line, its mirror and the range spread of section 2 are gone. What remained was the geometry of the base current. The DAC units are fingers of 0.3 x 5.2 um, and a base of 4 x 1 um units gave a span fraction of 0.466 to 0.483 at tt, -40 C and 0.407 to 0.415 at ss, 125 C, both at 1.14 V, a drift of 13%. The drift comes from the narrow-width shift of the threshold rather than from the length, as the table shows. Each line is a scratch copy of the testbench's operating points (span fraction over range 1 at tail 0.5, 0.7 and 0.85 V and ranges 0 and 3 at 0.85 V) on the schematic, with the dump tied to the tail voltage.

| Attempt | Base | tt, -40 C, 1.14 V | ss, 125 C, 1.14 V |
|---|---|---|---|
| 1 | 35 units of 4 x 1 um | 0.466 to 0.483 | 0.407 to 0.415 |
| 2 | 125 units of 4 x 5.2 um | 0.577 to 0.581 | 0.519 to 0.526 |
| 3 | 58 units of 4 x 2 um | 0.512 to 0.522 | 0.458 to 0.464 |
| 4 | 465 fingers of 0.3 x 1 um | 0.388 to 0.405 | 0.369 to 0.381 |
| 5 | 700 fingers of 0.3 x 2 um | 0.452 to 0.460 | 0.444 to 0.451 |
| 6 | 1650 fingers of 0.3 x 5.2 um | 0.471 to 0.473 | 0.470 to 0.473 |

Attempt 6 tracks exactly but puts another 2570 um2 of gate on `pbias`. The base is therefore attempt 5 scaled to 654 fingers of 0.3 x 2 um (392 um2), which centres the fraction in its window.

## 6. Results

The table gives the span fraction over the five operating points and the two alpha figures at the low supply. They come from `signoff sim signoff/ovesta.toml current_dac --corner C --samples 0 -j 1` on the schematic, with the dump held by the pump's holder.

| Corner | Span fraction | Span at alpha 0.44 (%) | LSB at alpha 1.03 (ppm) |
|---|---|---|---|
| tt, -40 and 125 C, 1.14 V | 0.466 to 0.484 | 20.52 to 20.97 | 478.0 to 487.5 |
| ss, -40 and 125 C, 1.14 V | 0.468 to 0.484 | 20.60 to 21.00 | 478.3 to 487.7 |
| ff, -40 and 125 C, 1.14 V | 0.463 to 0.483 | 20.38 to 20.81 | 476.9 to 485.9 |

The rows `dac_span_alpha` (at least 20%) and `dac_lsb_alpha` (at most 500 ppm) are met at all three corners. The alpha range of 0.44 to 1.03 is still inferred from the spread of the proportional gain and is not measured on the ring.
