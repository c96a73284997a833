# Model bench over its time

The `model` bench makes the block runs and the loop model at every corner,
and at tt it also makes the jitter estimate. The plan gives it at most 6
minutes a corner for the block runs and the model, and at most 12 minutes at
tt for the jitter estimate's kicks and `.noise`, on one idle core. The bench
keeps within both shares at every corner. It still ends CI late, because the
`pump_mirror` fault reruns the whole bench at tt, ss and ff after the
specification check, and in the CI run the tt rerun (477 s) closed CI at
30 minutes 14 seconds against the 30 minutes that CI aims at. The aim was a
tt run of about 300 s on the shared machine with every printed figure
unchanged. It was not reached.

## 1. Where the time goes at tt

The table gives the parts of one run at tt before the changes, from
`signoff sim signoff/ovesta.toml model --corner tt --samples 0 -j 1` (extracted
ring, every other block schematic), on the shared 8-core machine. Each part
is read from the times of the files in the run folder, and the whole from
the bench's own `bench_cpu_seconds`.

| Part | Time (s) |
|---|---|
| Block runs (ten ring runs, two operating points, tail currents, PFD, detector deck) | 180 |
| Loop model | 1 |
| Sensitivity transient (24 kicks, 111 ns at 5 ps) | 173 |
| Ring `.noise` at 12 held points | 2 |
| Reading the twelve noise plots | 13 |
| Tail `.noise` | 1 |
| Edge runs (30 held points and the detector transient) | 14 |
| Whole bench (CPU) | 384 |

The block runs belong to the block measurements and were not changed. The
sensitivity transient takes 22503 time points, so its step stays at the
5 ps maximum except at the kicks' breakpoints. On a 15 ns cut of the same
deck (`rusage all`) no time point was rejected, each took 3.1 Newton
iterations, device evaluation took 22.5 s of the 24.6 s transient, and the
operating point, which then needed gmin stepping, took about 5 s. `.option klu`
gave 31.6 s of CPU against 30.7 s on that cut. The kit buffer on `div_raw`
and the PFD and sampler on `div` add 14% to the transient (193 s against
166 s without them, two runs side by side).

## 2. Changes

Three changes leave every row figure as it was:

- The reading of the noise plots searched every device name against every
  other for its total, about 3300 names a plot. It now looks up each name's
  prefixes in a set, which takes 10 ms a plot instead of 1.04 s and returns
  the same devices.
- The kit buffer on `div_raw` and the PFD and sampler on `div` have left the
  sensitivity transient. The divider, with those loads, is run again over
  the transient's last two reference periods from the recorded `clk_div`,
  which takes about 6 s. The divider stays in the transient as the load of
  its buffer. The replay's clock is a behavioural source, because a PWL
  source's breakpoints took the replay to 14480 time points (20 s) against
  3208.
- The sensitivity transient finds its operating point by source stepping,
  with gmin stepping as the fallback. On a two-step cut of the deck this took
  285 iterations and 1.6 s against 2402 and 6.5 s, and every node voltage of
  the start agreed to the 1 uV that the log prints.

The edge sources on the divided path move by up to 0.002 ps, because their
edges now come from the replay. The table gives the bench before and after
the changes, both from the command of section 1. The after run shared the
machine at a load average of 6 to 8, which slows every part. A second run
of the same code at the same load gave the same figures in 314 s of CPU
(154 s of block runs and 158 s of estimate).

| Figure | Before | After |
|---|---|---|
| `pm_deg` | 63.06 | 63.06 |
| `bandwidth_mhz` | 6.120 | 6.120 |
| `lock_us` | 2.024 | 2.024 |
| `jitter_ps` | 6.071 | 6.071 |
| `jitter_ring_white_ps`, `jitter_ring_flicker_ps` | 2.243, 4.252 | 2.243, 4.252 |
| `jitter_tail_bias_ps`, `jitter_tail_dac_ps`, `jitter_tail_pump_ps` | 3.120, 1.769, 0.181 | 3.120, 1.769, 0.181 |
| `jitter_buffer_out_ps`, `jitter_buffer_div_ps` | 0.117, 0.107 | 0.117, 0.108 |
| `jitter_divider_ps`, `jitter_kit_buffers_ps` | 0.134, 0.069 | 0.136, 0.070 |
| `jitter_pfd_ps`, `jitter_sampler_ps` | 0.080, 0.025 | 0.080, 0.025 |
| `jitter_bang_bang_ps`, `jitter_delta_sigma_ps` | 0.272, 0.847 | 0.272, 0.847 |
| Block runs, CPU (s) | 180 | 176 |
| Sensitivity transient (s) | 173 | 141 |
| Jitter estimate, CPU (s) | 203 | 166 |
| Whole bench, CPU (s) | 384 | 343 |

