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
transistors with `pll_control` in d_cosim for 84 reference cycles, starting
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
the model's figures at each crossing, with the corners of the CI run for
comparison. The runs are `make -j3 crossings CROSSING_BENCHES="loop model"`
on the head with the rebuilt DAC, the pump's dump holder and `sg13g2_buf_8`
on `ref` and `div` (logs in `build/crossings/`), and the CI run of the same
head for tt, ss and ff. The model makes its jitter estimate at tt alone, so
at a crossing its two jitter rows are not measured, and that alone makes
`signoff sim` and the make target end with a failure there. The offset is
the sampler's threshold less the PFD's zero that the model takes from the
detector bench's deck, and the charge zero is the pump's zero at the lock
tail from the model's own net-charge runs.

| Run | Range/band | Code of lock | `tail` (V) | beta UP/DN near lock | Offset (ps) | Charge zero (ps) | Phase margin (deg) | Bandwidth (MHz) | Lock (us) | Lock from calibration (us) | Bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2/9 | 510.31 | 0.760 | 0.386/0.362 | -2.75 | 0.04 | 73.86 | 9.22 | 1.456 | 1.768 | 519 |
| ss | 3/1 | 490.95 | 0.783 | 0.384/0.368 | -6.80 | -5.66 | 75.26 | 9.36 | 1.648 | 2.088 | 172 |
| ff | 1/14 | 502.18 | 0.710 | 0.391/0.411 | -2.04 | 9.06 | 73.89 | 10.74 | 1.368 | 1.736 | 191 |
| ss_cold_wcs | 3/4 | 530.01 | 0.833 | 0.333/0.318 | 7.04 | -10.25 | 70.63 | 8.02 | 1.624 | 1.952 | 194 |
| ss_cold_bcs | 2/11 | 510.11 | 0.856 | 0.317/0.305 | 10.90 | -12.73 | 69.88 | 7.69 | 1.720 | 2.232 | 202 |
| ff_hot_wcs | 3/20 | 501.26 | 0.688 | 0.375/0.368 | -15.71 | 3.51 | 75.09 | 9.38 | 1.528 | 1.832 | 157 |
| ff_hot_bcs | 1/6 | 530.26 | 0.625 | 0.390/0.406 | -13.24 | 13.75 | 75.22 | 10.57 | 1.992 | 2.328 | 154 |

Every row of the model bench that it measures holds at every crossing. The
model's ring found its operating point at ss_cold_wcs, where it had failed
before, with `.option rshunt=1e12` on its ring deck
(`doc/failures/model-ring-operating-point-cold.md`).

## 3. Closed loop

The table gives the closed loop at the four crossings and at the corners of
the CI run. The loop starts with `div` low (the divider in its state just
after `div` falls), so the PFD sees a true first edge at every crossing
(`doc/failures/loop-crossing-start-dn.md`).

| Run | Preset (range/band/code) | Locked | Mean phase error (ps) | Deviation (ps) | Reversals of `early` | Final code | `tail` peak (V) | Spur (dBc) | Model agreement (%) | Power (mW) | Bench (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2/9/505 | 1 | -0.56 | 1.32 | 16 | 506 | 0.810 | -69.90 | 2.95 | 3.02 | 912 |
| ss | 3/1/483 | 0 | -77.46 | 5.59 | 0 | 481 | 0.831 | -36.69 | 21.28 | 2.58 | 817 |
| ff | 1/14/499 | 1 | -0.46 | 2.60 | 11 | 499 | 0.755 | -48.02 | 4.55 | 3.40 | 962 |
| ss_cold_wcs | 3/4/522 | 1 | -4.89 | 5.41 | 5 | 521 | 0.877 | -50.48 | 8.31 | 2.63 | 1609 |
| ss_cold_bcs | 2/12/531 | 0 | -74.62 | 7.49 | 0 | 529 | 0.901 | -39.27 | 19.56 | 3.03 | 1585 |
| ff_hot_wcs | 3/20/496 | 1 | -0.70 | 1.49 | 16 | 495 | 0.740 | -69.66 | 1.06 | 3.02 | 1561 |
| ff_hot_bcs | 1/6/527 | 1 | -0.34 | 1.64 | 10 | 528 | 0.672 | -48.60 | 3.19 | 2.67 | 742 |

The loop locks at tt, ff and three of the four crossings. At ss and at
ss_cold_bcs it does not lock within its 84 cycles: the phase error settles
75 to 86 ps from zero with `early` never reversing while the integral path
walks the code down by 2 LSB, because the preset's code of lock lies about
9 LSB above the one that the closed loop needs. At ss_cold_bcs the loop's
preset also took band 12 where the model took band 11. The note "Loop bench:
no lock at ss on the rebuilt DAC and the held dump"
(`doc/failures/loop-ss-preset-offset.md`) gives the runs. The bench times
at the crossings ran beside the CI run on a loaded machine.

## 4. Open items

The loop's preset at ss and ss_cold_bcs, listed as `lock_transistors` and
`model_agreement` in `signoff/pending`. The `tail` peak of the first UP
pulses reaches 0.901 V at ss_cold_bcs and 0.877 V at ss_cold_wcs, beyond the
0.85 V to which the DAC bench reads its steps; the pump bench reads its
mismatch up to 0.9 V.
