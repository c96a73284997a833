# Settling bench: the pump pulls small errors harder than the model

The `settle` bench runs the gear schedule from the preset 8 LSB low with a
1 ns lag, on a behavioural ring fitted to the extracted ring and every other
block on its schematic, and compares the DAC code with the model's. At tt
the integral agreement read 23.06% against its limit of 20%. The code
followed the model for the first 37 cycles of gear 2, from the preset 498 to
507, and the two parted at the first crossing, where the run's phase error
reached the sampler's threshold at cycle 34 and the model's at cycle 37.
From there the limit cycle of gear 2 and the reversals of each later gear
fell on different cycles.

Two faults of the model caused it. The pump's net charge per picosecond of
error near lock is 1.5 to 2 times what its DC current gives, and the model
stepped the gear one accumulator update before the RTL does. With both
mended the agreement reads 7.70% at tt.

## 1. Cause

### 1.1 Settling run

Over the first cycles, with errors of 500 to 900 ps, run and model agreed
within 3%. They parted as the error fell to tens of picoseconds. The table
gives the phase error at the detector inputs of run and model at the same
codes, from `signoff sim signoff/ovesta.toml settle --corner tt` on the
revision before these changes, with the model at its former DC gain.

| Cycle | Code | Run | Model |
|---|---|---|---|
| 0 | 498 | 890.1 ps | 890.1 ps |
| 3 | 498 | 519.1 ps | 507.7 ps |
| 10 | 500 | 154.8 ps | 167.5 ps |
| 20 | 503 | 41.3 ps | 61.2 ps |
| 26 | 504 | 16.4 ps | 34.8 ps |
| 33 | 506 | 1.5 ps | 12.5 ps |

Read from the behavioural oscillator's integrated phase, the run's error at
code 504 fell from 20.3 to 13.4 ps by a factor of 0.65 to 0.68 a cycle, while
the model's 1/(1 + β_up) was 0.81. The tail's excursion over a cycle, which
is proportional to the net charge, was 57 mV·ps per ps of error at errors of
15 to 20 ps and 38 mV·ps at 150 to 900 ps.

### 1.2 Net charge against phase error

The model bench now measures the pump's net charge over one reference cycle
against the phase error. Its deck holds the PFD, sampler and pump on the
real bias and the kit buffers, with the wire loads of the core and tail held
by a source at the lock tail voltage. One reference edge is followed by a
div edge at each lag in turn, and the charge into tail over 7 ns, less the
idle current's, is integrated. Two runs place the zero of the net charge,
and seven runs follow at 0, ±10, ±50 and ±200 ps from it. The table gives
the tt run (`signoff sim signoff/ovesta.toml model --corner tt`, block
schematics), with the lag at the PFD pins and the width of each PFD output
at mid-supply.

| Lag at the pins | Net charge | UP width | DN width |
|---|---|---|---|
| -196.58 ps | -46.340 fC | 121.65 ps | 341.53 ps |
| -46.23 ps | -14.780 fC | 126.59 ps | 193.45 ps |
| -6.79 ps | -3.387 fC | 136.14 ps | 155.53 ps |
| +3.08 ps | -0.010 fC | 140.62 ps | 147.24 ps |
| +13.20 ps | +3.392 fC | 147.28 ps | 141.00 ps |
| +53.44 ps | +14.896 fC | 188.11 ps | 133.25 ps |
| +204.50 ps | +45.223 fC | 337.28 ps | 131.07 ps |

Within 10 ps of the zero the charge grows by 1.66 (UP side) and 1.71 (DN
side) times the pump's DC current per ps of error (202.9 and 200.6 uA at the
lock tail). From 50 to 200 ps it grows at 0.99 and 1.05 times the DC
current. The widths show where much of it comes from. The pulse of the
lagging half shortens as the error grows, from 147 ps at the zero to 131 ps
at 200 ps on the UP side and from 141 to 122 ps on the DN side, most of it
within the first 50 ps. This is the effect described in the note "PFD
lagging pulse shrank before reset", whose fix cut it at errors of 100 ps but
not at errors of a few picoseconds. The width difference of `up` and `dn`
grows by 1.3 ps per ps of error near the zero.

