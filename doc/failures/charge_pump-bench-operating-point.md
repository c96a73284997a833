# charge_pump bench: operating points found only by a transient start

## 1. Observation

Every DC point of the `charge_pump` bench went through gmin stepping, which failed, and then source stepping. At the cold corners source stepping failed too for some sweeps, and ngspice fell back to a transient start: five times in one run at ss, -40 C, 1.14 V with best-case passives (`signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs`, schematic). A run took 20 minutes there against 3 minutes at tt.

## 2. Cause

The bench holds the PFD enabled with both clocks low at time zero. Its flip-flops then leave dynamic nodes with no DC path, and Newton restarts from scratch at every point of a sweep. A copy of the deck without the PFD and its pump stepped from point to point after the first one. The first point of a sweep still needs source stepping, because the beta multiplier and the pump's replica and follower loops all start from zero.

## 3. Attempts

| Attempt | Change to the bench | Run | Result |
|---|---|---|---|
| 1 | PFD held in reset through the operating point by its `enable`, released 1 ns before the first reference edge, and its `.ic` lines removed | `signoff sim signoff/ovesta.toml charge_pump --corner tt`, then `signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs` | tt: no transient start, and every figure as before (1.34% mismatch, 0.44 fC reset charge, 388 uW). ss_cold_bcs: the transient start of the sweep with both halves on in range 0 failed, so the run gave no figure |
| 2 | Attempt 1 and starting guesses (`.nodeset`) for the bias lines, the tail loads and the nodes inside every pump copy | `signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs`, then the same at tt, ss and ff with `signoff sim signoff/ovesta.toml` | ss_cold_bcs: no transient start, figures as before (0.80% mismatch, follower 0.886). tt, ss and ff: no transient start, `pump_mismatch` met with 1.34, 1.84 and 1.05%. At ss, -40 C, 1.14 V source stepping and the transient start both failed for the range 3 sweep with DN on, so `pump_mismatch_crossings` was not measured at ss, and at ff, -40 C, 1.14 V one transient start remained |
| 3 | Attempt 1 and guesses for the bias lines and tail loads only | the bench deck at ss, -40 C, 1.14 V with worst-case passives, as one ngspice process on the deck that `signoff sim` writes | five transient starts, four of them failed, so the run gave no figure. The run at ss_cold_bcs was stopped unfinished |

## 4. Conclusion

Not met. Attempt 2 removed the transient start at ss_cold_bcs and at the CI corners themselves, but failed at ss, -40 C, 1.14 V, where the present bench still finds every point through its transient start. A run that ends without a figure fails its row, which is worse than a transient start, so the bench is unchanged. The figures of the present bench at the cold corners agree with those of attempt 2 where both converged (ss_cold_bcs: 0.795% mismatch and 0.886 follower ratio in both), which suggests that the transient starts do end on a settled point there. The next step is a DC start that does not depend on Newton from zero, such as a sweep from a converged point of the same range, rather than more starting guesses.
