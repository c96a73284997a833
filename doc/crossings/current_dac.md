# current_dac at the corners and crossings

## 1. Design

The DAC adds a base current and a 10-bit code to the ring's `tail`. The base is 35 units of `pbias` (M1). The code drives 15 thermometer segments of 64 LSB and six binary bits, each a PMOS source switched at its gate between `vdd` and a shared gate line. The line is a diode of 513 source fingers, fed 800 uA from `pbias` through an NMOS mirror, so the span follows the range and the corner as the base does. The block has 68 devices against a budget of 70.

Every element is one device made of 0.5 x 0.73 um fingers (eight for a segment), so that the width error of the kit's mismatch model acts on the whole width. Bits 0 to 2 are single devices of 0.2 to 0.5 um by 1.66 to 2.8 um.

## 2. Figures for the loop

The span and the LSB are printed as fractions of the tail current at code 512, so that their share of the output frequency is that fraction times the ring's alpha (d ln f / d ln I). The ring gives an alpha of 0.736 at tt. The proportional gain spreads from 0.15 to 0.35 around 0.25 only through alpha, so alpha is taken to range from 0.44 to 1.03. A span of 20% of the output frequency at the lowest alpha then needs a span fraction of at least 0.455, and an LSB of at most 5e-4 at the highest alpha needs an LSB fraction of at most 4.85e-4.

The table gives the extremes over the runs of section 3.

| Quantity | Limit | Least or most over the runs below | Where |
|---|---|---|---|
| Span fraction | at least 0.455 | 0.432 (not met) | `ss_cold_bcs`, range 3, tail 0.85 V |
| LSB fraction | at most 4.85e-4 | 5.12e-4 (not met) | `ff_hot_wcs`, range 0, tail 0.85 V |
| Span at alpha 0.44 | at least 20% | 19.0% | as above |
| LSB at alpha 1.03 | at most 5e-4 | 5.27e-4 | as above |

## 3. Results

Every figure comes from the schematic netlist with estimated wire loads, in the `current_dac` testbench: the DAC on the bias block's own `pbias` in range 1, `tail` held at 0.5, 0.7 and 0.85 V, and ranges 0 and 3 at 0.85 V. Every run is at 1.14 V, the supply of the rows `dac_settling` and `dac_line_margin`. The CI corners ss and ff carry worst-case and best-case passives, so ss at -40 C is the crossing `ss_cold_wcs` and ff at 125 C is `ff_hot_bcs`, and each of those is listed once. The first table gives the static transfer.

| Run | Conditions | Span fraction, ranges 0, 1, 3 | LSB fraction (1e-4), ranges 0, 1, 3 | Smallest step (LSB) | Code 0 to 1023 at 0.7 V (uA) |
|---|---|---|---|---|---|
| `tt`, cold | tt, -40 C | 0.491, 0.473, 0.450 | 4.80, 4.63, 4.40 | 0.37 | 304 to 492 |
| `tt`, hot | tt, 125 C | 0.499, 0.479, 0.457 | 4.88, 4.69, 4.47 | 0.86 | 302 to 492 |
| `ss`, hot | ss, 125 C, wcs | 0.494, 0.475, 0.452 | 4.83, 4.64, 4.42 | 0.87 | 242 to 393 |
| `ff`, cold | ff, -40 C, bcs | 0.498, 0.479, 0.456 | 4.87, 4.69, 4.45 | 0.08 | 401 to 653 |
| `ss_cold_wcs` | ss, -40 C, wcs | 0.480, 0.465, 0.443 | 4.70, 4.54, 4.33 | 0.65 | 237 to 380 |
| `ss_cold_bcs` | ss, -40 C, bcs | 0.464, 0.450, 0.432 | 4.53, 4.40, 4.23 | 0.74 | 373 to 590 |
| `ff_hot_wcs` | ff, 125 C, wcs | 0.524, 0.500, 0.472 | 5.12, 4.89, 4.62 | 0.66 | 261 to 436 |
| `ff_hot_bcs` | ff, 125 C, bcs | 0.503, 0.483, 0.462 | 4.92, 4.72, 4.52 | 0.68 | 379 to 621 |

