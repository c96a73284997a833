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

Only ff ran all three ways. Its `loop` figure is read from the first 64
cycles of the 128-cycle run of the same deck (`signoff sim
bench/transistors.toml loop_transistors --corner ff`, read with `python3
bench/lock_report.py --loop --vdd 1.26 --cycles 64`), because the deck's steps
do not depend on its stop time. The table gives the runs. Every figure comes
from the extracted ring with the other blocks on their schematics.

| Figure | `loop` | `loop_halved` | `loop_floor` |
|---|---|---|---|
| Reference spur (dBc) | -53.30 | -48.52 | -78.89 |
| Harmonic of the reference | 1 | 1 | 2 |
| Locked | 1 | 1 | |
| Mean phase error over cycles 33 to 64 (ps) | 0.329 | -2.870 | |
| Deviation (ps) | 3.084 | 6.728 | |
| Final code | 502 | 501 | 502 (held) |
| Closed-loop CPU time a cycle (s) | 12.16 | 11.81 | 6.65 |

Halving the step moved the ff spur by 4.78 dB, so it has not converged by
the 1 dB rule, although both figures meet the -35 dBc row with 13 dB to
spare. The halved run's phase error lies 3 to 7 ps below the normal run's
from cycle 17 to cycle 40, while the lag decays and the code dithers between
501 and 503, and its mean over the window is 3.2 ps lower. The spur sits at
the reference's first harmonic in both runs, and the two loops settle along
different paths, so the change may come from the loop's trajectory and not
from the timing of the edges alone. The floor of -78.89 dBc lies 25 dB under
both figures. The halved run cost about the same CPU time a cycle as the
normal one.

At tt and ss the halved and floor benches were not run in the time
available. The first 64 cycles of the 128-cycle runs give the normal spur
there, -61.84 dBc at tt and -53.32 dBc at ss, where the loop is still
slewing (see "Integral path still slewing at the end of 64 cycles at ss").
