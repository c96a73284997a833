# current_dac at the corners and crossings

## 1. Design

The DAC adds a base current and a 10-bit segmented code to the ring's `tail`. The code is split into 63 thermometer segments of 16 LSB and four binary bits of 8, 4, 2 and 1 LSB, and the code is 16 times the number of thermometer lines high plus the binary value. Every source is built from one unit finger of 0.3 x 5.2 um whose gate sits static on the bias block's filtered `pbias`, so a segment is one device of 16 fingers and bit 3 one of 8. The base is one device of 654 fingers of 0.3 x 2 um on the same line. It shares the narrow-width shift of the threshold with the DAC fingers, so the span stays a fixed share of the tail current over process and temperature.

Each segment and bit steers its drain current between `tail` and `dump` through two PMOS switches in deep triode, because both nodes sit near the tail voltage. A local inverter drives the tail switch from the control line, and the control line drives the dump switch, so no gate line is charged at a code change and only the inverter's edge couples into `tail`. The switch width follows the weight (1 um for a segment, 0.5 um for bits 3 and 2, 0.15 um for bits 1 and 0), so at a carry the charge of the segment that turns on about cancels that of the bits that turn off. The dump is held at the tail voltage by the holder of the charge pump, which sinks the DAC's off current to `vss`.

The block has 336 devices (printed by the testbench as `devices`). Its sources and base hold 1988 um2 of gate on `pbias`, against 220 um2 in the earlier design.

The table lists the ports.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V supply and ground |
| `pbias` | input | gate line of every source, from the bias block's filter |
| `therm[62:0]` | input | thermometer lines, `therm[i]` high steers segment i into `tail` |
| `bin[3:0]` | input | binary lines, `bin[k]` high steers 2^k LSB into `tail` |
| `dump` | inout | takes the current of every cell that is off, held at the tail voltage by the pump |
| `tail` | output | base current and the steered current, to the ring |

## 2. Figures for the loop

The span and the LSB are printed as fractions of the tail current at code 512, so that their share of the output frequency is that fraction times the ring's alpha (d ln f / d ln I). The proportional gain spreads from 0.15 to 0.35 only through alpha, so alpha is taken to range from 0.44 to 1.03. A span of 20% of the output frequency at the lowest alpha then needs a span fraction of at least 0.455, and an LSB of at most 5e-4 at the highest alpha needs an LSB fraction of at most 4.85e-4. The testbench prints the span fraction times 0.44 (`span_pct_alpha_low`) and the LSB fraction times 1.03 (`lsb_ppm_alpha_high`) for the rows `dac_span_alpha` and `dac_lsb_alpha`.

## 3. Testbench

The DAC runs on the bias block's own `pbias` in range 1, with `tail` held by a source that stands in for the ring and the charge pump idle on its own supply holding `dump`. The testbench reads the following.

- The span and LSB fractions in range 1 at tail 0.5, 0.7 and 0.85 V and in ranges 0 and 3 at 0.85 V.
- Every step at tail 0.85 V in ranges 0, 1 and 3. With `tail` and `dump` held, each cell's current does not depend on the others, so the steps come from codes 0 to 31 and from both sides of the 63 segment carries.
- The settling to half an LSB and the glitch charge of the steps 0 to 1, 7 to 8, 15 to 16 and 1007 to 1008 and back, with 50 ps edges through 1 kOhm and 10 fF on each line.
- The overhead at code 0 and tail 0.7 V, where the whole span runs into `dump`. It is the block's supply power less its power into `tail`, plus the supply of the pump's holder (M25, M26, M28, M29 and M31), which serves the DAC alone.

The transfer sweeps tie `dump` to a copy of the tail voltage through a resistor, because the holder's loop sent every sweep point into gmin stepping (about 570 Newton iterations a point at tt, -40 C). A cell that feeds `tail` has its dump switch off, so its current does not depend on how `dump` is held. The operating points of the overhead and the transients run on the holder alone, which keeps `dump` within 7.5 mV of `tail` in every run below.

A run takes 32 to 105 s of analysis (`run_seconds`) on a machine shared with other work. The tt corner with its 10 mismatch samples and four temperature runs took 892 s of wall time, so its margin to 15 minutes depends on the load.

## 4. Results at the corners

Every figure comes from the schematic netlists with their estimated wire loads. The table gives the rows at the CI corners, each at both temperature ends at 1.14 V. The CI corners ss and ff carry worst-case and best-case passives, so ss at -40 C is the crossing `ss_cold_wcs` and ff at 125 C is `ff_hot_bcs`.

