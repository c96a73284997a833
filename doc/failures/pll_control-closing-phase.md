# Integral path starts the wrong way after closing

In the `cold_start_slow` case of the logic bench (`python3 bench/logic.py`,
plant at tt, beta 0.15, residual -2.01% from code 414), the DAC code first
fell to 411 before it climbed to the lock code of 512, and the case's first
bound of 2 codes beyond the start failed.

The divided clock runs free during calibration, so its phase at the moment
the loop closes is arbitrary. When it closes with the divided clock leading,
the sampler reports a lead although the ring is slow, and the integral path
steps down until the pump has pulled the error to its static value of about
1.2 ns. At beta 0.15 that takes about ten cycles, which is 2.5 codes in gear 2.
The plan's statement that the integral path never starts in the wrong
direction holds only from then on.

The excursion is bounded by the pump's pull-in, so it is a transient and not
a runaway, and the case now allows 4 codes beyond the start and requires the
code to settle within one code of the lock code. Taking the direction from the
PFD's order during the first cycles would remove it, but the PFD's outputs
are not among the logic's ports.
