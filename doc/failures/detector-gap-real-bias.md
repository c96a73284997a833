# Sampler-to-PFD gap moves with the pump's real bias

## 1. Observation

The detector bench first biased the charge pump that loads the PFD from one
unit device of each kind on an `rhigh` resistor, and the PFD's zero sat at
+0.9 to +1.7 ps at every corner and crossing, within 2 ps of the sampler.
With the pump biased from the `bias` block, as the core biases it, the zero
moved to +6.2 to +9.3 ps while the sampler's offset stayed at -0.1 to +2.8 ps,
so the gap was -6.2 to -8.0 ps against its 5 ps budget (`signoff run
signoff/ovesta.toml`, the `detector` bench at tt, ss, ff and the temperature
ends, schematic). At that time the zero was the lag at which `up` and `dn`
were equally wide at mid-supply.

## 2. Cause

The pump does not act on the widths of `up` and `dn`. Its UP half switches
mainly on `upb`, which drives the 32 um PMOS beside the 20 um NMOS on `up`,
while its DN half switches on `dn` (16 um NMOS) and `dnb` (8 um PMOS). The
PFD drives all four outputs from the same 6u/3u inverters, so `up` carries
twice the switch gate of `dn`. In probe runs of the detector deck at tt, with
a 0 V source in series with the pump's `tail` pin, `up` rose 20 ps and fell
10 ps later than `dn` after their own clock edges, so it was 11 ps narrower
at equal lag, while `upb` and `dnb` stayed within 1.2 ps of each other. The
pump's net charge vanished at a lag of -1.2 ps at the detector inputs, 8.8 ps
from the width-based zero of +7.6 ps. The switches' gate capacitance depends
on the voltages of the pump's source nodes, which would explain why the
width-based zero moved when the pump's bias changed, but no run isolated
that.

## 3. Fix in the bench

The bench now takes the PFD's zero as the lag at which the pump's net charge
into `tail` over one reference period is zero, read through a 0 V source in
series with the pump's `tail` pin. That charge is what the loop integrates,
and the gap term of the spur budget is a static charge per cycle. Note that
the charge also holds the pump's own UP/DN mismatch over the reset pulse,
which the spur budget counts as a separate term, so the 5 ps rows now hold
both terms. The width difference at that lag is still printed
(`pfd_width_difference_ps`). The
table gives the figures of `signoff sim -j 1 --samples 0 --corner tt,ss,ff
signoff/ovesta.toml detector` with the bench so changed (schematic), with the
temperature ends at 1.14 V named by process and temperature.

| Run | Offset (ps) | PFD zero (ps) | Gap (ps) | Width difference at the zero (ps) | Pump gain (uA) |
|---|---|---|---|---|---|
| tt | +1.37 | -1.22 | +2.59 | -11.3 | 296 |
| ss | +2.21 | -3.01 | +5.22 | -15.7 | 223 |
| ff | -0.08 | -0.80 | +0.72 | -9.1 | 424 |
| tt, -40 C, 1.14 V | +2.13 | -1.63 | +3.76 | -10.3 | 292 |
| tt, 125 C, 1.14 V | +2.08 | -1.67 | +3.75 | -14.1 | 276 |
| ss, -40 C, 1.14 V | +2.77 | +0.12 | +2.66 | -7.8 | 231 |
| ff, -40 C, 1.14 V | +1.55 | -1.99 | +3.54 | -10.9 | 383 |
| ff, 125 C, 1.14 V | +0.54 | -0.14 | +0.68 | -11.8 | 348 |

Every gap is now positive, and only ss (125 C, 1.14 V) is outside 5 ps, by
0.22 ps. The rows `detector_gap` and `detector_gap_temperature_ends` stay
listed for that one run.

## 4. Attempt on the sampler