The second table gives the gate line and the one-LSB steps of the transient section (11 pairs of steps at every carry type). The overhead is the supply current of the block less its output current, in range 1 at code 512.

| Run | Line margin (mV) | Worst one-LSB settling (ns) | One-LSB glitch, least to most (fC) | Overhead (uA) |
|---|---|---|---|---|
| `tt`, cold | 168 | 2.88 | -6.0 to 3.6 | 944 |
| `tt`, hot | 261 | 3.14 | -4.4 to 4.6 | 947 |
| `ss`, hot | 213 | 3.76 | -4.5 to 4.6 | 753 |
| `ff`, cold | 217 | 2.32 | -6.0 to 3.8 | 1259 |
| `ss_cold_wcs` | 114 | 3.61 | -6.1 to 2.9 | 724 |
| `ss_cold_bcs` | 43 | 2.56 | -5.0 to 7.8 | 1103 |
| `ff_hot_wcs` | 391 | 3.29 | -4.8 to 2.3 | 854 |
| `ff_hot_bcs` | 305 | 2.63 | -4.5 to 4.2 | 1197 |

The overhead at tt, 27 C, 1.2 V was 1003 uA on the previous schematic, whose DC path is the same. That condition and ff at 1.26 V were not rerun on this schematic.

## 4. Runs

The table names the command of each row.

| Run | Command |
|---|---|
| `tt`, `ss` and `ff` | `signoff sim -j 1 --samples 0 signoff/ovesta.toml current_dac --corner C`, which runs -40 and 125 C at 1.14 V |
| crossings | `signoff sim -j 1 --samples 0 --at temp=T --at vdd=1.14 bench/crossings.toml current_dac --corner C`, with T at -40 for the ss crossings and 125 for the ff crossings |

## 5. Mismatch

The smallest step was also taken in 10 fixed-seed mismatch samples at tt, by `signoff sim -j 1 --samples 10 --corner tt --out build/signoff/dac_mm signoff/ovesta.toml current_dac`.

10 of the 10 samples have a negative step, the smallest at -2.48 LSB, so the row `dac_min_step_mismatch` is not met. The samples and the reasons are in the note "current_dac: negative carries under kit mismatch", sections 4 and 5.

## 6. Open points

The following points are not met or were not run.

- Under mismatch a step goes negative in 10 of 10 samples (section 5).
- The span fraction falls to 0.432 at `ss_cold_bcs` (range 3), under the 0.455 needed at the lowest alpha, and the LSB fraction reaches 5.12e-4 at `ff_hot_wcs` (range 0), over the 4.85e-4 allowed at the highest alpha. The fractions fall by 8 to 10% from range 0 to range 3 at every run. The causes are in the note "current_dac: span fraction outside the alpha window".
- A one-LSB step moves -6.1 to 7.8 fC across the runs, against 0.35 fC at tt for the first design. The glitch grows with the number of segments on, because every gate that turns on draws its charge from the shared line (note "current_dac: one-LSB glitch of several fC at every corner").
- The overhead is 1003 uA at tt (about 1.2 mW), where the plan allows 0.3 mW for the block. Most of it is the 800 uA of the gate line and the 200 uA of its mirror, which set the settling (note "current_dac: overhead four times the power budget").
- Without mismatch the smallest step at ff, -40 C, 1.14 V is 0.08 LSB in range 0 and 0.26 to 0.43 LSB in range 1. It falls at every step that clears bits 0 to 2 (7 to 8, 31 to 32 and so on), so bits 0 to 2 together run high against bit 3 there.
- The alpha range of section 2 is inferred from the spread of the proportional gain, not measured on the ring at each corner.
