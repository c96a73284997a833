# Loop equilibrium moved with the time step

## 1. Observation

With a 20 ps maximum step, the `loop` bench and the same bench with the
maximum step halved (`loop_halved`) settled along different paths. The spur
moved by 11.87 dB at tt, 4.78 dB at ff (both on the 64-cycle deck) and
11.35 dB at ss (84 cycles), against the 1 dB rule. The halved runs at tt
and ss were not locked, because the integral path was still walking down
through the lock window, and their mean phase error lay 3 to 10 ps below
that of the normal runs. A static phase error and a lock verdict that move
by the size of the lock rule's 10 ps with the step are numerical results,
not the loop's.

## 2. Cause

The ring's period carries an integration error of the trapezoidal rule,
which grows as the square of the step. The preset's ring runs and the
closed loop took different steps, so the loop started LSBs away from the
code at which its own ring locks, and at gear 5 the integral path moves
only 2^-5 LSB a cycle.

1. The preset's ring decks have no XSPICE models and stepped at their
   20 ps maximum (19.3 to 19.9 ps on average). The closed loop contains the
   bridges and `d_cosim`, which make ngspice reduce `trtol` to 1 whatever
   the deck sets ("Reducing trtol to 1 for xspice 'A' devices" in every
   closed-loop log), so its steps were set by the truncation error and
   averaged 12.3 to 13.5 ps. Its ring therefore ran about 1 LSB faster than
   the preset assumed, and the normal runs ended 1 LSB below their preset
   at tt and ss.
2. The halved mode halved the step of the closed loop only. Its preset was
   still taken at 20 ps, so its loop started a further 1.1 to 2.1 LSB above
   its lock code. The `trtol` of 3.5 that it set had no effect on the
   closed loop, for the reason above.

Until the integral path has walked the difference off, the proportional
path holds it as a static phase error of (LSB / f_out) T_ref / β, which is
11.4 ps an LSB at tt, 11.2 ps at ss and 12.3 ps at ff, and the pump then
acts in every reference cycle, which raises the spur at the reference's
first harmonic.

The `ring_step` bench of `bench/transistors.toml` shows the first part
(`signoff sim bench/transistors.toml ring_step --corner C`, extracted ring,
other blocks schematic, with the 14-unit pump). It takes the preset as the bench took it at 20 ps,
then runs the preset's ring with the PFD resetting every cycle at several
steps, and the whole loop deck with the pump idle and the DAC frozen. The
table gives the frequencies in MHz at the preset code, where the DAC LSB is
0.356 MHz (tt), 0.302 MHz (ss) and 0.380 MHz (ff).

| Run | tt | ss | ff |
|---|---|---|---|
| Ring, PFD resetting, 20 ps, `trtol` 7 | 999.9668 | 999.9827 | 999.8137 |
| Ring, PFD resetting, 10 ps, `trtol` 3.5 | 1000.5712 | 1000.6051 | 1000.2441 |
| Ring, PFD resetting, 5 ps, `trtol` 1.75 | 1000.7156 | 1000.7602 | 1000.3749 |
| Ring, PFD resetting, 10 ps, `trtol` 7 | 1000.5712 | 1000.6051 | 1000.2392 |
| Ring, PFD resetting, 20 ps, `trtol` 1 | 1000.1706 | 1000.1986 | 999.9560 |
| Loop deck, pump idle, 20 ps, `trtol` 7 | 999.9456 | 999.8612 | 1000.0529 |
| Loop deck, pump idle, 10 ps, `trtol` 3.5 | 1000.4987 | 1000.4891 | 1000.5701 |
| Ring from 20 to 10 ps (LSB) | +1.70 | +2.06 | +1.13 |
| Ring from 10 to 5 ps (LSB) | +0.41 | +0.51 | +0.34 |

Halving the step from 20 to 10 ps raises the ring's frequency by 1.1 to 2.1
LSB, and halving it again by about a quarter of that, as a second-order
error does. With a maximum step of 10 ps or less the ring deck steps at its
maximum (9.9 to 10.0 ps on average), and `trtol` hardly matters. At 20 ps a
`trtol` of 1 cuts the ring deck's mean step to 12.7 to 16.2 ps and raises
its frequency by 0.4 to 0.7 LSB, which is the direction and about the size
of the 1 LSB by which the closed loop settled below its preset. The whole
loop deck with the pump idle moves by 0.52 to 0.63 MHz from 20 to 10 ps, as
the ring deck does, so the step of the ring and not the other blocks sets
the difference.

