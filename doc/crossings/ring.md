# Ring frequency plan at the corners and crossings

## 1. Design

The `ring` bench (`bench/ring.py`) builds the oscillator from the real blocks: the `bias` block with its range lines, the `current_dac`, the `ring`, both `output_buffer` copies and the `divider` with its kit buffer, with the wire loads of `pll_core.spice`. The pump is left out, so the tail current is the DAC's base and code current alone. Each run sets the range, band and DAC code as static lines and starts its transient from a fresh operating point, so the bias lines never step inside a run. The frequency is timed at `clk_out` from 3 ns (8 ns runs for bands 0 to 15, 10 ns for bands 16 to 31) at a 20 ps step, which reads 0.15 % low at 1360 MHz against a 10 ps step.

The bench first runs bands 0, 16 and 31 at DAC codes 0 and 1023 in every range, and band 16 at mid-scale (code 512). Calibration is then emulated as the control logic runs it. For each N it picks the range whose band 16 at mid-scale lies nearest N x 125 MHz, bisects the band bits at mid-scale and takes the nearer of the last band and its slower neighbour. Every band of each range so picked is run at codes 0 and 1023. A band's mid-scale frequency is interpolated in log frequency at the fraction that band 16 of the same range gives. The span of a band and the overlap of two adjacent bands are taken relative to the geometric centre of their two ends. The short form used at the crossings (`RING_SHORT=1`) keeps the outer runs and then runs only calibration's own bisection and the chosen band and its neighbour at codes 0, 512 and 1023.

The DAC is the one of this branch (`cells/current_dac.sch`, 70 devices, 40 base units and a 10-bit array). Over codes 0 to 1023 it adds 31 % to the tail current at tt in range 1, and 32.5, 30.2, 26.3 and 23.6 % in ranges 0 to 3 at ss, 125 C. The ring has 64 devices (budget 72) and the bias 24 (budget 24).

## 2. Corners

The figures come from the schematic with estimated wire loads (nothing is extracted), in `signoff sim signoff/ovesta.toml ring --corner C`. The table gives the frequency plan at each corner. The calibration column gives range and band for N = 6, 7 and 8.

| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) | Least span (%) | Calibration (range/band) | Least distance to the bank's ends | Tail at 1000 MHz (V) | Runs | Time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 436.1 | 1984.6 | 16.4 | 19.0 | 1/24, 1/15, 2/24 | 7 | 0.753 | 144 | 643 |
| ss (1.14 V, 125 C) | 332.8 | 1506.6 | 12.3 | 15.0 | 1/10, 2/15, 3/15 | 10 | 0.782 | 202 | 1141 |
| ff (1.26 V, -40 C) | 630.7 | 2727.6 | 20.4 | 22.7 | 0/28, 0/17, 0/10 | 3 | 0.644 | 86 | 474 |

Every chosen band brackets its target with one count in 128 to spare at codes 0 and 1023. The least span and overlap are taken over every band of the ranges that calibration picks. The least span falls with the range because the DAC adds a smaller share of current and the ring's gain (alpha, 0.78 in range 0 and 0.73 in range 3 at ss) falls as `tail` rises. The run times were taken on a machine shared with seven other simulation jobs.

## 3. Crossings

The crossings run the short form at 1.14 V, with `RING_SHORT=1 signoff sim bench/crossings.toml ring --corner C` (schematic, estimated wire loads). The table gives the reach, the calibration for N = 6, 7 and 8 (range/band), the span of each chosen band over the DAC and the tail voltage at 1000 MHz.

| Crossing | fmin (MHz) | fmax (MHz) | Calibration (range/band) | Least distance to the bank's ends | Span of the chosen bands (%) | Tail at 1000 MHz (V) | Runs | Time (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_wcs | 295.2 | 1392.8 | 2/19, 3/18, 3/12 | 12 | 11.3, 9.6, 9.5 | 0.807 | 52 | 192 |
| ss_cold_bcs | 472.7 | 1864.5 | 0/8, 1/16, 1/9 | 8 | 14.4, 10.7, 10.7 | 0.786 | 50 | 170 |
| ff_hot_wcs | 437.3 | 1941.1 | 1/24, 1/15, 2/21 | 7 | 22.3, 22.1, 20.9 | 0.630 | 52 | 297 |
| ff_hot_bcs | 629.1 | 2390.8 | 0/27, 0/17, 0/9 | 4 | 22.4, 22.2, 22.0 | 0.565 | 49 | 210 |

