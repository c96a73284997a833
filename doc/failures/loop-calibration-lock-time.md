# Lock from calibration's residual took longer than 3 us

The loop model runs the whole gear schedule from two kinds of start: the
preset code within 1 LSB with a 1 ns phase error, and calibration's worst
residual with no phase error. `lock_us` was the worse of the two when this
note was written. It now holds the preset starts alone, which the
specification's row names, and the calibration starts give
`lock_calibration_us` for the own row `lock_time_calibration`
(`doc/failures/model-lock-time-fraction.md`).

With a residual of 2% of the output frequency, the model took 4.2 us at tt,
4.9 us at ss and 3.8 us at ff to lock, against a limit of 3 us. From the
preset it locked in 1.0 to 1.3 us (`signoff sim signoff/ovesta.toml model
--corner tt`, also ss and ff, model on schematic block runs with the coarse
range).

The residual came from the DAC stage of calibration, which counted divided
clocks over 128 reference cycles. One count is then 0.78% of the output
frequency, about 40 LSB, on top of half the last search step (32 LSB). The
DAC LSB is 161 kHz (ss) to 220 kHz (ff) at 1000 MHz, so 2% is 91 to 124 LSB.
Gear 2 moves the code by a quarter of an LSB a cycle, so the slew alone took
360 to 500 reference cycles (2.9 to 4.0 us). The pump held the phase error
near 0.7 ns during the slew, so the count never slipped and the integral path
never turned the wrong way. The slew rate, not the loop's dynamics, set the
time.

The range and band searches still count over 128 cycles, but the DAC stage
(the bracket at codes 0 and 1023 and the four search steps) counts over 1024
cycles, set by the WINDOW register. One count is then 0.1%, about 5 LSB, and
the worst residual is half the search step plus one count, 36 to 38 LSB
(0.61 to 0.80%). The Gray counter was widened from 10 to 12 bits to hold the
longer count, and calibration takes 43 us longer. The model now derives the residual from the
measured DAC LSB and output frequency instead of a fixed 2%.

The table gives the model's figures after the fix, from `signoff sim
signoff/ovesta.toml model` at each corner (model on schematic block runs).

| Corner | DAC LSB (kHz) | Residual (LSB) | Residual (%) | From preset (us) | From calibration (us) | lock_us |
|---|---|---|---|---|---|---|
| tt | 195.56 | 37.0 | 0.723 | 1.272 | 2.088 | 2.088 |
| ss | 161.42 | 38.0 | 0.614 | 1.208 | 2.104 | 2.104 |
| ff | 220.19 | 36.4 | 0.802 | 1.128 | 2.080 | 2.080 |

The logic bench checks each calibration against the residual bound taken
from the plant's tuning table, and starts the loop at that bound at β = 0.15
in the cold-start cases (`python3 bench/logic.py`, behavioural plant at tt).
There the pump holds at most 0.74 ns of static error after the first 16
cycles, well inside the 3.4 to 4 ns over which the sampler's sign is right.
Lock now takes about 2.1 us at every corner. The slew of about 37 LSB in
gear 2, at a quarter of an LSB a cycle (about 1.2 us), is still the larger
part of it.

The DAC stage now bisects six segment bits instead of four, which cuts the
worst residual to 10.6 to 11.1 LSB (0.35 to 0.40%) and the lock from
calibration to 2.14 to 2.32 us (`doc/failures/model-lock-time-fraction.md`,
section 4).
