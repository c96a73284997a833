# Model: bandwidth at ff above its limit

The `model` bench reads a closed-loop bandwidth of 13.04 MHz at ff against
the row's 12.5 MHz (`signoff sim signoff/ovesta.toml model --corner ff`,
block schematics and the extracted ring's measured gain). It read 6.30 MHz
at ff in the CI run before the model took the pump's gain near lock.

## 1. Cause

The linearised loop now takes its proportional gain from the pump's net
charge within 10 ps of the PFD's zero, measured at the lock tail, in place
of the DC current. The PFD's lagging pulse shortens as the error grows, and
the pump passes more charge on the PFD's short, overlapping pulses than its
DC current gives (note "Settling bench: the pump pulls small errors harder
than the model"). The `settle` bench confirms the measured gain: with it the
model follows the settling run's code within 7.36% at ff, against 19.69%
with the DC gain.

The table gives the gains at each corner from the same bench runs. The
bandwidth is set by the leading sign, whose proportional gain is β_dn_near.

| Corner | β_dn | β_dn_near | Ratio | Bandwidth |
|---|---|---|---|---|
| tt | 0.2386 | 0.4068 | 1.71 | 10.59 MHz |
| ss | 0.2119 | 0.3635 | 1.72 | 9.26 MHz |
| ff | 0.2465 | 0.4756 | 1.93 | 13.04 MHz |

The ratio is highest at ff, where the reset pulse is shortest (100 ps against
142 ps at tt). What makes the ratio rise at ff has not been isolated.

## 2. Fix

The pump was cut from 14 to 12 units a side (`cells/charge_pump.sch`), which
lowers both its DC current and its charge near lock by the same ratio. The
follower and the switches are unchanged. The table gives the model bench's
figures in the CI run on the 12-unit pump (block schematics and the
extracted ring's gain).

| Corner | β_dn | β_dn_near | Phase margin | Bandwidth | Lock time |
|---|---|---|---|---|---|
| tt | 0.2053 | 0.3521 | 72.9 deg | 8.93 MHz | 1.76 us |
| ss | 0.1855 | 0.3088 | 70.7 deg | 7.74 MHz | 1.92 us |
| ff | 0.2117 | 0.4181 | 74.9 deg | 10.97 MHz | 1.77 us |

The bandwidth now meets its row at ff by 1.5 MHz. The transistor loop locks
at tt, ss and ff on the new pump in the same run, and the `pump_mirror`
fault (36 units in place of 12) still fails the row. The lower proportional
gain cost no lock: the loop bench's integral path starts at the preset's
code of lock with its fraction (note "Loop equilibrium moved with the time
step"). On the loop bench's earlier deck, which started the integral path at
an integer code with a 20 ps preset step, the same pump left ss unlocked
after 84 cycles, with `early` high over the whole lock window.
