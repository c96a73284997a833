# charge_pump bench: operating points found only by a transient start

## 1. Observation

Every DC point of the `charge_pump` bench went through gmin stepping, which failed, and then source stepping. At the cold corners source stepping failed too for some sweeps, and ngspice fell back to a transient start: five times in one run at ss, -40 C, 1.14 V with best-case passives (`signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs`, schematic). A run took 20 minutes there against 3 minutes at tt.

In the CI run of the next stage the run at ss, -40 C, 1.14 V with worst-case passives took the transient start nine times and 716 s. Its figures disagree with the converged points of the same run: the follower carried 0.79 of the pump current in range 0 against 1.13, and I_cp/I_tail read 0.48 in range 1 against 0.32.

## 2. Cause

Two faults combined.

The bench held the PFD enabled with both clocks low at every DC point. Its dynamic nodes (`br`, `bd`) and the node between the off PMOS of its reset gate (`rn`) are then held by leakage alone, and their DC level is a leakage balance near mid-rail. The operating point that the transient start left at ss, -40 C, 1.14 V had `br` at 0.605 V, `bd` at 0.581 V, `rst` at 0.254 V and `dn` at 0.354 V, and even the converged point at ss, 125 C has `br` at 0.627 V. At -40 C the conductance at these nodes is so small that Newton failed from the neighbouring point at every point of every sweep (131 restarts in the run at ss, -40 C). A copy of the deck without the PFD and its pump, or with a 1 TOhm shunt on every node, stepped from point to point.

Every analysis also started cold. The bench ran sixteen sweeps and four operating points, each after a `reset`, and ngspice restarts every analysis from its initial junction voltages. A second `op` of an unchanged circuit at ss, -40 C went through gmin and source stepping again, with or without `reset`. Gmin stepping fails at -40 C, and source stepping failed at some states and corners, after which the transient start took over. Its points were not settled operating points. At ss, -40 C they also spoiled the two transients (reset charge -0.794 against -0.487 fC, supply 143.9 against 238.0 uA), because the bias lines settle through filter resistors of about 200 kOhm in microseconds.

## 3. Attempts

Attempts 1 to 4 are listed below, and attempt 5 in section 4.

| Attempt | Change to the bench | Run | Result |
|---|---|---|---|
| 1 | PFD held in reset through the operating point by its `enable`, released 1 ns before the first reference edge, and its `.ic` lines removed | `signoff sim signoff/ovesta.toml charge_pump --corner tt`, then `signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs` | tt: no transient start, and every figure as before (1.34% mismatch, 0.44 fC reset charge, 388 uW). ss_cold_bcs: the transient start of the sweep with both halves on in range 0 failed, so the run gave no figure |
| 2 | Attempt 1 and starting guesses (`.nodeset`) for the bias lines, the tail loads and the nodes inside every pump copy | `signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs`, then the same at tt, ss and ff with `signoff sim signoff/ovesta.toml` | ss_cold_bcs: no transient start, figures as before (0.80% mismatch, follower 0.886). tt, ss and ff: no transient start, `pump_mismatch` met with 1.34, 1.84 and 1.05%. At ss, -40 C, 1.14 V source stepping and the transient start both failed for the range 3 sweep with DN on, so `pump_mismatch_crossings` was not measured at ss, and at ff, -40 C, 1.14 V one transient start remained |
| 3 | Attempt 1 and guesses for the bias lines and tail loads only | the bench deck at ss, -40 C, 1.14 V with worst-case passives, as one ngspice process on the deck that `signoff sim` writes | five transient starts, four of them failed, so the run gave no figure. The run at ss_cold_bcs was stopped unfinished |
| 4 | PFD held in reset, guesses for every node of the range 1 operating point taken from ss, -40 C, 1.14 V, guesses for the PFD's inner nodes and `.option rshunt=1e10`; then, on that deck, the sixteen sweeps replaced by one sweep over all ranges and states | the deck that `signoff sim` writes, run alone in ngspice at tt, ss and ff, at tt, ss and ff at -40 C and 1.14 V, at ff, 125 C, 1.14 V and at ss_cold_bcs | The range 1 operating point converged directly in 20 to 26 Newton iterations at all eight points, where before it needed source stepping at tt and the transient start at ss, -40 C. The sweeps of the other states still started from scratch and, at -40 C, took the transient start more often than the present bench (15 against 4 at ss, -40 C, 1.14 V) and lost one sweep there. One nested sweep over the ranges and states in whole steps went point to point with no fallback at tt, at ss and at ff, 125 C (128 points in 1.3 to 1.6 s of CPU time) but fell back at every -40 C point. A path with 20 steps between states fell back at tt as well. The bench is therefore unchanged apart from a 5 ps maximum step in its transients |