Scratch copies of this deck (not kept in the repository, tail at 0.770 V)
separated the PFD from the pump at tt. The width difference of the switch
drives `upb` and `dnb` grows by 1.15 ps per ps near the zero. With the PFD
replaced by ideal pulses of 40 ps edges in the same timing, the pump
delivered 0.18 to 0.19 fC per ps of width difference over every span from
0 to 200 ps, a little under its DC current, so the pump alone is linear.
With the PFD's own pulses it delivers 0.29 fC per ps of `upb` and `dnb`
width difference near the zero and 0.20 fC at 200 ps. The excess therefore
follows the PFD's pulse shapes at short, overlapping pulses: about 1.2 times
from the shortening of the lagging pulse, and about 1.4 times from the
charge that the switches pass on the PFD's real edges when both halves
switch within a few picoseconds. A waveform of one 500 ps UP pulse in the
same copy showed the UP current overshooting to 281 uA for about 80 ps after
turn-on against 197 uA settled, and a kick of +260 uA when the DN switch
turned on. Because tail is held by a source in every one of these runs, the
response of the tail node plays no part.

### 1.3 Gear step

In `pll_control` the accumulator's update and the gear counter act on the
same edge. The update uses the retimed decision and the gear of the edge
before, while the counter takes the reversal of the two decisions before
that edge, so the gear that follows a fourth reversal first applies to the
next update. The model counted the reversal first and stepped the gear one
update early.

## 2. Fix

The model now counts the reversal after the update, as the RTL does. A
unit test compares its code and gear over 200 cycles of scripted decisions
with `pll_control` run in Icarus through the `settle` bench's wrapper, and
fails with the former order.

The pump's net charge for an error e is taken as β_near·e near lock and
β·(e + excess) far from it, whichever is smaller. The DC part β·e flows
before the div edge, as before, and the rest comes in the reset, so it
pulls the next cycle. The proportional gains of the linearised loop, and so
the phase margin, bandwidth and noise transfers, use β_near. The model and
`settle` benches measure β_near and the excess at each corner from the
charge runs at the lock tail, beside β from the DC currents.

The table gives the measured figures at each corner, from
`signoff sim signoff/ovesta.toml model --corner tt`, `--corner ss` and
`--corner ff` on this revision (block schematics).

| Corner | β_up | β_up_near | β_dn | β_dn_near | Excess UP | Excess DN | Zero at the pins |
|---|---|---|---|---|---|---|---|
| tt | 0.2413 | 0.3997 | 0.2386 | 0.4068 | 21.50 ps | 31.33 ps | 3.11 ps |
| ss | 0.2324 | 0.3515 | 0.2119 | 0.3635 | 20.55 ps | 62.22 ps | 13.70 ps |
| ff | 0.2463 | 0.4812 | 0.2465 | 0.4756 | 22.68 ps | 27.00 ps | 4.34 ps |

At ss the DN half delivers 1.2 times its DC current per ps even at 200 ps,
which the excess of 62 ps carries.

The planted fault of the pump's tripled mirrors gives β_dn_near of 1.07 at
tt and 1.21 at ff, above the bound of 1 that the model keeps on β_dn. A
gain between 1 and 2 overshoots each cycle but still settles, so the model
accepts β_dn_near up to 2, where the proportional path alone turns
unstable. With the fault the bandwidth then reads 62.5 MHz at tt and ff,
against 12.5 MHz, from `signoff sim signoff/ovesta.toml model --corner tt`
and `--corner ff` in a copy of this revision with the fault's patch applied
and `make cells` rebuilt.

## 3. Results