The gap at ss most likely comes from the pump's own UP/DN mismatch, which
the charge holds as well as the timing. That term weighs most at ss, 125 C, where the reset
pulse is longest (173 ps on the PFD's own bench), and the zero there sits at
-3.0 ps with worst-case passives and at -4.65 ps with best-case ones. The
pump is not part of the detector, so the gap was closed on the sampler side,
where a narrower `div` input device (M6) lowers the threshold. Probe runs of
the sampler's half of the deck moved the offset by +0.95 ps at ss for M6 at
2.1 um, and by -2.4 ps at ss, -1.6 ps at tt and -1.2 ps at ff for M6 at
1.8 um. The table gives M6 at 1.8 um on the bench itself, from `signoff sim
-j 1 --samples 0 --corner ss,ff signoff/ovesta.toml detector` with the
changed sampler (schematic). tt was run only in the probe, where the offset
was -0.19 ps, so its gap would be near +1.0 ps.

| Run | Offset (ps) | PFD zero (ps) | Gap (ps) |
|---|---|---|---|
| ss | -0.20 | -2.54 | +2.34 |
| ff | -1.23 | -0.53 | -0.70 |
| ss, -40 C, 1.14 V | +0.65 | +0.69 | -0.04 |
| ff, -40 C, 1.14 V | +0.16 | -1.66 | +1.83 |
| ff, 125 C, 1.14 V | -1.06 | +0.13 | -1.18 |

Every gap of that run is within 2.4 ps, and the offset is within 1.3 ps.
The change was not adopted and was reverted, because the closed loop could
not be rerun at tt, ss and ff with it in the time at hand, and a sampler
change must hold the loop's lock rows before it lands. If it lands, the
fault `sampler_device` must draw M6 0.5 um wide in place of 1.8 um.

## 5. Mismatch

Over the ten fixed-seed samples at tt the zero spreads from -8.66 to
+4.30 ps (mean -2.76 ps, standard deviation 4.1 ps) and the gap from -2.33 to
+10.89 ps (mean +4.15 ps, standard deviation 4.3 ps), so 5 of the 10 samples
are outside 5 ps (`signoff sim -j 1 --samples 10 --corner tt
signoff/ovesta.toml detector`). The zero of the bench without mismatch
follows the pump's UP/DN mismatch over the reset pulse, so its spread most
likely comes from the pump's mirrors, although no run drew the pump alone.
4.1 ps over 140 ps would be an UP/DN spread of about 2.9%, which the
detector cannot change.
The sampler adds 2.8 ps. Holding 5 ps in ten draws needs a standard
deviation near 2.5 ps with the mean at zero, so both the pump's mirror
spread and the sampler's would have to fall by about half. Section 6 gives
the attempts on the detector's side.

## 6. Attempts on the gap under mismatch

Each attempt ran the detector bench at tt with the first five of the ten
samples and was reverted.

| Attempt | Change | Gap over samples 1 to 5 (ps) | Outside 5 ps |
|---|---|---|---|
| 0 | none | -0.37 to +10.89 | 4 of 5 |
| 1 | `sg13g2_buf_8` on both inputs of the bench | -0.02 to +10.60 | 4 of 5 |
| 2 | the sampler's cross-coupled NMOS (M8, M9) at 2u x 0.26u | +3.44 to +11.93 | 2 of 5 |
| 3 | `sg13g2_buf_4` on both inputs of the bench | +0.01 to +10.74 | 4 of 5 |

None of the attempts brought the gap within 5 ps in the five samples, and
sample 2 stays out in every one of them, with its zero at -8.7 to
-10.2 ps. The detector can narrow its own side, but not the zero's spread,
which section 5 places in the charge pump. The row
`detector_gap_mismatch` stays listed with -2.33 to +10.89 ps over the ten
samples.

## 7. The 12-unit pump

With the pump cut from 14 to 12 units a side (note "Model: bandwidth at ff
above its limit"), the detector bench in the CI run reads a gap of -0.51 to
+1.32 ps over tt, ss and ff (1.32 ps at ss, against 4.97 ps before) and
-2.06 to +1.39 ps at both temperature ends at 1.14 V. Over the ten samples
at tt the gap spreads from -4.77 to +8.07 ps with two samples outside 5 ps,
and the PFD's zero from -5.87 to +6.87 ps. Why the cut moved the gap at ss
has not been isolated, and no attempt has aimed at the pump's side.

## 8. Kit buffers and the sampler's div device

The kit buffers on `ref` and `div` are now `sg13g2_buf_8` in
`spice/pll_core.spice` and in the detector, PFD, sampler and divider
benches. Narrowing the sampler's `div` device (M6) to 1.8 um, which section 4
found to help with the smaller buffers, was run on the present bench with
the larger ones. The table gives the offset from the detector bench's own
sampler search, run outside `signoff` on scratch copies of the deck with the
corner's model sections as `signoff` writes them (schematic). The tt row at
1.8 um comes from `signoff sim signoff/ovesta.toml detector --corner tt
--samples 0 -j 1`, and the last row is sample 1 of the same command with
`--samples 10 -j 2`, at each width.

| Run | Offset, M6 at 2 um (ps) | Offset, M6 at 1.8 um (ps) |
|---|---|---|
| tt | +0.18 | -1.11 |
| ss, 27 C, 1.2 V | +0.40 | -1.69 |
| ff, 27 C, 1.2 V | +0.20 | -1.10 |
| tt, -40 C, 1.14 V | +0.35 | -1.50 |
| tt, 125 C, 1.14 V | +0.22 | -1.58 |
| ss, -40 C, 1.14 V | +0.59 | -1.88 |
| ss, 125 C, 1.14 V | +0.47 | -1.77 |
| ff, -40 C, 1.14 V | +0.12 | -1.16 |
| ff, 125 C, 1.14 V | +0.21 | -1.31 |
| tt, sample 1 | -5.93 | -8.83 |

With `sg13g2_buf_8` the sampler at 2 um sits within 0.6 ps of the inputs'
zero in every run of the table, and 1.8 um moves it 1.3 to 2.5 ps
to the leading side, away from the PFD's zero of section 9. M6 stays at
2 um.

## 9. The PFD's zero at the ends of the tail range

The bench held `tail` near 0.70 V by a resistor divider and a capacitor,
while the model bench's net-charge runs place the lock tail at 0.77 V (tt)
and 0.80 V (ss), where the zero lies 5 to 18 ps further on the lagging side.
The bench now holds `tail` by a source and finds the zero at both ends of
the pump's tail range, 0.5 and 0.85 V, so that every lock tail lies between
them, and it prints the gap at each end under `gap_ps`, where the rows read
both. Scratch runs of the deck at tt gave the zero against the tail voltage
below (schematic). The capacitor-held bench read +0.30 ps at the same
revision.

| Tail (V) | 0.50 | 0.60 | 0.70 | 0.85 |
|---|---|---|---|---|
| PFD zero (ps) | +11.85 | +8.33 | +1.99 | +16.23 |

The zero is least near 0.7 V and grows towards both ends. The table gives
the corners and their temperature ends from `signoff sim
signoff/ovesta.toml detector --corner C --samples 0 -j 1` for C = tt, ss
and ff, and the crossings from `signoff sim
bench/crossings.toml detector --corner C -j 2` (schematic), which also takes
each crossing's process and passives to the other end of the temperature
range at 1.14 V. The race is the lag at which `up` and `dn` cross
mid-supply together, read at the last run of each end.

| Run | Offset (ps) | Zero at 0.5 V (ps) | Zero at 0.85 V (ps) | Gap at 0.5 V (ps) | Gap at 0.85 V (ps) | Race at 0.5 V (ps) | Race at 0.85 V (ps) |
|---|---|---|---|---|---|---|---|
| tt | +0.18 | +11.74 | +16.46 | -11.56 | -16.28 | +16.50 | +19.97 |
| ss | +0.47 | +14.05 | +42.42 | -13.58 | -41.95 | +22.28 | +27.42 |
| ff | -0.08 | +8.56 | +6.46 | -8.64 | -6.54 | +12.43 | +14.76 |
| tt, -40 C, 1.14 V | +0.35 | +16.55 | +18.84 | -16.20 | -18.49 | +16.47 | +20.37 |
| tt, 125 C, 1.14 V | +0.22 | +9.46 | +39.10 | -9.24 | -38.88 | +19.47 | +23.78 |
| ss, -40 C, 1.14 V | +0.59 | +26.09 | +19.51 | -25.50 | -18.92 | +19.01 | +22.87 |
| ff, -40 C, 1.14 V | +0.12 | +11.01 | +17.25 | -10.89 | -17.13 | +14.29 | +17.78 |
| ff, 125 C, 1.14 V | +0.21 | +7.74 | +34.18 | -7.53 | -33.97 | +16.88 | +20.33 |
| ss_cold_wcs | +0.59 | +26.09 | +19.51 | -25.50 | -18.92 | +19.01 | +22.87 |
| ss_cold_bcs | +0.37 | +17.72 | +17.56 | -17.35 | -17.19 | +18.50 | +22.67 |
| ff_hot_wcs | +0.24 | +7.74 | +37.72 | -7.49 | -37.48 | +17.19 | +20.38 |
| ff_hot_bcs | +0.21 | +7.74 | +34.18 | -7.53 | -33.97 | +16.88 | +20.33 |
| ss_cold_bcs, 125 C, 1.14 V | +0.25 | +14.43 | +36.83 | -14.18 | -36.58 | +21.90 | +27.41 |
| ff_hot_wcs, -40 C, 1.14 V | +0.11 | +10.87 | +24.53 | -10.76 | -24.42 | +14.66 | +17.86 |

The sampler holds its threshold within 0.6 ps, while the pump's zero lies
6.5 to 42.4 ps on the lagging side, highest at 0.85 V and 125 C, 1.14 V,
where the pump's gain falls to 168 to 249 uA against 237 to 370 uA at
0.5 V. A threshold moved to the lagging side could hold both ends at ff and
at ss_cold_bcs, but not in the hot runs, where the zero moves by up to
31 ps between the ends, nor one threshold at every corner, since the zeros
span 36 ps. The rows `detector_gap` and `detector_gap_temperature_ends`
therefore fail at every corner, and the cause lies in the charge pump. At tt the `dump` node sits
8.4 mV above `tail` at 0.5 V and 16.0 mV below it at 0.85 V (operating
point, both halves idle), which alone does not explain a zero that grows at
both ends, so the cause within the pump is not isolated.

The model bench reads the detector deck and keeps the last gap printed, at
0.85 V, as its sampler offset. At tt that is -16.28 ps, while its own
net-charge runs at the lock tail (0.7704 V) put the zero at +6.62 ps, so
the offset at the lock tail would be about -6.4 ps. With -16.28 ps the
model still meets its rows at tt: jitter 4.597 ps, phase margin 72.9
degrees, bandwidth 8.925 MHz, lock 1.448 us and 2.568 us from calibration
(`signoff sim signoff/ovesta.toml model --corner tt --samples 0 -j 1`).

## 10. Which block carries the spread

The pump's mismatch was separated from the rest by drawing the PDK's
mismatch in some blocks alone, with `mm_ok=0` on every other device, in
scratch copies of the netlists (ten seeds at tt, schematic, on the deck
before its integration window was cut from 1.6 to 1.2 ns after the edge,
which moved the zero by under 0.1 ps). Turning a
block's draws off changes the draws of the others, so the table compares
standard deviations over the ten seeds and not sample by sample. The first
row is the full run of `signoff sim signoff/ovesta.toml detector --corner tt
--samples 10 -j 2`.

| Mismatch drawn in | Offset (ps) | Zero at 0.5 V (ps) | Zero at 0.85 V (ps) | Race at 0.5 V (ps) |
|---|---|---|---|---|
| every block | 2.46 | 3.96 | 3.92 | 1.90 |
| pump | 0 | 4.19 | 3.47 | 0.19 |
| pump sources, sink and replica (M1, M10 to M14, M20 to M22) | 0 | 3.71 | 3.76 | 0.02 |
| pump replica sink M14 alone | 0 | 2.71 | 2.82 | 0.01 |
| pump sink M10, M11 | 0 | 1.28 | 1.33 | 0.01 |
| pump source M1 and the rest of the replica (M12, M13, M20 to M22) | 0 | 0.88 | 0.83 | 0.01 |
| pump switches (M2 to M9) | 0 | 0.72 | 2.33 | 0.21 |
| PFD and kit buffers | 0.54 | 2.39 | 2.73 | 1.99 |
| sampler and kit buffers | 1.68 | 0.24 | 0.25 | 0.24 |
| bias | 0 | 0.09 | 0.54 | 0.02 |

The pump carries the largest part of the zero's spread, and within it the
single replica sink M14 (4u/1u), whose current every sink unit copies. The
PFD carries the second part through its own timing, as the race shows. The
sampler's threshold spreads by 1.68 ps, and the kit buffers move the
threshold and the zero together, so their skew leaves the gap.

## 11. Attempts on the pump's side

Each attempt changed a scratch copy of the pump netlist, ran the detector
deck at tt on seeds 1 to 10 with every block's mismatch, and was not kept,
because the pump belongs to its own block. The draws of the other blocks
stay the same, so the offsets equal those of the full run.

| Attempt | Change | Zero at 0.5 V (ps) | Zero at 0.85 V (ps) | Gap over both ends (ps) |
|---|---|---|---|---|
| 0 | none | +5.70 to +19.09, sd 3.96 | +11.53 to +24.51, sd 3.92 | -24.15 to -4.71 |
| 4 | replica M12, M13, M14 and M20 at m=4, same unit current | +6.24 to +16.94, sd 3.40 | +12.09 to +22.04, sd 3.46 | -21.67 to -5.25 |
| 5 | attempt 4, with the sink M11 and replica M14 at 8u/2u | +6.51 to +16.45, sd 3.22 | +12.19 to +22.11, sd 3.59 | -21.64 to -5.52 |

Halving the replica's threshold spread cut the zero's spread by 0.5 ps
only, and quadrupling the sink's area as well cut it by 0.7 ps at 0.5 V
and by 0.3 ps at 0.85 V. What remains comes from the PFD's timing and the
pump's switches, which section 10 gives at 2.4 and 0.7 to 2.3 ps. None of
the three attempts on the detector's side (section 6) nor the two on the
pump's side brought a sample within 5 ps, because the mean gap of -12.3 and
-17.0 ps at the two ends is three to four times the spread, so the row
`detector_gap_mismatch` fails with every sample until the pump's zero at
the tail ends is mended.

## 12. Decision from the PFD's flip-flops

Taking `early` from the order in which the PFD's flip-flops fire would put
the loop's threshold at the race of section 9. The race lies +12.4 to
+27.4 ps from the inputs' zero over the corners and temperature ends, so
the static phase error would reach 27.4 ps at ss against the
specification's 25 ps. Its gap to the pump's zero would be -15.3 to
+10.0 ps against -41.9 to -6.5 ps for the sampler, and over the ten
samples the race spreads by 1.90 ps against the sampler's 2.46 ps. It
would need a new output on the PFD and was not built, because it fails the
static phase error and does not hold the gap either.