| Run | Span fraction | LSB fraction (1e-4) | Smallest step (LSB) | Settling (ns) | One-LSB glitch (fC) | Code 0 to 1023 at 0.7 V (uA) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.477 to 0.484 | 4.73 | 0.976 | 1.37 | -0.26 to 0.07 | 295 to 481 |
| tt, 125 C | 0.466 to 0.475 | 4.64 | 0.943 | 1.40 | -0.34 to 0.08 | 269 to 436 |
| ss, -40 C | 0.477 to 0.484 | 4.74 | 0.984 | 1.62 | -0.23 to 0.07 | 210 to 342 |
| ss, 125 C | 0.468 to 0.475 | 4.64 | 0.962 | 1.23 | -0.30 to 0.07 | 202 to 327 |
| ff, -40 C | 0.473 to 0.483 | 4.72 | 0.945 | 1.31 | -0.28 to 0.09 | 433 to 704 |
| ff, 125 C | 0.463 to 0.474 | 4.63 | 0.923 | 1.28 | -0.38 to 0.09 | 367 to 593 |

The overhead row runs at both temperature ends at the corner's own supply. The table gives its parts at code 0.

| Run | Span into dump (uA) | Holder (uA) | Overhead (mW) |
|---|---|---|---|
| tt, -40 C, 1.2 V | 195 | 35.4 | 0.276 |
| tt, 125 C, 1.2 V | 174 | 35.6 | 0.252 |
| ss, -40 C, 1.14 V | 132 | 25.9 | 0.180 |
| ss, 125 C, 1.14 V | 125 | 27.1 | 0.173 |
| ff, -40 C, 1.26 V | 295 | 49.1 | 0.433 (not met) |
| ff, 125 C, 1.26 V | 249 | 47.3 | 0.373 |

## 5. Results at the crossings

The table gives the crossings of `bench/crossings.toml` that the CI corners do not reach, at 1.14 V.

| Run | Span fraction | LSB fraction (1e-4) | Smallest step (LSB) | Settling (ns) | One-LSB glitch (fC) | Overhead (mW) |
|---|---|---|---|---|---|---|
| `ss_cold_bcs` (ss, -40 C, best-case passives) | 0.473 to 0.481 | 4.71 | 0.952 | 1.22 | -0.18 to 0.09 | 0.284 |
| `ff_hot_wcs` (ff, 125 C, worst-case passives) | 0.468 to 0.475 | 4.65 | 0.964 | 1.42 | -0.42 to 0.08 | 0.215 |

Every row is met at both crossings, and `ss_cold_wcs` and `ff_hot_bcs` repeat the figures of the CI corners in section 4.

## 6. Mismatch

In 10 fixed-seed mismatch samples at tt the smallest step over every code, tail 0.85 V and ranges 0, 1 and 3 lies between 0.747 and 0.918 LSB, so the row `dac_min_step_mismatch` is met. The samples and the arithmetic of the unit area are in the note "current_dac: negative carries under kit mismatch", sections 8 and 9.

## 7. Runs

The table names the command of each set of figures.

| Figures | Command |
|---|---|
| sections 1 and 4 | `signoff sim signoff/ovesta.toml current_dac --corner C --samples 0 -j 1`, with C at ss and ff, and the run of section 6 for tt, which holds the four temperature runs |
| section 5 | `signoff sim bench/crossings.toml current_dac --corner C --at temp=T --at vdd=1.14 --samples 0 -j 1`, with T at -40 for the ss crossings and 125 for the ff crossings |
| section 6 | `signoff sim signoff/ovesta.toml current_dac --corner tt --samples 10 -j 1` |
| carry spread of one segment | `python3 bench/dac_mismatch.py`, with `--corner ss` and `--corner ff` |

## 8. Open points

The following points are not met or were not run.

- The overhead is 0.433 mW at ff, -40 C, 1.26 V against 0.4 mW. The span dumped at code 0 takes 0.372 mW of it and the holder 0.062 mW. The row reads range 1, and in range 3 the span is 1.85 times as large, so a loop that sits in range 3 near code 0 dumps more still (note "current_dac: overhead four times the power budget", sections 5 and 6).
- The alpha range of section 2 is inferred from the spread of the proportional gain, not measured on the ring at each corner.
- The gate that the sources put on `pbias` slows the bias filter's settling after enable and after a range change. No bias or loop run has measured that yet.
- The closed-loop and settling decks were not run with this DAC, because the logic's RTL still drives the earlier 15 thermometer and 6 binary lines.