The table gives the integral agreement at each corner. The row reads tt
alone. The figures before come from `signoff sim signoff/ovesta.toml settle`
on the revision before these changes, rerun at tt and recorded earlier at
ss and ff. The gear step alone is the same comparison with the pump at its
DC current at every error, printed by the bench as
`integral_agreement_dc_pull_pct`. The figures after come from
`signoff sim signoff/ovesta.toml settle --corner tt`, `--corner ss` and
`--corner ff` on this revision.

| Corner | Before | Gear step alone | After | Locked at cycle | Locked gear at cycle |
|---|---|---|---|---|---|
| tt | 23.06% | 20.88% | 7.70% | 130 | 95 |
| ss | 31.48% | 23.59% | 16.96% | 130 | 91 |
| ff | 21.60% | 19.69% | 7.36% | 130 | 109 |

The run itself is unchanged by the model, and its codes, lock cycles and
gear cycles repeat those of the earlier runs.

The next table gives the model's rows before and after, from
`signoff sim signoff/ovesta.toml model --corner tt`, `--corner ss` and
`--corner ff` on the revision before these changes and on this revision
(block schematics and the extracted ring's measured gain).

| Row | Corner | Before | After | Limit |
|---|---|---|---|---|
| `phase_margin` | tt | 63.06 deg | 73.86 deg | at least 50 deg |
| `phase_margin` | ss | 62.74 deg | 72.03 deg | at least 50 deg |
| `phase_margin` | ff | 63.19 deg | 74.00 deg | at least 50 deg |
| `bandwidth` | tt | 6.120 MHz | 10.594 MHz | at most 12.5 MHz |
| `bandwidth` | ss | 5.556 MHz | 9.264 MHz | at most 12.5 MHz |
| `bandwidth` | ff | 6.303 MHz | 13.037 MHz | at most 12.5 MHz |
| `lock_time` | tt | 2.024 us | 1.904 us | at most 3 us |
| `lock_time` | ss | 1.880 us | 1.952 us | at most 3 us |
| `lock_time` | ff | 2.120 us | 1.528 us | at most 3 us |
| `lock_time_calibration` | tt | 3.192 us | 3.080 us | at most 3 us |
| `lock_time_calibration` | ss | 3.080 us | 3.120 us | at most 3 us |
| `lock_time_calibration` | ff | 3.080 us | 2.824 us | at most 3 us |
| `jitter` | tt | 6.071 ps | 4.241 ps | at most 10 ps |

The wider proportional gain raises the phase margin by about 10 degrees and
the bandwidth by 66 to 107%. The lock times move with the gear step and the
gain by up to 0.59 us, within the swing that the lock code's fraction gives
them (note "Model: lock time swings with the lock code's fraction"). At ff
the bandwidth now exceeds its limit of 12.5 MHz (note "Model: bandwidth at
ff above its limit"). The jitter at tt falls from 6.07 to 4.24 ps because
the wider loop suppresses more of the ring's flicker (4.25 to 2.79 ps) and
of the bias (3.12 to 2.08 ps).

## 4. The PFD's zero at the lock tail

The charge runs find the zero of the net charge at 3.03, 13.08 and 4.39 ps
of lag at the pins at tt, ss and ff in the `settle` runs, while the detector
bench, which holds tail near 0.70 V, gives -1.31, -3.07 and -0.80 ps. A
scratch run of the same charge deck at ss with tail at 0.70 V puts the zero
at -1.18 ps, so most of the difference comes from the tail voltage (0.80 V
at the ss lock point). Taking the sampler's threshold from this zero in
place of the detector bench's moved the agreement to 7.33%, 16.72% and 8.88%
at tt, ss and ff, against 7.70%, 16.96% and 7.36%. These were computed
outside the bench with its own comparison and the parameters that it writes
to its run folder. The gain is not consistent, so the model keeps the
detector bench's gap. The gap row itself is read on the detector bench at
its own tail voltage. Taking the pin lags of the two decks together, at the
ss lock tail the sampler's threshold lies about 11 ps on the leading side of
this zero.
