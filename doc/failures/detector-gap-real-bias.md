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
