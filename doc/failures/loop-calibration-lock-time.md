# Lock from calibration's residual takes longer than 3 us

The loop model runs the whole gear schedule from two kinds of start: the
preset code within 1 LSB with a 1 ns phase error, and calibration's worst
residual of 2% of the output frequency with no phase error. From the preset the
model locks in 1.0 to 1.3 us. From the residual it takes 4.2 us at tt, 4.9 us
at ss and 3.8 us at ff (`signoff sim signoff/ovesta.toml model --corner tt`,
also ss and ff, model on schematic block runs with the coarse range).

The DAC LSB is 161 kHz (ss) to 220 kHz (ff) at 1000 MHz, so 2% is 91 to 124
LSB. Gear 2 moves the code by a quarter of an LSB a cycle, so the slew alone
takes 360 to 500 reference cycles (2.9 to 4.0 us), and the lock flag then
needs the rest of the schedule and four reversals of `early` in the last 128
cycles. The pump holds the phase error near 0.7 ns during the slew, so the
count never slips and the integral path never turns the wrong way. The slew
rate, not the loop's dynamics, sets the time.

This is not fixed. A faster first gear or a finer residual from calibration
would shorten it. Until one is chosen, `lock_us` is the worse of the two
starts and misses the 3 us limit.
