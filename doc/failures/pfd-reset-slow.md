# PFD reset pulse over 150 ps at the slow corner

## 1. Observation

The reset pulse, the overlap of `up` and `dn` with the inputs in phase, is
172.9 ps at ss (125 C, 1.14 V) and 173.2 ps at ss, -40 C, 1.14 V with
worst-case passives, against the 150 ps over which the spur budget takes the
pump's 3% mismatch. It is 127.7 ps at tt and 91.3 ps at ff (-40 C, 1.26 V),
so the fast corner already lies under the 100 ps that the reset window sets as its
lower end. The figures come from `signoff sim -j 1 --samples 0 --corner C
signoff/ovesta.toml pfd` and, for the crossing, `signoff sim -j 1 --samples
0 --corner ss_cold_wcs bench/crossings.toml pfd` (schematic).

## 2. Cause

The pulse is the delay of a chain of gates: the reset NOR with its series
PMOS pair (M29, M30), the disarm devices (M3, M17), the NAND pull-up (M4,
M18), the pass gate and the output inverter. Every link is a gate delay, so
the pulse scales with the corner as a gate delay does, by 1.89 from ff to
ss. A window of 100 to 150 ps allows 1.5. Sizing can move the chain, but it
cannot hold both ends, and the PFD has no bias input through which a delay
could follow the ranged bias current. Meeting 150 ps at ss therefore puts ff
near 80 ps.

## 3. Attempts

Each attempt was built on the one before, run on the PFD's own bench at ss
and ff and at the crossing ss_cold_wcs with the commands of section 1, and
then reverted. The gain is the slope of the width difference against the
input offset between -10 and +10 ps, which is 1.23 before any change. The
unchanged crossing's 173.2 ps is the figure of the PFD's crossings record,
not a new run.

| Attempt | Change | Reset at ss (ps) | At ss_cold_wcs (ps) | At ff (ps) | Gain at ss |
|---|---|---|---|---|---|
| 0 | none | 172.9 | 173.2 | 91.3 | 1.23 |
| 1 | reset NOR's series PMOS (M29, M30) from 6u to 12u | 136.9 | 137.2 | 71.9 | 1.69 |
| 2 | as 1, and the disarm devices (M3, M17) from 6u to 10u | 146.7 | 148.2 | 77.3 | 1.50 |
| 3 | as 2, and the NAND pull-ups (M4, M18) from 8u to 12u | 127.3 | 129.3 | 67.5 | 1.51 |

Attempt 1 meets 150 ps at ss and at the crossing, but ff falls to 72 ps and
the gain for small offsets rises from 1.23 to 1.69. The lagging half is then
still settling when the reset comes, as in the note "PFD lagging pulse
shrank before reset". Attempt 2 moves the pulse back up, because the wider
disarm devices load `rst`. Attempt 3 gives the shortest pulse at ss, 127 ps, and 67 ps at ff. The ratio of ss to ff stays at 1.89 to 1.90 in all three attempts, as section 2 expects.

## 4. Conclusion

The pulse cannot stay within 100 to 150 ps at every corner with a reset made
of gate delays, and the row `pfd_reset_slow` stays listed with 172.9 ps at
ss as its figure. No attempt was adopted. Attempts 1 and 3 meet the 150 ps
at ss and at the crossing, but they raise the PFD's gain for small offsets
from 1.23 to 1.5 to 1.7, put ff further below 100 ps, and would need the loop
bench at tt, ss and ff, which was not run with them.
