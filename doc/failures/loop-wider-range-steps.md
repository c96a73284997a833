# Loop preset missed lock after the range steps were widened

With range steps of 0.7 to 1.4 the loop bench locked at tt, ss and ff. After
the bias took its wider steps (0.58, 0.9, 1.31 and 1.62 of the unit) the
bench at tt preset code 514 and ended unlocked, with the pump holding a static
error of 40 to 60 ps and `early` low for all 128 cycles. At ss the bench
stopped in the model's block measurement, because the ring run at range 0,
band 16 and code 512 gave too few edges for its nine-period measure.

## 1. Cause at tt

The model takes the code of lock from a quadratic through ring runs at codes
256, 512 and 768. Each of these codes has the six binary bits clear, so the
fit follows the thermometer segments alone. Within a segment the ring rises
faster than the fit, and the quadratic put the code about 8.6 LSB too high.
The table gives the model's ring runs at range 2 and band 16 (tt, schematic,
from `signoff sim signoff/ovesta.toml loop --corner tt`).

| Code | Frequency |
|---|---|
| 256 | 903.326 MHz |
| 506 | 991.852 MHz |
| 512 | 990.943 MHz |
| 538 | 1003.034 MHz |
| 570 | 1014.180 MHz |
| 768 | 1079.622 MHz |

From 512 to 538 the ring gains 0.465 MHz a code, against 0.342 MHz a code
from 256 to 512, and the step from 506 to 512 lowers the frequency. The fit
gave code 538.29, while the ring reaches 1 GHz near code 529.5.

Settling of the bias lines was ruled out with the present cells. Two 120 ns
ring runs at range 2, band 24 and code 514 (tt, schematic), one with the pump
idle and one with the PFD resetting every cycle, held `pbias` within 0.05 mV
and the frequency within 0.05 MHz (0.15 LSB) from 20 ns on. Between 12 and
20 ns the ring still ran about 0.25 MHz fast. The reset pulses of the
reworked pump add 0.17 LSB only.

## 2. Cause at ss

At ss range 0 runs the ring below 555 MHz, so nine periods do not fit between
12 and 30 ns. The range choice treated that run as a fault of the bench,
although it only shows that the range is too slow.

## 3. Fix

The model's ring runs now write their waveform and count the edges after
12 ns. A ring with fewer than ten edges is reported as too slow, with the
bound that its edge count sets, and the range choice never prefers a range
too slow to measure to one that was measured. A band or preset code that is
too slow to measure still stops the model with an error.

The loop bench keeps the model's range, band and rounded code, and runs the
ring at that code for 40 ns, once with the pump idle and once with the PFD
resetting every cycle. Both are measured from 20 ns on. The preset code is
the rounded code plus the detector run's frequency error divided by the
model's LSB (`dac_lsb_hz`).

## 4. Results

The table gives each corner's run of `signoff sim signoff/ovesta.toml loop
--corner CORNER` on the schematic. The code of lock is the mean over the last
32 cycles.

| Corner | Range | Band | Interpolated code | Preset code | Code of lock | Locked |
|---|---|---|---|---|---|---|
| tt | 2 | 16 | 538.29 | 530 (529.52) | 528.91 | 1 |
| ss | 3 | 9 | 515.41 | 516 (515.94) | 514.56 | 1 |
| ff | 1 | 19 | 518.20 | 519 (519.20) | 519.53 | 1 |

The lock window's figures are given in the next table.

| Corner | Mean phase error | Deviation | Code move | Reversals of `early` | Spur | Step mismatch | Power |
|---|---|---|---|---|---|---|---|
| tt | 0.93 ps | 2.08 ps | 0 | 11 | -69.63 dBc | 7.63 % | 4.30 mW |
| ss | 0.67 ps | 2.06 ps | -1 | 18 | -59.34 dBc | 2.49 % | 3.70 mW |
| ff | -0.01 ps | 3.60 ps | 0 | 26 | -45.75 dBc | 7.18 % | 4.80 mW |

At ss range 0 was reported as below 500 MHz and range 3 was chosen. The
model bench at ss (`signoff sim signoff/ovesta.toml model --corner ss`) now
runs to the end with the same choice. The loop
deck took 804 s at tt, 550 s at ss and 893 s at ff on a loaded machine.
