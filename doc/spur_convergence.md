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

RESULTS

## 3. Time

TIME