Every crossing covers 712 to 1350 MHz, keeps the chosen band at least four bands inside the bank and `tail` at or below 0.81 V at 1000 MHz, and every chosen band brackets its target with one count to spare. The first range steps (0.71 to 1.39 of the unit) missed two of these, as the failure note "bias: range steps of 0.7 to 1.4 too narrow for the crossings" records. The rows `ring_reach_crossings`, `ring_floor_crossings`, `ring_calibration_margin_crossings` and `ring_tail_headroom_crossings` of `signoff/ovesta.toml` keep them, through the short form at both temperature ends and 1.14 V.

## 4. Open items

Each band must span at least 20 % over the DAC. The spans fall to 19.0 % at tt (range 2), 15.0 % at ss (range 3) and 9.5 % at ss, -40 C with worst-case passives, because the DAC's share of the tail current shrinks as the range rises and collapses at 1.14 V and -40 C, where its gate-line loop saturates. Over codes 0 to 1023 it adds 25.3, 20.1, 15.0 and 12.6 % in ranges 0 to 3 at ss, -40 C with worst-case passives, 8.5 % in range 3 with best-case passives, and 30.7 to 37.0 % at ff, 125 C. The ring is not re-centred for it, since the bank already holds every chosen band four or more bands from its ends, and the span follows the DAC, which is being redesigned. At ff, -40 C the ring reaches 2728 MHz in range 3, above the 2.5 GHz that the divider is specified for, although calibration never picks that range there.

## 5. Full sweep

The make target `ring-sweep` runs every band of every range at codes 0 and 1023 (`RING_SWEEP=1`, 260 runs a corner). It was run at tt only (`make ring-sweep SWEEP_CORNERS=tt`, 1262 s), on the wire-loaded schematic. The table gives its figures for each range.

| Range | Least span (%) | Least overlap (%) |
|---|---|---|
| 0 | 22.0 | 19.4 |
| 1 | 20.6 | 18.0 |
| 2 | 19.0 | 16.4 |
| 3 | 17.3 | 14.9 |

Its reach (436.1 to 1984.6 MHz), calibration and tail voltage equal those of the CI form at tt. The tuning curves of this run are plotted in `doc/tuning_curves.png` by `doc/plot_tuning.py`. The sweep has not been run at ss or ff.

## 6. With the reworked DAC

The tables above were run with the first DAC. The reworked DAC (68 devices, 35 base units, twice the span) widens every band. The table gives the `ring` bench at the corners and the `ring_short` bench at both temperature ends at 1.14 V, from `signoff run signoff/ovesta.toml` in CI (schematic, estimated wire loads).

| Run | fmin (MHz) | fmax (MHz) | Least overlap (%) | Least span of the chosen bands (%) | Least distance to the bank's ends | Tail at 1000 MHz (V) |
|---|---|---|---|---|---|---|
| tt | 344.1 | 1840.6 | 34.3 | 36.8 | 7 | 0.753 |
| ss | 266.3 | 1416.8 | 30.7 | 33.4 | 9 | 0.783 |
| ff | 492.6 | 2491.8 | 38.2 | 40.0 | 6 | 0.700 |
| tt, -40 C, 1.14 V | 325.1 | 1788.9 | | 37.1 | 9 | 0.761 |
| tt, 125 C, 1.14 V | 365.8 | 1756.2 | | 34.2 | 8 | 0.718 |
| ss, -40 C, 1.14 V | 234.6 | 1405.8 | | 36.0 | 8 | 0.815 |
| ss, 125 C, 1.14 V | 266.3 | 1416.8 | | 33.4 | 9 | 0.783 |
| ff, -40 C, 1.14 V | 458.7 | 2298.7 | | 38.8 | 8 | 0.683 |
| ff, 125 C, 1.14 V | 502.0 | 2153.5 | | 34.7 | 5 | 0.629 |

Every band that calibration picks now spans at least 33% over the DAC, so the open item of section 4 is closed at these runs. The four crossings of `bench/crossings.toml` with both passives were not rerun with the reworked DAC.

## 7. Extracted ring

The ring is drawn (`layout/ring.tcl`, 2486 um², DRC and LVS clean in `signoff run signoff/ring.toml`), and every bench that uses it now simulates the netlist that Magic extracts, capacitance only. The estimated wire loads left the schematic when it was drawn. The `ring` bench reruns bands 0, 16 and 31 at codes 0 and 1023 in every range on the schematic with those loads put back (`bench/ring_wire_loads.spice`), and prints the ratio of the two frequencies. The table gives the least ratio of each band over the ranges and codes, from the `ring` bench of the CI run (`signoff run signoff/ovesta.toml` in `.ci/run`).

