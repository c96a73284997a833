# current_dac at the corners and crossings

## 1. Design

The DAC adds a base current and a 10-bit code to the ring's `tail`. The base is 35 units of `pbias` (M1). The code drives 15 thermometer segments of 64 LSB and six binary bits, each a PMOS source switched at its gate between `vdd` and a shared gate line. The line is a diode of 513 source fingers, fed 800 uA from `pbias` through an NMOS mirror, so the span follows the range and the corner as the base does. The block has 68 devices against a budget of 70.

Every element is one device made of 0.5 x 0.73 um fingers (eight for a segment), so that the width error of the kit's mismatch model acts on the whole width. Bits 0 to 2 are single devices of 0.2 to 0.5 um by 1.66 to 2.8 um.

## 2. Figures for the loop

The span and the LSB are printed as fractions of the tail current at code 512, so that their share of the output frequency is that fraction times the ring's alpha (d ln f / d ln I). The ring gives an alpha of 0.736 at tt. The proportional gain spreads from 0.15 to 0.35 around 0.25 only through alpha, so alpha is taken to range from 0.44 to 1.03. A span of 20% of the output frequency at the lowest alpha then needs a span fraction of at least 0.455, and an LSB of at most 5e-4 at the highest alpha needs an LSB fraction of at most 4.85e-4.

| Quantity | Limit | Least or most over the runs below | Where |
|---|---|---|---|
| Span fraction | at least 0.455 | 0.437 (not met) | `ss_cold_bcs`, range 3, tail 0.85 V |
| LSB fraction | at most 4.85e-4 | 5.02e-4 (not met) | `ff_hot_wcs`, range 0, tail 0.85 V |
| Span at alpha 0.44 | at least 20% | 19.2% | as above |
| LSB at alpha 1.03 | at most 5e-4 | 5.17e-4 | as above |

## 3. Results

Every figure comes from the schematic netlist with estimated wire loads, in the `current_dac` testbench: the DAC on the bias block's own `pbias` in range 1, `tail` held at 0.5, 0.7 and 0.85 V, and ranges 0 and 3 at 0.85 V. Each row is one run of the command given in section 4, with its corner's temperature and supply. The first table gives the static transfer.

| Corner | Conditions | Span fraction, ranges 0, 1, 3 | LSB fraction (1e-4), ranges 0, 1, 3 | Smallest step (LSB) | Code 0 to 1023 at 0.7 V (uA) |
|---|---|---|---|---|---|
| `tt` | tt, 27 C, 1.2 V | 0.493, 0.481, 0.464 | 4.82, 4.70, 4.54 | 0.80 | 319 to 522 |
| `tt_cold` | tt, -40 C, 1.14 V | 0.483, 0.472, 0.457 | 4.72, 4.62, 4.47 | 0.43 | 313 to 506 |
| `tt_hot` | tt, 125 C, 1.14 V | 0.491, 0.478, 0.463 | 4.80, 4.67, 4.53 | 0.87 | 310 to 504 |
| `ss` | ss, 125 C, 1.14 V, wcs | 0.486, 0.474, 0.458 | 4.75, 4.63, 4.48 | 0.87 | 249 to 403 |
| `ff` | ff, -40 C, 1.26 V, bcs | 0.503, 0.491, 0.473 | 4.92, 4.80, 4.62 | 0.30 | 453 to 747 |
| `ss_cold_wcs` | ss, -40 C, 1.14 V, wcs | 0.473, 0.464, 0.450 | 4.63, 4.54, 4.40 | 0.69 | 244 to 392 |
| `ss_cold_bcs` | ss, -40 C, 1.14 V, bcs | 0.457, 0.449, 0.437 | 4.47, 4.39, 4.28 | 0.77 | 384 to 607 |
| `ff_hot_wcs` | ff, 125 C, 1.14 V, wcs | 0.514, 0.500, 0.480 | 5.02, 4.88, 4.70 | 0.67 | 267 to 446 |
| `ff_hot_bcs` | ff, 125 C, 1.14 V, bcs | 0.494, 0.482, 0.468 | 4.83, 4.71, 4.57 | 0.69 | 389 to 636 |

The second table gives the gate line and the one-LSB steps of the transient section (11 pairs of steps at every carry type). The overhead is the supply current of the block less its output current, in range 1 at code 512.

