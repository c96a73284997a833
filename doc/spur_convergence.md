# Reference spur: convergence and floor

## 1. Design

The `loop` bench reads the reference spur (`spur_dbc`) from the rising edges
of `clk_out` over the last 32 of its 64 cycles, each edge interpolated
linearly between time points. The reference's breakpoints restart the step
pattern every cycle, so an error of the time step can repeat each cycle and
land in the spur's bins. `make spur-convergence` shows whether the figure has
converged, by running the same deck from the same preset three ways at each
corner. Each is a bench of `bench/transistors.toml`, which includes
`signoff/ovesta.toml` and triples its time-outs.

The table lists the three benches.

| Bench | Command | Deck |
|---|---|---|
| `loop` | `python3 bench/loop.py` | the loop bench, 20 ps maximum step, `trtol` 7 |
| `loop_halved` | `python3 bench/loop.py --mode halved` | the same deck with a 10 ps maximum step and `trtol` 3.5 |
| `loop_floor` | `python3 bench/loop.py --mode floor` | the same deck with `pump_enable` low and the DAC lines held at the preset code, 40 cycles |

Halving both the maximum step and the truncation tolerance halves the step
at the edges, which the truncation error and not the maximum step sets in
this deck. The spur is taken as converged where halving moves it by less
than 1 dB. The floor deck keeps the reference, the breakpoints, the sampler
and the extracted ring at the lock band, but nothing acts on `tail`, so its
spur is what the simulation and the measurement give on their own. It runs
40 cycles because nothing settles after the ring's start.

The target runs `signoff sim bench/transistors.toml BENCH --corner C` for each
bench and corner, and prints a table of the spur, the halved spur, their
difference and the floor.

## 2. Results

The three benches ran at tt and ff. At tt the `loop` figure is the loop
bench's own run (`signoff sim bench/transistors.toml loop --corner tt`). At
ff it is read from the first 64 cycles of the 128-cycle run of the same deck
(`signoff sim bench/transistors.toml loop_transistors --corner ff`, read with
`python3 bench/lock_report.py --loop --vdd 1.26 --cycles 64`), because the
deck's steps do not depend on its stop time; at tt that reading matches the
bench's own run to the last digit printed. Every figure comes from the
extracted ring with the other blocks on their schematics.

The table gives the spur and the loop's state over the lock window.

| Figure | tt `loop` | tt `loop_halved` | tt `loop_floor` | ff `loop` | ff `loop_halved` | ff `loop_floor` |
|---|---|---|---|---|---|---|
| Reference spur (dBc) | -61.84 | -49.97 | -90.56 | -53.30 | -48.52 | -78.89 |
| Harmonic of the reference | 1 | 1 | 2 | 1 | 1 | 2 |
| Locked | 1 | 0 | | 1 | 1 | |
| Mean phase error over cycles 33 to 64 (ps) | -1.585 | -9.446 | | 0.329 | -2.870 | |
| Deviation (ps) | 4.411 | 6.117 | | 3.084 | 6.728 | |
| Reversals of `early` | 8 | 0 | | 8 | 8 | |
| Final code | 509 | 509 | 510 (held) | 502 | 501 | 502 (held) |
| Model against transistors (%) | 4.44 | 7.52 | | 6.82 | 9.22 | |
| Closed-loop CPU time a cycle (s) | 9.91 | 10.65 | 6.06 | 12.16 | 11.81 | 6.65 |

Halving the step moved the spur by 11.87 dB at tt and 4.78 dB at ff, so
neither figure has converged by the 1 dB rule, although all four meet the
-35 dBc row. The halved runs settle along different paths. Their phase
error lies 3 to 8 ps below the normal runs' once the lag has decayed, and at
tt the halved loop is not locked after 64 cycles, because `early` stays high
over the whole window while the code walks down. The spur sits at the
reference's first harmonic in every closed-loop run, so its change follows
the loop's trajectory and not the timing of the edges alone. The floor lies
29 dB (tt) and 25 dB (ff) under the closed-loop figures. The halved runs
cost about the same CPU time a cycle as the normal ones.

The static phase error of the transistor loop therefore depends on the time
step by several picoseconds, which is of the size of the lock rule's 10 ps,
and the lock verdict at 64 cycles depends on it as well.

## 4. ss on the 84-cycle deck

The ss corner was run later, with the bench at 84 cycles
(`make build/transistor_runs/loop.ss.log build/transistor_runs/loop_halved.ss.log
build/transistor_runs/loop_floor.ss.log`, the targets of
`make spur-convergence`, extracted ring, other blocks schematic). The normal
deck was locked with -60.45 dBc, a mean phase error of -2.31 ps and 6
reversals of `early`, as in the CI run. The halved deck read -49.10 dBc,
11.35 dB higher, and was not locked (mean -12.22 ps, no reversal in its lock
window). The floor run stopped at 163.6 ns, when ngspice found its time step
too small at the band lines' sources (`vband2#branch`), so ss has no floor.
The spur has not converged at any of the three corners, and the list keeps
it as `spur_convergence`.
