# Output buffer at the corners and crossings

## 1. Design

The buffer is a PMOS differential pair on a 140 uA tail, an NMOS mirror load and three inverters to full swing. The tail is 28 units of 16u/0.3u mirrored from a local diode of four units, which takes 20 uA from the unranged `nbuffer` line. Its low current density keeps it in saturation with both inputs at the ring's common mode, and the input pair sits in its own well on the tail node, so that the tail node stays low enough. One buffer drives `clk_out` into 200 fF and the other drives the divider. The cell has 13 devices against a budget of 16.

## 2. Method

Every figure below comes from the `output_buffer` bench on the schematic netlist with estimated wire loads. Nothing is extracted. The bench drives both buffers from the `ring` cell, whose tail current is set at each corner to the ring's own operating point at 750, 1000 and 1350 MHz (bands 20, 14 and 6). Two transient runs find that current: the first starts from a guess and the second, rescaled by the ring's exponent of 0.74, is measured. One buffer drives 200 fF and the other drives the `divider` at N = 8. The tail margin Vds - Vdsat is read on a static copy of the buffer on the same `nbuffer` line, with both inputs at the mean level of the two ring outputs in that run. The crossings are the corners of `bench/crossings.toml`.

## 3. Results

The table gives the figures at each corner, with the command that made them. Duty is that of `clk_out` and of the divider's input, and the power is that of each buffer at 1 GHz.