Because the load differs between the two runs, the estimate alone was also
run twice side by side on the parameters of the run before. The old code
took 219 s of CPU and the code with the first two changes 183 s, and source
stepping saves about 5 s more. The changes take about 40 s, a fifth, off the
estimate, which would leave the run before near 345 s. The ss and ff runs
make no jitter estimate and did not change.

The fault's rerun was tried once on the same machine, with
`tests/faults/pump_mirror.patch` applied, `make cells` and the command of
section 1. It took 352 s of CPU at tt, against 477 s of wall time in the CI
run, source stepping found the start of its sensitivity transient, and the
bandwidth row failed at 13.779 MHz as the fault requires.

## 3. Attempts on the sensitivity transient

Three ways to shorten the transient were tried on the parameters and
operating point printed by the run before the changes. The estimate was run
outside the bench by a script in the build folder that calls
`model.jitter.estimate` with the bench's own edges, and it repeated the
bench's 6.071 ps exactly when nothing was changed. Each shortening moved the
total by far more than 0.05 ps. The table gives the result of each.

| Change to the sensitivity run | Total (ps) | Ring white (ps) | Ring flicker (ps) | Tail, bias (ps) |
|---|---|---|---|---|
| None (the bench) | 6.071 | 2.243 | 4.252 | 3.120 |
| Tail and dump started at the preset's 0.7704 V instead of 0.75 V | 5.934 | 2.169 | 4.120 | 3.088 |
| 4 ns of settling before the kicks instead of 10 ns | 5.646 | 2.329 | 3.653 | 3.020 |
| Both | 5.179 | 2.052 | 3.196 | 2.906 |
| Edges after each kick kept up to 3.55 periods (refit of the bench's run) | 5.877 | 2.206 | 4.027 | 3.075 |
| Up to 3.05 periods, as kicks three periods apart would give | 5.702 | 2.141 | 3.839 | 3.034 |
| Up to 2.55 periods | 5.172 | 2.164 | 3.110 | 2.904 |
| The last kick's edges cut at 4.05 periods, as the others are | 6.147 | 2.287 | 4.325 | 3.138 |

The refits change nothing but the edges that enter the fit, so that a
shorter kick spacing is judged without a new transient. The moves come from
the flicker term, that is from the sensitivity's dc value. After some kicks
the edges still drift by up to 150 fs a period three periods later, against
steps of 0.19 to 3.41 ps, and with both start changes the mean of `tail` sat
about 0.25 mV higher through the whole run. The note "ring: drift after the
start and a biased tail mean in short runs" (section 1) found a slow
settling of the ring's period that was not traced to a node, and the drift
here is consistent with it. The estimate is therefore not settled in the
length, spacing or start of its transient, and none of them can be cut
without moving `jitter_ps`. A nodeset from the bias, DAC and pump alone did
not spare the operating point its gmin stepping, which source stepping now
avoids (section 2).

## 4. What is left

With 180 s of block runs, a tt run of 300 s would leave 120 s for the jitter
estimate, whose transient alone still takes about 140 s. The remaining ways
to a shorter run are outside the estimate's own files:

- The ten ring runs of the block measurements take 13 to 15 s each at every
  corner.
- The edge runs make 30 held points, each a separate simulator start of
  about 0.4 s. One deck a block with the points stepped by `alter`, as the
  ring's noise runs do, would save most of their 13 s.

A settled sensitivity run would most likely need more time, not less, and
would move `jitter_ps`.