Attempts 6 to 10 were each run as one ngspice process on the deck that `signoff sim signoff/ovesta.toml charge_pump --corner C --samples 0 -j 1` writes for the named point, with the bench text changed (schematic). Their results are listed below.

| Attempt | Change to the bench | Result |
|---|---|---|
| 6 | `.option rshunt=1e12` alone | ss, -40 C, 1.14 V: every sweep point stepped from its neighbour, 23 cold starts through source stepping, no transient start, 134 s. ff, -40 C, 1.26 V: none. tt, -40 C, 1.14 V: six transient starts, all at the first point of a sweep |
| 7 | attempt 6 and the PFD held in reset through every operating point, the transient's included, and released at 1 ns | tt, -40 C: no transient start. ss, -40 C: source stepping and the transient start both failed at the operating point of each transient, so the run gave no reset charge |
| 8 | attempt 7, the circuit never reset and the states set by `alter`, so that each analysis would start from the last solution | ss, -40 C: every analysis still went through gmin and source stepping, so nothing was gained |
| 9 | attempt 7 and guesses for the sixteen cold starts (bias lines and pump nodes at one set of values), tried as sixteen operating points at a tail of 0.5 V | tt, -40 C: all sixteen converged directly. ss, -40 C: all sixteen needed stepping, and one transient start failed. Guesses for all 97 nodes of the circuit at their converged values at ss, -40 C still left twelve of the sixteen in stepping |
| 10 | attempt 6, with the PFD held in reset for the DC sweeps only (`dc 0` on its enable, enabled with its `.ic` in the transient) | tt and ss with their temperature ends: no transient start. ff, -40 C, 1.14 V: four, and ss_cold_bcs four in its first run. The cold starts remained the weak point |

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

## 5. Fix

The bench keeps its circuit and its readings, and changes how it reaches them.

1. The PFD's enable is a source whose DC value is 0, so every DC point sees the PFD in reset, as `pump_enable` holds it in the core. In the transient the source is at vdd from the start and the PFD starts from its `.ic` state as before.
2. `.option rshunt=1e12` places 1 TOhm from every node to ground (1 pA at 1 V), as the divider, output buffer and ring benches do. It keeps the nodes between off devices regular at -40 C.
3. One DC sweep of a path source takes the bias through the four ranges (in the order 1, 0, 2, 3) and the DC copy through its four states, so that every point starts from its neighbour. The range inputs, the UP and DN inputs and the tail voltage follow the path through B-sources in series with the fixed sources of the idle state, and those B-sources are zero at path 0. Path 0 is range 1 with every copy idle at a tail of 0.7 V, which is also the transient's state. A state changes over 16 steps of path, because with 4 steps Newton fell back at every change at ss, -40 C.
4. Starting guesses (`.nodeset`) for the bias lines, the DAC's lines and the nodes of the three pump copies at that idle state serve the two cold starts that remain, the first point of the sweep and the operating point of each transient. Each value lies midway between the converged points at tt and at ss, -40 C, 1.14 V, within 0.06 V of both.

The readings are the same points as before. UP alone, DN alone, both halves and neither are read at tails of 0.5 to 0.85 V in 0.05 V steps, and the DAC's tail current at 0.7 V with the copy idle.

## 6. Runs

Each corner was run before the change (head d0e67e6) and after it (head 042ab67) with `signoff sim signoff/ovesta.toml charge_pump --corner C --samples 0 -j 1`, schematic, on this machine shared with other runs (7 to 9 runnable processes on 8 cores). The following table gives each run's wall time from its log, the number of points at which Newton failed and gmin stepping started, and the number of transient starts. Before the change every gmin stepping at -40 C failed and went on to source stepping. After it the one gmin stepping at ss, -40 C completed.