| Corner | Run | Ring MHz | Ring tail (uA, V) | Common mode (V) | Duty out / div (%) | Buffer tail (uA) | Margin (mV) | Power out / div at 1 GHz (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/ovesta.toml output_buffer --corner tt` | 757 | 455, 0.709 | 0.349 | 49.57 / 49.8 | 144.2 | 189 |  |
|  |  | 1014 | 581, 0.75 | 0.37 | 50.73 / 51.03 | 143.5 | 169 | 0.65 / 0.38 |
|  |  | 1363 | 702, 0.784 | 0.387 | 50.66 / 51.05 | 142.9 | 155 |  |
| ss | `signoff sim signoff/ovesta.toml output_buffer --corner ss` | 755 | 492, 0.765 | 0.378 | 47.28 / 47.55 | 111.6 | 85 |  |
|  |  | 1006 | 625, 0.813 | 0.402 | 46.3 / 46.66 | 110.9 | 63 | 0.55 / 0.30 |
|  |  | 1353 | 751, 0.853 | 0.42 | 41.36 / 41.58 | 110.3 | 47 |  |
| ff | `signoff sim signoff/ovesta.toml output_buffer --corner ff` | 752 | 419, 0.651 | 0.316 | 49.71 / 49.82 | 208.6 | 294 |  |
|  |  | 1012 | 544, 0.688 | 0.339 | 51.02 / 51.17 | 207.6 | 274 | 0.80 / 0.51 |
|  |  | 1368 | 670, 0.721 | 0.358 | 52.78 / 52.97 | 206.8 | 257 |  |
| ss_cold_wcs | `signoff sim bench/crossings.toml output_buffer --corner ss_cold_wcs` | 770 | 525, 0.811 | 0.398 | 51.2 / 51.4 | 99.8 | 37 |  |
|  |  | 1030 | 659, 0.848 | 0.416 | 49.81 / 50.07 | 98.4 | 20 | 0.55 / 0.30 |
|  |  | 1382 | 776, 0.876 | 0.428 | 45.97 / 45.85 | 97.4 | 10 |  |
| ss_cold_bcs | `signoff sim bench/crossings.toml output_buffer --corner ss_cold_bcs` | 762 | 483, 0.798 | 0.388 | 46.32 / 46.56 | 150.2 | 9 |  |
|  |  | 1023 | 620, 0.838 | 0.409 | 45.23 / 45.55 | 146.6 | -9 | 0.61 / 0.35 |
|  |  | 1381 | 758, 0.873 | 0.427 | 42.09 / 42.47 | 142.3 | -23 |  |
| ff_hot_wcs | `signoff sim bench/crossings.toml output_buffer --corner ff_hot_wcs` | 750 | 396, 0.588 | 0.296 | 50.09 / 50.09 | 129.2 | 283 |  |
|  |  | 999 | 511, 0.632 | 0.32 | 51.71 / 51.71 | 128.9 | 264 | 0.59 / 0.36 |
|  |  | 1346 | 625, 0.67 | 0.339 | 53.12 / 53.11 | 128.6 | 248 |  |
| ff_hot_bcs | `signoff sim bench/crossings.toml output_buffer --corner ff_hot_bcs` | 751 | 366, 0.575 | 0.288 | 44.73 / 44.79 | 185.8 | 232 |  |
|  |  | 999 | 482, 0.621 | 0.315 | 45.02 / 45.11 | 185.3 | 215 | 0.66 / 0.42 |
|  |  | 1347 | 608, 0.665 | 0.339 | 45.3 / 45.44 | 184.8 | 198 |  |

## 4. Open points

The tail margin is met at tt, ss and ff and at three crossings, but not at ss, -40 C, 1.14 V with best-case passives, where it is -9 mV at 1023 MHz and -23 mV at 1381 MHz. There the `nbuffer` line gives the tail 142 to 150 uA instead of about 100 uA with worst-case passives, and the larger overdrive costs the margin. The case stays listed until the tail is made from a current that does not follow the bias resistor.

The duty cycle is held within 49 to 51% only at tt, where it is 49.6 to 51.1%. It falls to 41% at ss, 125 C and 1350 MHz, to 42% at ss, -40 C and to 45% at ff, 125 C, both with best-case passives, and rises to 53% at ff, -40 C and at ff, 125 C with worst-case passives, because the pair's tail current follows the unranged `nbuffer` line (110 uA at ss, 208 uA at ff) and the first inverter's threshold was centred at tt. The wider input pair adds load to each ring output, which was not measured here. No mismatch samples were run.

## 5. On the extracted ring

With the drawn ring extracted, the bench's cases moved to 750, 1000 and 1100 MHz in bands 20, 8 and 2, because the extracted ring no longer reaches 1350 MHz at ss (`doc/failures/output_buffer-bench-extracted-ring.md`). The tables above were run before that change. The table below gives the least tail margin over the three cases at each corner and crossing on the extracted ring, from the same commands.

| Corner | Least margin (mV) | Duty out, least to most (%) |
|---|---|---|
| tt | 166 | 49.5 to 51.0 |
| ss | 59 | 45.5 to 47.2 |
| ff | 271 | 49.7 to 51.6 |
| ss_cold_wcs | 18 | |
| ss_cold_bcs | -14 | |
| ff_hot_wcs | 262 | |
| ff_hot_bcs | 210 | |

The duty at the crossings was not kept from these runs. The margin is still missed at ss_cold_bcs, as section 4 describes.

## 6. Tail of 28 units

The tail was then rebuilt as 28 units of 16u/0.3u from a diode of four, with the same 140 uA, the same pair and the same load on the ring (`doc/failures/output_buffer-tail-margin-cold.md`). The table gives its figures from the same commands on the extracted ring. The crossings ff_hot_wcs and ff_hot_bcs were not rerun.

| Corner | Least margin (mV) | Duty out and div, least to most (%) | Buffer tail (uA) |
|---|---|---|---|
| tt | 182 | 49.3 to 50.0 | 145.5 |
| ss | 74 | 43.4 to 46.5 | 112.7 |
| ff | 287 | 49.8 to 51.4 | 211.4 |
| ss_cold_wcs | 34 | 47.2 to 49.4 | 97.3 |
| ss_cold_bcs | 5 | 43.8 to 46.4 | 143.7 |

The margin is now met at ss_cold_bcs. The duty at ss fell by about 1.5%, because the doubled tail drain loads `src`, and stays outside 49 to 51% (`doc/failures/output_buffer-duty-corners.md`).

## 7. Duty rows at every corner and temperature end

The cell of section 6 is unchanged. The bench now keeps gmin stepping, without which its operating point at tt, -40 C, 1.14 V fell to a transient start that had not finished after 13 minutes, and the duty is held by four rows, least and most at each corner and at both temperature ends at 1.14 V. The runs were made at head 0a56903 with `signoff sim signoff/ovesta.toml output_buffer --corner C --samples 0 -j 1` for tt, ss and ff, and `signoff sim bench/crossings.toml output_buffer --corner X --at temp=T --samples 0 -j 1` for the crossings, on the extracted ring. At 1.14 V, ss at 125 C is the ss corner itself, ss at -40 C is ss_cold_wcs, ff at 125 C is ff_hot_bcs, and ff at -40 C and 1.26 V is the ff corner.

The following table gives the duty of `clk_out` and of the divider's input, least to most over the three cases, with the tail margin and current.

| Point | Duty (%) | Least margin (mV) | Buffer tail (uA) | Power out / div at 1 GHz (mW) |
|---|---|---|---|---|
| tt | 49.30 to 50.00 | 183 | 145.6 | 0.65 / 0.38 |
| tt, -40 C, 1.14 V | 50.13 to 50.50 | 112 | 133.9 | 0.58 / 0.34 |
| tt, 125 C, 1.14 V | 45.16 to 45.83 | 159 | 146.2 | 0.59 / 0.35 |
| ss (125 C, 1.14 V) | 43.35 to 46.49 | 74 | 112.7 | 0.55 / 0.30 |
| ss_cold_wcs | 47.20 to 49.31 | 34 | 97.4 | 0.54 / 0.29 |
| ss_cold_bcs | 43.81 to 46.42 | 6 | 143.8 | 0.60 / 0.35 |
| ff (-40 C, 1.26 V) | 49.73 to 51.32 | 287 | 211.5 | 0.80 / 0.51 |
| ff, -40 C, 1.14 V | 49.00 to 50.29 | 181 | 185.4 | 0.65 / 0.40 |
| ff_hot_bcs | 43.91 to 44.19 | 224 | 191.1 | 0.66 / 0.43 |
| ff_hot_wcs | 49.20 to 50.70 | 272 | 133.3 | 0.59 / 0.36 |

The duty stays within 49 to 51% at tt, at tt and ff at -40 C and 1.14 V and at ff_hot_wcs. It falls to 43 to 46% at 125 C with typical or best-case passives and at ss_cold_bcs, and it reaches 51.32% at ff at 1.26 V. With best-case passives the tail current is 48% (ss_cold_bcs) and 43% (ff_hot_bcs) above that of the same process and temperature with worst-case passives, and the least duty is 3.4 and 5.3% lower, so the duty falls as the pair current rises, as section 2 of `doc/failures/output_buffer-duty-corners.md` found at ss. Sections 5 to 7 of that note split the error by stage and record the attempts. The ring bench at tt on this cell met every row (`signoff sim signoff/ovesta.toml ring --corner tt --samples 0 -j 1`).
