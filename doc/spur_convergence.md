# Reference spur: convergence and floor

## 1. Design

The `loop` bench reads the reference spur (`spur_dbc`) from the rising edges
of `clk_out` over the last 32 of its 84 cycles, each edge interpolated
linearly between time points. `make spur-convergence` shows whether that
figure has converged, by running the whole bench three ways at each corner,
each as a bench of `bench/transistors.toml`, which includes
`signoff/ovesta.toml` and triples its time-outs. Every run uses the
extracted ring with the other blocks on their schematics.

The table lists the three benches.

| Bench | Command | Decks |
|---|---|---|
| `loop` | `python3 bench/loop.py` | the loop bench, 10 ps maximum step |
| `loop_halved` | `python3 bench/loop.py --mode halved` | the same bench with a 5 ps maximum step in every deck, the preset's ring runs included |
| `loop_floor` | `python3 bench/loop.py --mode floor` | the same decks at 10 ps, with `pump_enable` low and the DAC lines held at the preset code for 40 cycles |

The closed-loop deck contains XSPICE bridges and `d_cosim`, so ngspice
reduces its `trtol` to 1 whatever the deck sets, and the `trtol` of 7 (3.5
when halved) acts on the ring decks and the floor deck alone. At a 10 ps
maximum the closed loop steps at its maximum over most of the cycle, and
exactly at it where `clk_out` crosses mid-supply at tt and ss, so halving
the maximum halves the step at the edges. The spur is taken as converged
where halving moves it by less than 1 dB and both runs lock.

The ring's period carries an integration error that grows as the square of
the step, about 0.2 MHz (0.5 LSB) at 10 ps. The preset therefore runs its
ring decks at the bench's own step, and the integral path starts at the
preset's code of lock with its fraction (`preset_fraction`, in 1/256 LSB),
so that each run starts as far from its own lock as the other. The note
"Loop equilibrium moved with the time step" gives the cause and the earlier
attempts.

The floor deck keeps the reference, the breakpoints, the sampler and the
extracted ring at the lock band, but nothing acts on `tail`, so its spur is
what the simulation and the measurement give on their own. It runs 40
cycles because nothing settles after the ring's start.

## 2. Results

The three benches ran at tt, ss and ff through the per-corner targets of
`make spur-convergence` (`make build/transistor_runs/BENCH.CORNER.log`, which
runs `signoff sim bench/transistors.toml BENCH --corner CORNER`), extracted
ring, other blocks schematic. Every run was made with the charge pump of 14
units, before it was cut to 12. Section 5 gives the same runs on the
present pump. The floor runs were made before the preset
took its fraction, which leaves the floor deck unchanged, because that deck
holds the DAC at the rounded preset code and runs no logic.

The table gives the spur of each bench and corner, and whether the normal
and halved runs were locked.

| Corner | Spur (dBc) | Halved (dBc) | Change (dB) | Floor (dBc) | Locked, normal and halved |
|---|---|---|---|---|---|
| tt | -67.62 | -67.32 | +0.30 | -103.63 | 1, 1 |
| ss | -70.57 | -70.51 | +0.06 | -105.72 | 1, 1 |
| ff | -52.99 | -52.57 | +0.42 | -101.55 | 1, 1 |

Halving the step moves the spur by less than 1 dB at every corner, and both
runs lock, so the figure has converged by the plan's rule. The floor lies
35 to 49 dB below the closed-loop spur. The next table gives the lock window
of each closed-loop run. The step is the mean time step over the lock
window and over the steps that hold the rising edges of `clk_out` in the
spur record.

| Figure | tt | tt halved | ss | ss halved | ff | ff halved |
|---|---|---|---|---|---|---|
| Code of lock from the preset | 507.97 | 507.59 | 540.74 | 540.22 | 501.53 | 501.17 |
| Final code | 509 | 508 | 541 | 541 | 501 | 500 |
| Mean phase error (ps) | 0.554 | 0.865 | 0.719 | 0.939 | 0.488 | 0.420 |
| Deviation (ps) | 1.744 | 3.359 | 1.647 | 0.782 | 3.577 | 2.011 |
| Reversals of `early` | 17 | 5 | 13 | 21 | 18 | 15 |
| Code move (LSB) | 1 | 0 | 0 | 1 | -1 | -1 |
| Harmonic of the spur | 1 | 1 | 2 | 2 | 1 | 1 |
| Model against transistors (%) | 2.78 | 2.80 | 1.56 | 1.60 | 6.25 | 6.14 |
| Step over the lock window (ps) | 9.41 | 4.96 | 9.81 | 4.96 | 8.95 | 4.96 |
| Step at the `clk_out` edges (ps) | 10.00 | 5.00 | 10.00 | 5.00 | 8.10 | 5.00 |

