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
| 4 | PFD held in reset, guesses for every node of the range 1 operating point taken from ss, -40 C, 1.14 V, guesses for the PFD's inner nodes and `.option rshunt=1e10`; then, on that deck, the sixteen sweeps replaced by one sweep over all ranges and states | the deck that `signoff sim` writes, run alone in ngspice at tt, ss and ff, at tt, ss and ff at -40 C and 1.14 V, at ff, 125 C, 1.14 V and at ss_cold_bcs | The range 1 operating point converged directly in 20 to 26 Newton iterations at all eight points, where before it needed source stepping at tt and the transient start at ss, -40 C. The sweeps of the other states still started from scratch and, at -40 C, took the transient start more often than the present bench (15 against 4 at ss, -40 C, 1.14 V) and lost one sweep there. One nested sweep over the ranges and states in whole steps went point to point with no fallback at tt, at ss and at ff, 125 C (128 points in 1.3 to 1.6 s of CPU time) but fell back at every -40 C point. A path with 20 steps between states fell back at tt as well. The bench is therefore unchanged apart from a 5 ps maximum step in its transients |

## 4. Gmin stepping skipped

In the CI run of this stage every sweep point of the bench at ss, -40 C,
1.14 V with worst-case passives failed both kinds of gmin stepping before
source stepping took over, 130 times in one run, and nine points ended in
the transient start. That run took 716 s, and its transient starts left
operating points that disagree with the rest of the bench: the follower
carried 0.79 of the pump current in range 0 and I_cp/I_tail read 0.48 in
range 1, against 1.13 and 0.32 once the points converged. A fifth attempt
set `.option gminsteps=0`, so that source stepping came first. At ss,
-40 C, 1.14 V (`signoff sim signoff/ovesta.toml charge_pump --corner ss
--at temp=-40 --samples 0`, schematic) the run then took 69 s of CPU time,
two points still took the transient start, and `mismatch_max_pct` moved
from 1.0225 to 1.0232%. At tt every printed figure was unchanged. At tt,
-40 C, 1.14 V, however, the transient start failed and the run gave no
figure (`signoff sim signoff/ovesta.toml charge_pump --corner ff,tt --at
temp=-40 --samples 0`), so the option was not kept.

## 5. Conclusion

Not met. Attempt 4 found why Newton fails at ss, -40 C even from a converged point. With the PFD in reset, the nodes between its off series devices (`xr`, `xd`, `mr`, `md`, `rn`) have no DC path but leakage, and the Jacobian is nearly singular there. Guesses for those nodes and a 10 GOhm shunt on every node (0.13 nA at most, against pump currents of 100 uA and more) removed that. The remaining failures come from the sweeps of the other ranges and states, which still start from scratch and whose nodes the guesses of one state do not fit. The next step is a guess set for each state, applied through one path sweep once its fallbacks at -40 C are understood.
