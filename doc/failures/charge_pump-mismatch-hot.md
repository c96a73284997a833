# charge_pump: UP/DN mismatch over 3% at ff, 125 C, 1.14 V

## 1. Observation

At ff, 125 C, 1.14 V with worst-case passives the pump's worst mismatch is 3.12% in range 0, against 3% (the bench deck of `signoff sim bench/crossings.toml charge_pump --corner ff_hot_wcs`, run as one ngspice process, schematic). DN is larger than UP. The error is about 2.4 uA in every range (3.12, 2.29, 1.52 and 1.17% in ranges 0 to 3), so it shows most in range 0.

## 2. Cause

A DC sweep of the same deck in range 0 with both halves on gives the gate line `g` of the sinks at 0.21 V and the replica's sink drain `nr` at 0.155 V. The replica cascode M13 has only 0.06 V across it and is in triode, while the cascode M10 of the 14 sinks is saturated and holds their drain `ns` at 0.176 to 0.187 V. The sinks therefore work at 20 to 32 mV more drain voltage than the replica unit they copy, and draw more. At 125 C on the fast process the NMOS threshold is low, which puts `g` that low.

## 3. Attempts

Each attempt changed the cell netlist and ran the `charge_pump` bench deck at ff_hot_wcs as one ngspice process, on the deck that `signoff sim bench/crossings.toml charge_pump --corner ff_hot_wcs` writes (schematic). The first three followed an earlier guess, that the off steering switches leak between `ps`, `nc` and `dump` when hot.

| Attempt | Change | Worst mismatch (%) | Reset charge at ff_hot_wcs (fC) |
|---|---|---|---|
| Present cell | | 3.116 | +0.46 |
| 1 | every steering switch 0.18 um long instead of 0.13 um | 3.126 | +1.55 |
| 2 | the UP side's NMOS dump switch M5 10 um instead of 20 um | 3.116 | +3.39 |
| 3 | the UP side's dump switches M3 and M5 0.2 um long | 3.116 | +3.94 |
| 4 | sink units M11 and M14 2 um long instead of 1 um, which raises `g` | 2.567 | +0.54 |
| 5 | replica cascode M13 twice as wide (64 um in 8 fingers) | 1.307 | +0.97 |
| 6 | sink units M11 and M14 2 um wide instead of 4 um | 2.295 | +0.60 |

Attempts 1 to 3 did not move the mismatch, so the switches are not the cause. Attempts 4 to 6 each meet the row at this crossing. The same kind of run at tt gave 1.44% for attempt 4 (0.42 fC) and 2.12% for attempt 5 (0.91 fC), against 1.34% for the present cell. Attempt 5 turns the error over to UP larger than DN, so it corrects by scale rather than by restoring the replica's bias, and attempt 4 is the one that keeps tt where it was.

## 4. Conclusion

Not met in the product. Attempt 4 is the candidate fix. It was not adopted, because the pump is in the loop and the `loop` bench at tt, ss and ff, the `charge_pump` bench at the CI corners and the crossings had not been run on it. It also changes the line of M11 that the pump mirror fault patches, so that patch must be remade with it.

Attempt 4 above and attempt 1 of the note on the cold dump follower (section 3) were also run together, in the same kind of single run: the follower ratio is then 1.020 at ss_cold_bcs, the mismatch 2.56% at ff_hot_wcs, and at tt the mismatch is 1.43%, the follower ratio 1.27, the reset charge +0.46 fC and the power 391.6 uW. Neither the `loop` bench nor any `signoff sim` run was made on that cell.

## 5. Twelve pump units

With 12 pump units in place of 14 the mismatch at ff, 125 C, 1.14 V with worst-case passives is 3.23% in range 0 (`signoff sim bench/crossings.toml charge_pump --corner ff_hot_wcs --at temp=125`, schematic, converged operating points). The same run on the 14-unit cell gave 3.24%, so the 3.12% of section 1 came from an earlier form of the bench. Attempt 4 remains the candidate, and it changes the line of M11 that the pump-mirror fault patches.

## 6. Sink units of 4u/2u

Attempt 4 is now in the cell: the sink units M11 and M14 are 2 um long. With the dump holder, the 80u follower pair and the four-unit replica, the worst mismatch at ff, 125 C, 1.14 V with worst-case passives is 2.48% (`signoff sim bench/crossings.toml charge_pump --corner ff_hot_wcs --at temp=125 --samples 0 -j 1`, schematic, head e483f41), and 1.33% at tt. The pump-mirror fault was remade on the new lines of M11 and of the pins.