## 3. Fix

Every deck of the bench now runs at one maximum step of 10 ps, the preset's
ring runs among them, and the halved mode halves that step for the preset
as well as for the loop. At 10 ps the closed loop steps at its maximum for
most of the cycle (9.0 to 9.8 ps on average over the lock window), so the
preset and the loop see nearly the same ring. The integral path starts at
the preset's code of lock with its fraction in 1/256 LSB, through a
`PRESET_FRACTION` parameter of the `d_cosim` wrapper, so that the normal and
halved runs start alike, however their codes of lock round. The floor deck also failed at ss with
"timestep too small" at the band lines' sources (166 ns into a probe run of
the same deck, at a falling edge of the reference). `.option rshunt=1e12`
let the same deck run past that point and is now set in the loop deck of
every mode. It adds 1 pA a volt at each node. The cause of the collapse was
not isolated.

With these changes (attempt 3 below) halving the step moved the spur by
+0.30, +0.06 and +0.42 dB at tt, ss and ff, and every run locked. The ss
floor run completed at -105.72 dBc. The figures and times are in
"Reference spur: convergence and floor", section 2.

## 4. Attempts

Each attempt ran the `loop` and `loop_halved` benches at tt, ss and ff,
with the extracted ring and every other block on its schematic, through
their make targets (`make build/transistor_runs/BENCH.CORNER.log`, which
runs `signoff sim bench/transistors.toml BENCH --corner CORNER`), all with
the charge pump of 14 units that preceded the present 12. The table
gives the spur of each pair and its change. The mean phase error is that of
the lock window, and a lock of 1 means that both runs were locked.

| Attempt | Corner | Spur (dBc) | Halved (dBc) | Change (dB) | Mean phase error, normal and halved (ps) | Locked |
|---|---|---|---|---|---|---|
| 1. 20 ps, preset at 20 ps in both runs, 64 cycles | tt | -61.84 | -49.97 | +11.87 | -1.585, -9.446 | 0 |
| 1. as above | ff | -53.30 | -48.52 | +4.78 | 0.329, -2.870 | 1 |
| 1. as above, 84 cycles | ss | -60.45 | -49.10 | +11.35 | -2.31, -12.22 | 0 |
| 2. 10 ps in every deck, the preset at each run's own step, integer preset | tt | -67.58 | -67.33 | +0.25 | 0.511, 0.857 | 1 |
| 2. as above | ss | -69.71 | -70.78 | -1.07 | 0.516, 1.009 | 1 |
| 2. as above | ff | -52.08 | -52.62 | -0.54 | -0.159, 0.467 | 1 |
| 3. as 2, with the preset's fraction | tt | -67.62 | -67.32 | +0.30 | 0.554, 0.865 | 1 |
| 3. as above | ss | -70.57 | -70.51 | +0.06 | 0.719, 0.939 | 1 |
| 3. as above | ff | -52.99 | -52.57 | +0.42 | 0.488, 0.420 | 1 |

In attempt 2 both runs of every corner locked, and their mean phase errors
lay within 0.7 ps of each other, against 3 to 10 ps before. The preset code
stayed where the loop locked (508 at tt, 541 at ss) or moved by 1 LSB at ff,
where the code of lock was 501.53 and the preset 502. At ss the spur still
changed by 1.07 dB. The halved ring runs 0.5 LSB faster, so its code of lock
(540.22) rounded to a preset of 540 while the normal run's (540.74) rounded
to 541. The two runs then started 0.22 and 0.26 LSB from their own lock on
opposite sides, and with the lag's wind-up of about 0.7 LSB the normal run
was still unwinding in its lock window. Its spur fell from -64.06 dBc over
cycles 41 to 72 to -69.71 dBc over cycles 53 to 84 (read with
`python3 -m model.lock_report --loop --cycles N`), while the halved run's had nearly
settled (-69.39 and -70.78 dBc). Attempt 3 therefore starts the integral
path at the code of lock with its fraction, so that the rounding no longer
differs between the runs.