The mean phase errors of each pair lie within 0.4 ps of each other, where
they differed by 3 to 10 ps with the 20 ps deck. At ff the truncation error
cuts the step at the output edges to 8.10 ps in the normal run, so halving
the maximum gives 0.62 of that step there rather than a half. The spur at ss
is still falling at the end of the run, from -66.86 dBc over cycles 41 to 72
to -70.57 dBc over cycles 53 to 84 (`python3 -m model.lock_report --loop
--vdd 1.14 --cycles 72` on the run's `loop.txt`), as the integral path
unwinds the lag's wind-up. Both ss runs unwind alike from the fractional
preset, so the bench keeps its 84 cycles. With the record cut at 72
cycles the ss pair differs by 2.26 dB.

## 3. Time

The table gives the time of each run from GNU `time` in the make target,
with a load average of 4 to 7 on 8 cores shared with other work. The
closed-loop CPU time a cycle is the bench's own `cycle_cpu_seconds`.

| Bench | Corner | Preset CPU (s) | Closed loop CPU a cycle (s) | User and system (s) | Wall (min:s) |
|---|---|---|---|---|---|
| `loop` | tt | 181 | 7.63 | 841 | 14:09 |
| `loop` | ss | 191 | 6.63 | 767 | 12:55 |
| `loop` | ff | 176 | 7.90 | 859 | 14:23 |
| `loop_halved` | tt | 273 | 11.09 | 1232 | 20:37 |
| `loop_halved` | ss | 330 | 11.80 | 1350 | 22:42 |
| `loop_halved` | ff | 247 | 10.71 | 1173 | 19:37 |
| `loop_floor` | tt | 178 | 7.61 | 500 | 8:22 |
| `loop_floor` | ss | 204 | 6.96 | 501 | 8:27 |
| `loop_floor` | ff | 199 | 7.01 | 494 | 8:18 |

The `loop` bench fits 15 minutes a corner by 37 to 125 s on this machine.
Its time is that of the 20 ps bench within the scatter of the load: the
closed loop at 10 ps steps at its maximum, where the 20 ps deck took the
truncation error's 12 to 14 ps steps, and the preset's ring runs cost about
a fifth more. The tt bench of attempt 2 in the note, which differed only in
its integer preset, took 939 s at a load average of about 6, so the margin
depends on the machine's load, as the CI runs have shown.

## 4. The loop bench on the 12-unit pump

The `loop` bench ran once more at each corner on the present charge pump of
12 units (`signoff sim bench/transistors.toml loop --corner CORNER`,
extracted ring, other blocks schematic, load average about 5). The table
gives its lock window and time.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code of lock from the preset | 508.14 | 541.26 | 501.44 |
| Final code | 509 | 541 | 501 |
| Locked | 1 | 1 | 1 |
| Mean phase error (ps) | 0.657 | 0.858 | 0.747 |
| Deviation (ps) | 1.408 | 2.650 | 2.714 |
| Reversals of `early` | 28 | 12 | 8 |
| Code move (LSB) | 0 | 0 | 0 |
| Reference spur (dBc) | -58.89 | -56.32 | -50.83 |
| Model against transistors (%) | 1.82 | 2.39 | 5.88 |
| Preset CPU (s) | 178 | 193 | 188 |
| Closed loop CPU a cycle (s) | 6.08 | 5.27 | 6.84 |
| User and system (s) | 708 | 653 | 782 |
| Wall (min:s) | 11:51 | 10:57 | 13:05 |

The loop locks at every corner, and the spur is 2 to 14 dB higher than with
the 14-unit pump.

## 5. Convergence on the 12-unit pump

`make -j 9 spur-convergence` ran all nine benches on the 12-unit pump, with
the decks of this head (extracted ring, other blocks schematic, a load
average of 7 to 12 on 8 cores). The normal runs repeat the figures of
section 4 to the last digit printed. The table gives the target's own
summary with the lock windows beside it.

| Figure | tt | tt halved | ss | ss halved | ff | ff halved |
|---|---|---|---|---|---|---|
| Reference spur (dBc) | -58.89 | -60.07 | -56.32 | -58.78 | -50.83 | -49.88 |
| Change on halving (dB) | | -1.18 | | -2.46 | | +0.95 |
| Floor (dBc) | -106.09 | | -101.09 | | -103.79 | |
| Locked | 1 | 1 | 1 | 1 | 1 | 1 |
| Mean phase error (ps) | 0.657 | 0.362 | 0.858 | 0.841 | 0.747 | 0.272 |
| Deviation (ps) | 1.408 | 1.636 | 2.650 | 3.053 | 2.714 | 2.940 |
| Reversals of `early` | 28 | 9 | 12 | 9 | 8 | 14 |
| Final code | 509 | 508 | 541 | 541 | 501 | 500 |
| Model against transistors (%) | 1.82 | 1.84 | 2.39 | 2.00 | 5.88 | 5.66 |
| Step at the `clk_out` edges (ps) | 10.00 | 5.00 | 10.00 | 5.00 | 7.92 | 5.00 |
| User and system time (s) | 756 | 1247 | 686 | 1252 | 840 | 1255 |

Both runs lock at every corner and their mean phase errors lie within
0.5 ps of each other, so the loop's equilibrium no longer depends on the
step. The spur moves by less than 1 dB at ff only. At tt and ss it falls by
1.18 and 2.46 dB on halving, so by the plan's rule the figure has not
converged there, although both runs meet the -35 dBc row by more than
20 dB and the floors lie 45 to 53 dB below them. With the weaker pump the
lock window holds fewer reversals. The spur over 32 cycles probably
follows the phase of the bang-bang limit cycle and the delta-sigma's
fraction in the window, which the two runs reach along slightly different
paths, but that cause has not been isolated. A longer
record may average that out. It was not tried, because the bench has no
time left for more cycles (`spur_convergence` in the open list).
