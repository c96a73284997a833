# Closed loop and model at the crossings

## 1. Design

The `model` bench (`bench/model.py`) measures the blocks at one corner and
runs the loop model on their figures: it picks the range and band that
calibration would pick for 1000 MHz (N = 8), interpolates the code of lock
from ring runs on the real bias and DAC, reads kvco, the DAC's LSB, both pump
currents and the PFD's reset pulse, takes the sampler's threshold from the
detector bench's deck, and then gives the phase margin, the bandwidth, the
lock time and the jitter estimate. The `loop` bench (`bench/loop.py`) makes
the same block measurements for its preset and then runs the whole core on
transistors with `pll_control` in d_cosim for 128 reference cycles, starting
with `div` 1 ns late at the detector inputs.

The benches ran once at the crossings of `bench/crossings.toml` named in the
tables below. That file includes `signoff/ovesta.toml`, so it serves both
benches at its four crossings of 1.14 V without entries of its own:

```
signoff sim bench/crossings.toml model --corner C
signoff sim bench/crossings.toml loop --corner C
```

Every figure here comes from the extracted ring with every other block on its
schematic. The rows of the model bench (`jitter`, `phase_margin`,
`bandwidth`, `lock_time`) are printed at a crossing as at any corner. The
jitter row is specified at tt alone and is shown for information.

## 2. Model

The table gives the operating point that the model's block runs chose and
the model's figures at each crossing, with the corners of CI for comparison
(`signoff sim signoff/ovesta.toml model --corner C`). The gap is the
sampler's threshold less the PFD's zero, which the model takes as its
sampler offset.

| Run | Range/band | Code of lock | `tail` (V) | beta UP/DN | Gap (ps) | Phase margin (deg) | Bandwidth (MHz) | Lock (us) | Jitter (ps) | Bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2/12 | 516.5 | 0.771 | 0.245/0.242 | -6.21 | 65.4 | 6.14 | 2.38 | 6.56 | 547 |
| ss | 3/4 | 540.9 | 0.801 | 0.234/0.213 | -7.01 | 64.8 | 5.51 | 2.45 | 7.05 | 587 |
| ff | 1/10 | 525.8 | 0.701 | 0.249/0.249 | -5.24 | 68.1 | 6.23 | 2.14 | 6.71 | 647 |
| ss_cold_bcs | 2/15 | 507.0 | 0.868 | 0.257/0.235 | not taken | 65.2 | 6.03 | 2.17 | 2.79 | 440 |
| ss_cold_wcs | stopped in the block runs | | | | | | | | | 79 |
| ff_hot_bcs | 1/7 | 500.2 | 0.628 | 0.221/0.222 | -7.93 | 64.6 | 5.65 | 2.28 | 7.74 | 472 |
| ff_hot_wcs | 3/18 | 507.0 | 0.679 | 0.221/0.218 | -8.79 | 64.3 | 5.57 | 2.29 | 6.36 | 477 |

Every row of the model bench holds at the crossings where it ran to the end.
At `ss_cold_wcs` the bench stopped on the operating point of its ring run at
range 1, band 16 and code 512, as the note "Model bench: ring operating point
lost at ss, -40 C, 1.14 V, worst-case passives"
(`doc/failures/model-ring-operating-point-cold.md`) records. The run at
`ss_cold_bcs` came first, before the model took the detector's gap as its
sampler offset and before the buffers, divider and detectors joined the
jitter estimate, so its offset is zero and its jitter lacks those terms
(0.24 ps together at tt). Its jitter is low because the ring's sensitivity
function came out with an rms of 0.19 and a dc of -0.13, against 0.67 and
0.33 at tt, which cuts the ring's terms to 0.44 and 0.47 ps. That shape was
not examined further. At `ff_hot_bcs` the bias and ring flicker grow with the
temperature, to 3.87 and 5.35 ps.

## 3. Closed loop

The table gives the closed loop at the two crossings where its blocks were
the furthest from their corners: cold with best-case passives, where `tail`
sits at 0.867 V at 1000 MHz and the pump's pull was weakest, and hot with
best-case passives.

| Crossing | Preset (range/band/code) | Locked | Mean phase error (ps) | Deviation (ps) | Code move (LSB) | Reversals of `early` | Spur (dBc) | Step mismatch (%) | Power (mW) | Loop run (s) | Bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 2/15/507 | stopped before the loop ran | | | | | | | | | 315 |
| ff_hot_bcs | 1/7/501 | 1 | +0.52 | 1.61 | 0 | 15 | -66.2 | 5.43 | 3.80 | 1028 | 1341 |

At `ff_hot_bcs` the loop settled by cycle 18 from a first error of 971 ps,
held its code at 501 over the last 32 cycles and met every row of the loop
bench, with the model's step response within 5.43% of the transistors'.

At `ss_cold_bcs` the bench stopped before the closed loop ran, after 5.3
minutes. Its preset was range 2, band 15 and code 507 (settled code 507.10,
reset shift 0.09 code), with `tail` at 0.867 V. In the opening run that times
the first divided edge, the PFD's DN flip-flop was set from the start by the
high `div` that the divider's initial state gives, the pump sank its DN
current from `tail` for 10 ns, and the ring ran at about 760 MHz, so `div`
first rose at 10.95 ns, after the probe edge at 10.5 ns. The note "Loop
bench: DN set from the start at ss, -40 C, 1.14 V, best-case passives"
(`doc/failures/loop-crossing-start-dn.md`) gives the waveforms and the fix
that the bench needs.

## 4. Open items

The loop has not locked at a cold crossing. Its bench stops at `ss_cold_bcs`
until its opening state is mended, and it was not run at `ss_cold_wcs` or
`ff_hot_wcs`. The loop bench compares the transistors with the model at a
sampler offset of zero, while the model bench now takes the measured gap.
The model has no figures at `ss_cold_wcs`. The model's sensitivity function
at `ss_cold_bcs` differs in shape from every
other run and has not been examined.
