# charge_pump: dump follower below the pump current when cold

## 1. Observation

At ss, -40 C, 1.14 V with best-case passives the dump follower carries only 0.886 of the pump current in range 3 at a tail of 0.5 V (`signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs`, schematic). Ranges 0 to 2 give 1.13, 1.02 and 0.95. Every CI corner and the other crossings keep it above 1.

## 2. Cause

The follower's NMOS pair sits on `tail`, so its source node `ot` is `tail` less one gate-source voltage. A DC sweep of the same deck at that crossing gives 0.385 V for that voltage at a tail of 0.5 V in range 0, which leaves `ot` at 0.115 V. The tail sink M19 (22 N units on `nbias`) is then in triode and carries 116 uA against 142 uA at a tail of 0.85 V. The pump current grows with the range faster than the sink's headroom, so range 3 is worst. The pair already works near weak inversion there, so a wider pair gains only about 18 mV of `ot` for each doubling.

## 3. Attempts

Each attempt changed the cell netlist and ran the `charge_pump` bench as one ngspice process, on the deck that `signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs` writes (schematic). These single runs put the bias 5.7% higher in range 1 than the `signoff sim` run of the same deck (UP 161.3 against 153.6 uA), and the cause was not found. The present cell gives 0.869 in them, so the attempts are compared with that figure.

| Attempt | Change | Least follower to pump ratio | Power at tt (uW) |
|---|---|---|---|
| Present cell | pair M15, M16 of 40u/0.5u, M19 of 22 units | 0.869 | 388.4 |
| 1 | pair of 80u/0.5u in 8 fingers | 1.017 | not run |
| 2 | M19 of 26 units | 0.974 | 426.6 |
| 3 | M19 of 18 units | 0.754 | 350.1 |

Attempt 1 meets the ratio without more current. In that run the two transients of the bench (reset charge and single pulse) found no operating point, as they did for the present cell in the same kind of run, so it gave no reset charge and no power. Attempt 2 falls short and costs 10% more power. Attempt 3 is attempt 1 of the note on the pump's power, section 3, and shows how far the ratio falls with it.

## 4. Conclusion

Not met in the product. Attempt 1 is the candidate, and it was not adopted, because the pump is in the loop and the `loop` bench at tt, ss and ff, the `charge_pump` bench at the CI corners and the crossings could not be run on it. The cell keeps the 40u pair.

Attempt 1 above and attempt 4 of the note on the pump's mismatch at ff, 125 C (section 3) were also run together, in the same kind of single run: the follower ratio is then 1.020 at ss_cold_bcs, the mismatch 2.56% at ff_hot_wcs, and at tt the mismatch is 1.43%, the follower ratio 1.27, the reset charge +0.46 fC and the power 391.6 uW. Neither the `loop` bench nor any `signoff sim` run was made on that cell.

## 5. Fix

The pump now has 12 units in place of 14, so that its gain near lock keeps the loop's bandwidth under 12.5 MHz at ff (note "Model: bandwidth at ff above its limit"). The follower is unchanged and carries the smaller pump current with room. At ss, -40 C, 1.14 V with best-case passives the least follower to pump ratio is 1.032 (range 3), with 1.316, 1.259 and 1.108 in ranges 0 to 2 (`signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs --at temp=-40`, schematic, on the pump bench's converged operating points). At tt it is 1.389 and the pump draws 366.6 uW (`signoff sim signoff/ovesta.toml charge_pump --corner tt`). The 40u pair stays.

## 6. Pair of 80u

The follower's pair M15, M16 is now 80u/0.5u in 8 fingers, attempt 1 of section 3. With the dump holder and the four-unit replica of the present cell, the least follower to pump ratio at ss, -40 C, 1.14 V with best-case passives is 1.197 (`signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs --at temp=-40 --samples 0 -j 1`, schematic, head e483f41), and 1.48 at tt.
