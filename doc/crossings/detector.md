# Detector over corners, crossings and mismatch

## 1. Design

The detector is the sampler and the tri-state PFD, both on `ref` and `div`, each of which comes from a kit buffer (`sg13g2_buf_8`). The larger buffer's first stage holds the skew between the two paths under mismatch, which `sg13g2_buf_2` did not (`doc/failures/detector-buffer-skew.md`). The sampler is a sense-amplifier flip-flop clocked by `ref`, whose two input devices take `div` and `ref` themselves. Its threshold is therefore set by the symmetry of the latch and of the two buffers, and not by a delay that has to track the latch's aperture. Two dummy devices on `div` match the gate load that the latch's clock devices put on `ref`. The sampler has 22 devices (budget 24) and the PFD 34 (budget 40).

The loop settles where the sampler flips, so the sampler's offset is the static phase error. It is given as the lag of `div` behind `ref` at the detector inputs at which `early` flips, so a positive offset means that the loop settles with `div` lagging `ref`. Note that the sampler's own bench prints the lead of `div`, the opposite sign. The PFD's zero is the lag at which the charge pump's net charge into `tail` over one reference period is zero, and the gap is the offset minus that zero. Sections 4 to 6 took the zero as the lag at which `up` and `dn` were equally wide at mid-supply, which section 7 shows to be a different point.

## 2. Testbench

The bench `detector` (`bench/detector.spice`) feeds both buffers from sources of 1 kOhm with 50 ps edges, on the core's supply. The wire loads are those of `spice/pll_core.spice`. The PFD drives the charge pump cell, biased from the `bias` block at range 2, with `tail` held by a source. A 0 V source in series with the pump's `tail` pin reads its current. The output `early` drives 10 fF of wire and the input of a kit inverter.

Within one run, and so with one draw of mismatch, the lag of `div` is bisected to a bracket of 0.25 ps. A lead of `div` is made by delaying `ref`, so that no edge comes before the start. Each trial stops once one side of the latch (`set_n` or `reset_n`) has fallen to 0.15 V with both clocks past 0.9 V, and the lower side is the decision, or 2.2 ns after the later edge. The latch is started high. The window starts at 8 ps either side, and an end of the final bracket that no trial has decided is run on its own. If it decides the wrong way the window opens by four, up to 512 ps, and the run fails beyond that.

The PFD's zero is the lag at which the pump's net charge into `tail` over the run, less the idle current of the operating point, is zero. Each run integrates to 1.2 ns after the later edge. The zero moves with the tail voltage, so it is found at both ends of the pump's tail range, 0.5 and 0.85 V, and every lock tail lies between them. At the first end two runs 10 ps either side of the threshold give the charge's slope against lag, which must be positive, and Newton steps follow until the remaining charge is worth less than 0.5 ps, which the last run's charge corrects. The second end starts from the first end's zero and slope, and takes its own slope once its runs lie more than 2 ps apart. The race is the lag at which `up` and `dn` cross mid-supply together, at the last run of each end. A run that loses a measure, whose window never brackets a threshold, whose pump does not follow the PFD, or whose zero search at either end has not settled after five runs exits with an error. The searches are tested by `tests/test_detector_deck.py` on stand-ins with a known threshold and zero.

The bench prints the figures below. The rows with a lone maximum read the magnitude of the offset, and the gap is printed once at each tail end under `gap_ps`, so the rows on the gap hold both ends.

| Figure | Meaning |
|---|---|
| `offset_ps` | magnitude of the offset |
| `offset_signed_ps` | offset at the detector inputs, positive with `div` lagging |
| `source_offset_ps` | the same at the buffer inputs, so it contains the buffers' skew |
| `buffer_skew_ps` | `offset_signed_ps` minus `source_offset_ps` |
| `pfd_zero_low_tail_ps`, `pfd_zero_high_tail_ps` | lag at the detector inputs at which the pump's net charge is zero, tail at 0.5 and 0.85 V |
| `gap_low_tail_ps`, `gap_high_tail_ps` | `offset_signed_ps` minus the zero at each end |
| `pfd_zero_ps`, `gap_ps` | the same, printed at each end in turn (the model bench keeps the last, at 0.85 V) |
| `pump_gain_low_tail_ua`, `pump_gain_high_tail_ua` | slope of the charge against lag at each end |
| `pfd_race_low_tail_ps`, `pfd_race_high_tail_ps` | lag at which `up` and `dn` cross mid-supply together |
| `pfd_width_difference_low_tail_ps`, `pfd_width_difference_high_tail_ps` | width of `up` minus that of `dn` at mid-supply, at the last run |
| `pfd_residual_low_tail_ps`, `pfd_residual_high_tail_ps` | charge left at the last run, over the slope |