| Corner | Band 0 | Band 16 | Band 31 |
|---|---|---|---|
| tt | 0.846 | 0.882 | 0.904 |
| ss | 0.838 | 0.879 | 0.902 |
| ff | 0.858 | 0.888 | 0.908 |

Band 0 loses the most, because its fixed capacitance is the smallest. The plan allowed for 0.74. The extracted ring first put 1000 MHz at ss in band 1 of range 3, one band from the fast end, and a first change of both range legs then put 750 MHz at ff, -40 C, 1.14 V in the slowest band of range 1. Ranges 2 and 3 now carry 11% and 8% more than before, and ranges 0 and 1 are unchanged (`doc/failures/ring-extracted-fast-end.md`). The next table gives the frequency plan of the extracted ring in the same CI run. The calibration column gives range and band for N = 6, 7 and 8.

| Run | fmin (MHz) | fmax (MHz) | Least overlap (%) | Least span (%) | Calibration (range/band) | Least distance to the bank's ends | Tail at 1000 MHz (V) |
|---|---|---|---|---|---|---|---|
| tt | 311.2 | 1655.1 | 33.6 | 36.2 | 1/7, 2/21, 2/12 | 7 | 0.771 |
| ss | 240.3 | 1247.4 | 30.1 | 32.8 | 2/12, 3/11, 3/4 | 4 | 0.801 |
| ff | 447.4 | 2274.3 | 38.0 | 39.3 | 0/7, 1/20, 1/10 | 7 | 0.700 |
| tt, -40 C, 1.14 V | 294.0 | 1613.1 | | | 1/4, 2/19, 3/20 | 4 | 0.810 |
| tt, 125 C, 1.14 V | 330.4 | 1556.4 | | | 1/8, 2/19, 3/19 | 8 | 0.772 |
| ss, -40 C, 1.14 V | 211.4 | 1258.8 | | | 3/20, 3/10, 3/3 | 3 | 0.826 |
| ss, 125 C, 1.14 V | 240.3 | 1247.4 | | | 2/12, 3/11, 3/4 | 4 | 0.801 |
| ff, -40 C, 1.14 V | 416.2 | 2087.7 | | | 1/27, 1/14, 1/5 | 4 | 0.684 |
| ff, 125 C, 1.14 V | 454.5 | 1921.3 | | | 0/7, 1/17, 1/7 | 7 | 0.628 |

The crossings ran the short form on the same design (`RING_SHORT=1 make crossings CROSSING_BENCHES=ring`). The target exits with an error at every crossing, because the short form prints no overlap and the overlap rows are then not measured. The bench's runs were lengthened for the slowest extracted bands first (`doc/failures/ring-bench-slow-band-edges.md`).

| Crossing | fmin (MHz) | fmax (MHz) | Calibration (range/band) | Least distance to the bank's ends | Span of the chosen bands (%) | Tail at 1000 MHz (V) |
|---|---|---|---|---|---|---|
| ss_cold_wcs | 211.4 | 1258.8 | 3/20, 3/10, 3/3 | 3 | 35.5, 35.5, 35.6 | 0.826 |
| ss_cold_bcs | 333.7 | 1620.3 | 1/10, 2/25, 2/15 | 6 | 36.8, 32.8, 32.9 | 0.867 |
| ff_hot_wcs | 321.5 | 1600.2 | 1/8, 2/19, 3/18 | 8 | 37.5, 35.0, 33.8 | 0.679 |
| ff_hot_bcs | 454.5 | 1921.3 | 0/7, 1/17, 1/7 | 7 | 37.1, 34.9, 35.1 | 0.628 |

Every corner and crossing reaches 1050 MHz and goes below 712 MHz, and every chosen band lies at least three bands inside the bank. At ss_cold_bcs the tail sits at 0.867 V at 1000 MHz, over the 0.85 V target, and is listed in `signoff/pending`. The full sweep of section 5 and `doc/tuning_curves.png` are still those of the wire-loaded schematic.

The tail at ss_cold_bcs follows range 2's mid-scale current and not the band, so lighter loads on the ring only move the calibrated band. A scratch run with the bias's base leg narrowed and its `range0` leg widened, which lowers range 2 by 6% and holds ranges 1 and 3, gave 0.855 V. The note "ring: tail above 0.85 V at 1000 MHz at ss, -40 C with best-case passives" gives those runs.
