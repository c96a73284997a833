# bias: NMOS to PMOS unit ratio moves with the range

## 1. Observation

The current of an N unit (2u/1u on `nbias`) over that of a P unit (4u/1u on `pbias`), both read at 0.6 V of drain voltage, moves by 6.7% over the four ranges at tt, and by 4.7 to 8.6% over the crossings (Bias at the corners and crossings, sections 2 and 4).

## 2. Cause

The `nbias` diode M21 is fed by one ranged P unit, M20. As the range current grows by a factor of three, the gate voltage of M21 rises, so M20 sees less drain voltage while the `pranged` diode M19 sees more, and the N unit read at 0.6 V sits further above its own diode. Channel-length modulation at 1 um turns these three differences into a ratio that falls with the range. Note that the pump no longer relies on this ratio for its match, because DN copies a P unit through the replica loop. The N units set the follower's current and the cascode and level-shift biases, so the spread is taken out of the follower's margin.

Attempt 1 in section 3 does not bear this out. It doubled the length of
M20 at the same W/L, which lowers its channel-length modulation, and the
spread grew from 6.70 to 7.89%. The cause above is therefore not isolated,
and no run has separated the parts of M20, M21 and the diodes.

## 3. Attempts

Each attempt changed the bias netlist and ran the operating-point part of the `bias` bench deck (range 0 to 3) at tt as one ngspice process. The figures come from the schematic.

| Attempt | Change | Ratio spread (%) | N unit at range 0 (uA) |
|---|---|---|---|
| Present cell | M20 4u/1u, M21 2.15u/1u | 6.70 | 6.05 |
| 1 | M20 8u/2u | 7.89 | 6.17 |
| 2 | M20 8u/2u and M21 4.3u/2u | 5.45 | 4.04 |
| 3 | M21 4.3u/2u | 6.83 | 3.95 |

Attempt 1 makes the spread worse. Attempts 2 and 3 move the N unit by a third, because the unit no longer has the diode's length, which would take the follower far below the pump current.

## 4. Conclusion

Not met, and not shown out of reach, because the attempts were aimed at a
cause that attempt 1 contradicts. No attempt keeps the N unit's current and narrows the spread, and a cascode on M20 or M21 is not within the block's 24 devices. None of the attempts was put in the product, and the `ring` bench was not rerun. The present spread costs the pump nothing in match (the note on UP and DN on the bias block's own lines, section 3), and its effect on the follower is in the note on the cold dump follower.