## 3. Present figures

Every figure in this section comes from the schematic netlists with estimated wire loads, on `sg13g2_buf_8` with the sampler's input pair at 2 um. The table gives the corners and their temperature ends from `signoff sim signoff/ovesta.toml detector --corner C --samples 0 -j 1` for C = tt, ss and ff, and the crossings from `signoff sim bench/crossings.toml detector --corner C -j 2`, which also took each crossing's process and passives to the other end of the temperature range at 1.14 V (the last two rows; the others repeat rows above).

| Run | Offset (ps) | Buffer skew (ps) | Zero at 0.5 V (ps) | Zero at 0.85 V (ps) | Gap at 0.5 V (ps) | Gap at 0.85 V (ps) | Race at 0.5 V (ps) | Race at 0.85 V (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | +0.18 | -0.11 | +11.74 | +16.46 | -11.56 | -16.28 | +16.50 | +19.97 |
| ss | +0.47 | -0.11 | +14.05 | +42.42 | -13.58 | -41.95 | +22.28 | +27.42 |
| ff | -0.08 | -0.10 | +8.56 | +6.46 | -8.64 | -6.54 | +12.43 | +14.76 |
| tt, -40 C, 1.14 V | +0.35 | -0.17 | +16.55 | +18.84 | -16.20 | -18.49 | +16.47 | +20.37 |
| tt, 125 C, 1.14 V | +0.22 | -0.07 | +9.46 | +39.10 | -9.24 | -38.88 | +19.47 | +23.78 |
| ss, -40 C, 1.14 V | +0.59 | -0.22 | +26.09 | +19.51 | -25.50 | -18.92 | +19.01 | +22.87 |
| ff, -40 C, 1.14 V | +0.12 | -0.12 | +11.01 | +17.25 | -10.89 | -17.13 | +14.29 | +17.78 |
| ff, 125 C, 1.14 V | +0.21 | -0.05 | +7.74 | +34.18 | -7.53 | -33.97 | +16.88 | +20.33 |
| ss_cold_wcs | +0.59 | -0.22 | +26.09 | +19.51 | -25.50 | -18.92 | +19.01 | +22.87 |
| ss_cold_bcs | +0.37 | -0.04 | +17.72 | +17.56 | -17.35 | -17.19 | +18.50 | +22.67 |
| ff_hot_wcs | +0.24 | -0.16 | +7.74 | +37.72 | -7.49 | -37.48 | +17.19 | +20.38 |
| ff_hot_bcs | +0.21 | -0.05 | +7.74 | +34.18 | -7.53 | -33.97 | +16.88 | +20.33 |
| ss_cold_bcs, 125 C, 1.14 V | +0.25 | +0.06 | +14.43 | +36.83 | -14.18 | -36.58 | +21.90 | +27.41 |
| ff_hot_wcs, -40 C, 1.14 V | +0.11 | -0.27 | +10.87 | +24.53 | -10.76 | -24.42 | +14.66 | +17.86 |

The sampler sits within 0.6 ps of the inputs' zero everywhere, and the buffers skew by at most 0.27 ps. The pump's zero lies 6.5 to 42.4 ps on the lagging side, so the gap is -6.5 to -42.0 ps and the rows on the gap fail at every corner and crossing. The zero is largest at 0.85 V and 125 C, 1.14 V, and the note "Sampler-to-PFD gap moves with the pump's real bias" (sections 9 to 12) gives its cause as far as it is known, the attempts on it, and why the decision is not taken from the PFD's flip-flops.

The table gives the ten fixed-seed mismatch samples at tt, from `signoff sim signoff/ovesta.toml detector --corner tt --samples 10 -j 2`.

| Sample | Offset (ps) | Buffer skew (ps) | Zero at 0.5 V (ps) | Zero at 0.85 V (ps) | Gap at 0.5 V (ps) | Gap at 0.85 V (ps) | Race at 0.5 V (ps) | Race at 0.85 V (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | -5.93 | +1.23 | +10.72 | +14.99 | -16.64 | -20.91 | +18.16 | +21.33 |
| 2 | +0.04 | -0.18 | +13.19 | +17.43 | -13.15 | -17.38 | +16.99 | +20.51 |
| 3 | +3.54 | -1.10 | +11.59 | +14.53 | -8.05 | -11.00 | +15.96 | +19.35 |
| 4 | +2.29 | -0.24 | +17.72 | +18.95 | -15.43 | -16.66 | +15.35 | +18.76 |
| 5 | +0.68 | +1.39 | +11.42 | +14.07 | -10.74 | -13.39 | +12.59 | +16.19 |
| 6 | -0.33 | -1.12 | +15.40 | +20.11 | -15.73 | -20.45 | +16.44 | +20.25 |
| 7 | +0.36 | -0.24 | +19.17 | +24.57 | -18.80 | -24.21 | +17.42 | +20.74 |
| 8 | +0.47 | +0.91 | +11.30 | +20.86 | -10.84 | -20.39 | +17.23 | +20.58 |
| 9 | +1.00 | +0.67 | +5.71 | +11.56 | -4.71 | -10.56 | +18.69 | +22.32 |
| 10 | +0.38 | +1.14 | +9.58 | +15.05 | -9.20 | -14.68 | +13.87 | +17.28 |

Over the samples the offset has a mean of +0.25 ps and a standard deviation of 2.46 ps, and sample 1 lies outside the 5 ps target at -5.93 ps. The skew stays within 1.39 ps, against its 3 ps budget. The zero spreads with a standard deviation of 3.97 ps at 0.5 V and 3.91 ps at 0.85 V, mostly from the pump's replica sink, and every sample but sample 9 at 0.5 V is more than 5 ps from the sampler. The same samples drawn at each crossing gave offsets of -9.05 to +5.53 ps (ss_cold_wcs), -8.57 to +5.29 ps (ss_cold_bcs), -6.39 to +3.07 ps (ff_hot_wcs) and -6.03 to +3.06 ps (ff_hot_bcs), skews within 1.89 ps, and gaps of -48.37 to -1.10 ps.

With `sg13g2_buf_8` the sampler's own bench gives a threshold with `div` lagging by 0.03 ps, hysteresis of 0.45 ps, within one 0.5 ps step, 254 ps from the `ref` edge to `early` at 20 ps of lead and 470 ps at the threshold, and 2.8 uA from the supply (`signoff sim signoff/ovesta.toml sampler --corner tt --samples 0 -j 1`). The PFD's own bench gives a reset pulse of 126.7 ps at tt against 127.7 ps with `sg13g2_buf_2` (`signoff sim signoff/ovesta.toml pfd --corner tt --samples 0 -j 1`).

The bench took 13.1, 17.1 and 13.8 s at tt, ss and ff for its three runs each, and 63.0 s at tt with the ten samples on one core (`signoff sim signoff/ovesta.toml detector --corner tt --samples 10 -j 1`), about 5 s a run against 9 to 20 s a run before, with other runs sharing the machine. The earlier bench integrated 3.8 ns past the edge, started 1.2 ns in and read every trial to 2.1 ns past the later edge, and each of its trials reloaded the circuit.

## 4. Corners and crossings, earlier bench

Sections 4 to 7 give earlier states of the bench with `sg13g2_buf_2` and `tail` held near 0.7 V by a resistor divider and a capacitor. Every figure in this document comes from the schematic netlists with estimated wire loads, and none from an extracted layout. The corners come from `signoff sim -j 1 --samples 0 signoff/ovesta.toml detector --corner tt,ss,ff`, which also ran the rows' temperature ends at 1.14 V (named by process and temperature). The crossings come from `signoff sim -j 1 --samples 0 bench/crossings.toml detector` at the four crossings.

| Run | Offset (ps) | At the buffer inputs (ps) | Buffer skew (ps) | PFD zero (ps) | Gap (ps) |
|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | +1.37 | +0.12 | 1.26 | +1.69 | -0.31 |
| ss, 125 C, 1.14 V | +2.21 | +0.61 | 1.60 | +1.31 | +0.89 |
| ff, -40 C, 1.26 V | +1.14 | +0.21 | 0.93 | +1.44 | -0.30 |
| tt, -40 C, 1.14 V | +2.14 | +0.80 | 1.33 | +1.46 | +0.67 |
| tt, 125 C, 1.14 V | +2.08 | +0.76 | 1.32 | +1.40 | +0.69 |
| ss, -40 C, 1.14 V | +2.77 | +1.23 | 1.55 | +1.47 | +1.31 |
| ff, -40 C, 1.14 V | +1.55 | +0.43 | 1.12 | +1.39 | +0.16 |
| ff, 125 C, 1.14 V | +1.13 | +0.09 | 1.05 | +1.26 | -0.12 |
| ss_cold_wcs | +2.77 | +1.23 | 1.55 | +1.47 | +1.31 |
| ss_cold_bcs | +2.80 | +1.16 | 1.64 | +0.93 | +1.87 |
| ff_hot_wcs | +1.55 | +0.58 | 0.97 | +1.74 | -0.18 |
| ff_hot_bcs | +1.13 | +0.09 | 1.05 | +1.26 | -0.12 |

The first sampler, which compared `div` through two inverters with `div` through one, gave the figures below in the same crossings run and in the run at tt. Its offset followed the temperature at the low supply, while the PFD's zero did not move.

| Run | Offset (ps) | PFD zero (ps) | Gap (ps) |
|---|---|---|---|
| tt | +5.41 | +2.15 | +3.27 |
| ss_cold_wcs | +24.80 | +2.65 | +22.15 |
| ss_cold_bcs | +24.33 | +2.09 | +22.24 |
| ff_hot_wcs | -11.05 | +1.89 | -12.95 |
| ff_hot_bcs | -11.02 | +1.41 | -12.44 |

The sampler's own bench, which walks the lead of `div` by 0.5 ps a cycle in both directions with the PFD replaced by its input capacitance, gives the new sampler a threshold with `div` lagging by 0.5 ps, hysteresis within one 0.5 ps step, 268 ps from the `ref` edge to `early` at 20 ps of lead and 477 ps at the threshold, and 2.6 uA from the supply (`signoff sim -j 1 --samples 0 signoff/ovesta.toml sampler --corner tt`).

## 5. Mismatch, earlier bench

The table gives the ten fixed-seed mismatch samples at tt, from `signoff sim -j 1 --samples 10 signoff/ovesta.toml detector --corner tt`. The draws include the two kit buffers, so the offset at the buffer inputs carries their skew.

| Sample | Offset (ps) | At the buffer inputs (ps) | Buffer skew (ps) | PFD zero (ps) | Gap (ps) |
|---|---|---|---|---|---|
| 1 | -3.78 | -7.43 | 3.66 | +0.69 | -4.46 |
| 2 | +2.23 | +1.80 | 0.43 | +0.05 | +2.18 |
| 3 | +6.58 | +6.99 | -0.41 | -1.68 | +8.27 |
| 4 | +3.74 | +2.40 | 1.34 | +4.44 | -0.70 |
| 5 | -0.52 | -5.69 | 5.18 | -1.83 | +1.31 |
| 6 | +0.97 | +1.34 | -0.37 | +1.73 | -0.75 |
| 7 | +1.97 | +1.52 | 0.45 | +6.82 | -4.85 |
| 8 | +2.24 | -0.77 | 3.01 | +3.42 | -1.19 |
| 9 | -1.17 | -4.10 | 2.92 | -0.44 | -0.73 |
| 10 | +1.27 | -2.50 | 3.77 | -1.15 | +2.42 |

Over the ten samples the offset at the detector inputs has a mean of +1.35 ps and a standard deviation of 2.8 ps, and its largest magnitude is 6.58 ps. At the buffer inputs the largest magnitude is 7.43 ps. The buffers' skew has a mean of 2.0 ps and a standard deviation of 2.0 ps, against 1.26 ps without mismatch. The specification's 25 ps holds in every sample. The design target of 5 ps for the sampler with mismatch is missed in sample 3, and the budget of 3 ps for the buffers' skew is missed in four samples. The gap exceeds 5 ps in sample 3, where the sampler and the PFD move apart.

Three changes were tried at tt and not kept. Doubling the input pair, the tail and M1 to 4 um moved the offset to +2.31 ps and sample 3 to +6.36 ps, and raised the buffers' skew to 2.43 ps, in a run stopped after four samples. Doubling the widths of the latch's cross-coupled and precharge devices moved the offset to +2.83 ps and sample 3 to +7.34 ps, in a run stopped after three samples. Halving the PMOS dummy (M2) turned the buffers' skew to -1.10 ps but moved the offset at the buffer inputs from +0.12 to +3.81 ps, because the edge at the `div` pin also sets the latch's threshold.

## 6. With the pump on the bias block

With the pump biased from the `bias` block, the sampler's offset is unchanged but the width-based zero moves from about +1.5 ps to +6 to +9 ps, so the gap leaves its 5 ps budget. The table gives the figures of `signoff run signoff/ovesta.toml` in CI (the `detector` bench, schematic), with the temperature ends at 1.14 V named by process and temperature.

| Run | Offset (ps) | PFD zero (ps) | Gap (ps) |
|---|---|---|---|
| tt | +1.25 | +7.67 | -6.42 |
| ss | +2.21 | +9.31 | -7.10 |
| ff | -0.08 | +6.16 | -6.24 |
| tt, -40 C, 1.14 V | +2.13 | +6.48 | -4.34 |
| tt, 125 C, 1.14 V | +2.08 | +9.13 | -7.04 |
| ss, -40 C, 1.14 V | +2.77 | +6.36 | -3.59 |
| ff, -40 C, 1.14 V | +1.09 | +6.34 | -5.25 |
| ff, 125 C, 1.14 V | +0.54 | +8.51 | -7.97 |

Over the 10 mismatch samples at tt the offset spreads from -3.78 to +6.58 ps and the gap from -10.87 to +2.61 ps. The rows on the offset hold, and those on the gap are listed in `signoff/pending`. The closed loop's spur, which the gap feeds, stays at -69.6, -59.3 and -45.8 dBc at tt, ss and ff in the same run.

## 7. Zero from the pump's charge

The pump's UP half switches mainly on `upb`, which drives its 32 um PMOS, so `up` carries twice the switch gate of `dn` and its edges come 10 to 20 ps later from the same drivers. Equal widths of `up` and `dn` are therefore not equal charge, and the bench now finds the zero from the charge (`doc/failures/detector-gap-real-bias.md`). That charge also holds the pump's own UP/DN mismatch over the reset pulse, which the spur budget counts as a separate term, so the gap now carries both terms against the 5 ps of one. The table gives the corners and their temperature ends from `signoff sim -j 1 --samples 0 --corner tt,ss,ff signoff/ovesta.toml detector`, and the crossings from `signoff sim -j 1 --samples 0 --corner ss_cold_wcs,ss_cold_bcs,ff_hot_wcs,ff_hot_bcs bench/crossings.toml detector` (schematic). The width difference is that of `up` minus `dn` at the zero.

| Run | Offset (ps) | PFD zero (ps) | Gap (ps) | Width difference (ps) | Pump gain (uA) |
|---|---|---|---|---|---|
| tt | +1.37 | -1.22 | +2.59 | -11.3 | 296 |
| ss | +2.21 | -3.01 | +5.22 | -15.7 | 223 |
| ff | -0.08 | -0.80 | +0.72 | -9.1 | 424 |
| tt, -40 C, 1.14 V | +2.13 | -1.63 | +3.76 | -10.3 | 292 |
| tt, 125 C, 1.14 V | +2.08 | -1.67 | +3.75 | -14.1 | 276 |
| ss, -40 C, 1.14 V | +2.77 | +0.12 | +2.66 | -7.8 | 231 |
| ff, -40 C, 1.14 V | +1.55 | -1.99 | +3.54 | -10.9 | 383 |
| ff, 125 C, 1.14 V | +0.54 | -0.14 | +0.68 | -11.8 | 348 |
| ss_cold_wcs | +2.77 | +0.12 | +2.66 | -7.8 | 231 |
| ss_cold_bcs | +2.80 | -1.71 | +4.51 | -9.7 | 326 |
| ff_hot_wcs | -0.12 | +2.41 | -2.53 | -8.5 | 265 |
| ff_hot_bcs | +0.54 | -0.14 | +0.68 | -11.8 | 348 |

The crossings run also took each crossing's process and passives to the other end of the temperature range at 1.14 V. There the gap is +1.67 ps (ff, -40 C, worst passives) and +6.88 ps (ss, 125 C, best passives, zero at -4.65 ps). Only ss at 125 C, with either passives, lies outside 5 ps. It is where the reset pulse is longest (173 ps on the PFD's own bench), so the pump's UP/DN mismatch weighs most there.

The table gives the ten fixed-seed mismatch samples at tt, from `signoff sim -j 1 --samples 10 --corner tt signoff/ovesta.toml detector`.

| Sample | Offset (ps) | At the buffer inputs (ps) | Buffer skew (ps) | PFD zero (ps) | Gap (ps) |
|---|---|---|---|---|---|
| 1 | -3.77 | -7.43 | 3.66 | -3.40 | -0.37 |
| 2 | +2.23 | +1.80 | 0.43 | -8.66 | +10.89 |
| 3 | +6.58 | +6.99 | -0.41 | -1.04 | +7.61 |
| 4 | +3.74 | +2.40 | 1.34 | -2.02 | +5.76 |
| 5 | -0.52 | -5.69 | 5.18 | -6.56 | +6.04 |
| 6 | +1.80 | +2.17 | -0.37 | -0.57 | +2.37 |
| 7 | +1.97 | +1.52 | 0.45 | +4.30 | -2.33 |
| 8 | +2.24 | -0.77 | 3.01 | +0.98 | +1.25 |
| 9 | -1.17 | -4.09 | 2.92 | -2.55 | +1.38 |
| 10 | +0.86 | -2.91 | 3.78 | -8.07 | +8.93 |

The zero spreads from -8.66 to +4.30 ps, wider than the offset, because each sample also draws the pump's mirrors. The gap spreads from -2.33 to +10.89 ps, and 5 of the 10 samples lie outside 5 ps. Samples 6 and 10 differ from section 4 by 0.8 and 0.4 ps in offset.

## 8. Rows

The rows below read the bench in CI. The temperature-end rows run at -40 C and 125 C with 1.14 V at every corner, where the first sampler failed, and the rows on the gap hold the gap at both tail ends.

| Row | Figure | Limit |
|---|---|---|
| `static_phase_error` | `detector.offset_ps` | at most 25 ps |
| `static_phase_error_mismatch` | `detector.offset_ps`, 10 samples | at most 25 ps |
| `detector_gap` | `detector.gap_ps` | within 5 ps |
| `detector_offset_temperature_ends` | `detector.offset_ps` | at most 5 ps |
| `detector_gap_temperature_ends` | `detector.gap_ps` | within 5 ps |
| `detector_gap_mismatch` | `detector.gap_ps`, 10 samples | within 5 ps |

The fault `sampler_device` draws the `ref` input device of the latch (M7) 0.2 um wide in place of 2 um. It moves the offset to +40.57 ps at tt, +63.17 ps at ss and +28.09 ps at ff, so `static_phase_error` fails at every corner (`signoff sim signoff/ovesta.toml detector --corner tt,ss,ff --samples 0 -j 1` on a patched copy, schematic). The fault drew the `div` device (M6) 0.5 um wide before. With `sg13g2_buf_8` on both inputs that sampler decides late at every lead up to 512 ps, so the bench finds no threshold and gives no figure, which is no catch.
