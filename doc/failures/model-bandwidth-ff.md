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

None yet, and the row is listed. The PFD's lagging pulse could be made to
hold its width at small errors, as the note "PFD lagging pulse shrank before
reset" did for errors of 100 ps, or the pump current could be lowered, which
would also lower the phase margin and lengthen the lock. Neither has been
run.