| Corner | Line margin (mV) | Worst one-LSB settling (ns) | One-LSB glitch, least to most (fC) | Overhead (uA) |
|---|---|---|---|---|
| `tt` | 245 | 3.12 | -6.1 to 4.8 | 1003 |
| `tt_cold` | 163 | 2.99 | -6.0 to 4.7 | 970 |
| `tt_hot` | 255 | 3.44 | -5.6 to 4.9 | 968 |
| `ss` | 208 | 4.07 | -5.6 to 5.0 | 771 |
| `ff` | 311 | 2.32 | -7.3 to 3.9 | 1445 |
| `ss_cold_wcs` | 110 | 3.62 | -6.2 to 4.6 | 745 |
| `ss_cold_bcs` | 37 | 2.69 | -3.6 to 8.7 | 1134 |
| `ff_hot_wcs` | 386 | 3.61 | -7.0 to 2.7 | 873 |
| `ff_hot_bcs` | 299 | 2.90 | -5.9 to 4.3 | 1224 |

## 4. Runs

The table names the command of each row. The corners of `bench/crossings.toml` pair the slow and fast devices with both ends of the passives.

| Corner | Command |
|---|---|
| `tt` | `signoff sim -j 1 --samples 0 --at temp=27 --at vdd=1.2 signoff/ovesta.toml current_dac --corner tt` |
| `tt_cold` | the nominal case at temp=-40, vdd=1.14 of `signoff sim -j 1 --samples 10 --corner tt --out build/signoff/dac_mm signoff/ovesta.toml current_dac` |
| `tt_hot` | the nominal case at temp=125, vdd=1.14 of `signoff sim -j 1 --samples 10 --corner tt --out build/signoff/dac_mm signoff/ovesta.toml current_dac` |
| `ss` | `signoff sim -j 1 --samples 0 --at temp=125 --at vdd=1.14 signoff/ovesta.toml current_dac --corner ss` |
| `ff` | `signoff sim -j 1 --samples 0 --at temp=-40 --at vdd=1.26 signoff/ovesta.toml current_dac --corner ff` |
| `ss_cold_wcs` | `signoff sim -j 1 --samples 0 --at temp=-40 --at vdd=1.14 bench/crossings.toml current_dac --corner ss_cold_wcs` |
| `ss_cold_bcs` | `signoff sim -j 1 --samples 0 --at temp=-40 --at vdd=1.14 bench/crossings.toml current_dac --corner ss_cold_bcs` |
| `ff_hot_wcs` | `signoff sim -j 1 --samples 0 --at temp=125 --at vdd=1.14 bench/crossings.toml current_dac --corner ff_hot_wcs` |
| `ff_hot_bcs` | `signoff sim -j 1 --samples 0 --at temp=125 --at vdd=1.14 bench/crossings.toml current_dac --corner ff_hot_bcs` |

## 5. Mismatch

The smallest step was also taken in 10 fixed-seed mismatch samples at tt, by `signoff sim -j 1 --samples 10 --corner tt --out build/signoff/dac_mm signoff/ovesta.toml current_dac`.

10 of the 10 samples have a negative step, the smallest at -2.48 LSB, so the row `dac_min_step_mismatch` is not met. The samples and the reasons are in the note "current_dac: negative carries under kit mismatch", sections 4 and 5.

## 6. Open points

The following points are not met or were not run.

- Under mismatch a step goes negative in 10 of 10 samples (section 5).
- The span and LSB fractions stay inside the window of section 2 at tt in range 1, but the span fraction falls to 0.437 at `ss_cold_bcs` (range 3), under the 0.455 needed at the lowest alpha, and the LSB fraction reaches 5.02e-4 at `ff_hot_wcs` (range 0), over the 4.85e-4 allowed at the highest alpha. The fractions fall by about 6% from range 0 to range 3 at every corner, and the cause was not isolated.
- A one-LSB step moves -7.3 to 8.7 fC across the runs, against 0.35 fC at tt for the first design. The glitch grows with the number of segments on, because every gate that turns on draws its charge from the shared line.
- The overhead is 1003 uA at tt (about 1.2 mW), where the plan allows 0.3 mW for the block. Most of it is the 800 uA of the gate line and the 200 uA of its mirror, which set the settling.
- The alpha range of section 2 is inferred from the spread of the proportional gain, not measured on the ring at each corner.
- The worst one-LSB settling is 4.07 ns at `ss`, over the 4 ns of the row `dac_settling`.