| Run | Before: time | gmin steppings | transient starts | After: time | gmin steppings | transient starts |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 125 s | 22 | 0 | 31 s | 0 | 0 |
| tt, -40 C, 1.14 V | 139 s | 23 | 4 | 30 s | 0 | 0 |
| tt, 125 C, 1.14 V | 70 s | 22 | 0 | 29 s | 0 | 0 |
| ss, 125 C, 1.14 V | 78 s | 22 | 0 | 31 s | 0 | 0 |
| ss, -40 C, 1.14 V | 613 s | 131 | 9 | 31 s | 1 | 0 |
| ff, -40 C, 1.26 V | 117 s | 22 | 2 | 27 s | 0 | 0 |
| ff, -40 C, 1.14 V | 114 s | 22 | 0 | 26 s | 0 | 0 |
| ff, 125 C, 1.14 V | 53 s | 22 | 0 | 31 s | 0 | 0 |

The ss corner runs its 125 C end twice, because it is also the corner's own point. The bench's CPU time per corner (GNU `time` over `signoff sim`, three runs) fell from 335, 764 and 282 s to 91, 92 and 85 s at tt, ss and ff.

At the crossing ss_cold_bcs (`signoff sim bench/crossings.toml charge_pump --corner ss_cold_bcs --at temp=-40 --samples 0 -j 1`, after the change only) the two runs took 51 and 56 s. Each went through source stepping four times in the DC sweep and took no transient start. Its figures are 0.795% mismatch and a least follower ratio of 0.886 in range 3, as recorded in section 3 and in the note on the cold follower.

## 7. Figures before and after

The runs that took the transient start gave wrong figures, which the change corrects. The following table gives them from the same runs as section 6.

| Run | Figure | Before | After |
|---|---|---|---|
| ss, -40 C, 1.14 V | `follower_ratio_r0` | 0.791 | 1.133 |
| ss, -40 C, 1.14 V | `follower_ratio_min` | 0.791 | 1.025 |
| ss, -40 C, 1.14 V | `itail_ua_r1` | 204.4 | 308.0 |
| ss, -40 C, 1.14 V | `dn_ua_r2` | 103.9 | 159.9 |
| ss, -40 C, 1.14 V | `mismatch_max_pct` | 1.02252 | 1.02318 |
| ss, -40 C, 1.14 V | `reset_charge_fc` | -0.794 | -0.487 |
| ss, -40 C, 1.14 V | `power_uw` | 164.0 | 271.4 |
| tt, -40 C, 1.14 V | `itail_ua_r0` | 202.6 | 263.5 |
| tt, -40 C, 1.14 V | `mismatch_max_pct` | 1.10157 | 1.10157 |
| tt, -40 C, 1.14 V | `reset_charge_fc` | -0.037 | 0.267 |
| tt, -40 C, 1.14 V | `power_uw` | 258.5 | 356.6 |
| ff, -40 C, 1.26 V | `follower_ratio_r0` | 1.328 | 1.291 |
| ff, -40 C, 1.26 V | `mismatch_high_pct_r0` | 1.003 | -0.213 |
| ff, -40 C, 1.26 V | `mismatch_max_pct` | 1.05478 | 1.05478 |

At the points that converged before, `mismatch_max_pct` is unchanged to the printed digits at tt (1.34358%), ss (1.84458%) and ff, -40 C, 1.14 V (1.13472%). At 125 C, 1.14 V it moved from 2.03593 to 2.03587% at tt and from 2.4756 to 2.47554% at ff. The other figures of those points moved by less than 1e-3 of their value. The largest moves are in the `mismatch_high_pct` and `mismatch_low_pct` of single ranges, which are small differences of two currents of 80 to 300 uA (-0.327263 to -0.326951% in range 0 at tt), and in `follower_ratio_r2` at tt, 125 C (1.30511 to 1.30431). The reset charge moved by 2e-4 of its value at most (0.79137 to 0.79152 fC at ff, -40 C, 1.14 V). Three things move these digits. The shunts carry up to 1 pA a node, which alone moved the DC copy's UP current at ss, 125 C by 1.2e-5 of its value in a single operating point. The PFD and the transient copy now sit in reset during the DC sweep rather than at the leakage balance of section 2, which changes the gate current that the copies draw through the bias's filter resistors. And every point now starts from its neighbour, so Newton stops at another place within its tolerance (`reltol` 1e-3).

## 8. Conclusion

Met. No run at tt, ss or ff, with the temperature ends at 1.14 V, takes the transient start, and only ss, -40 C, 1.14 V needs gmin stepping, once. Each run takes about 30 s on a shared machine. The crossing ss_cold_bcs still needs source stepping at four points of its sweep, with no transient start.
