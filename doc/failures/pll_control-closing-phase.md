# Integral path started the wrong way after closing

In the `cold_start_slow` case of the logic bench (`python3 bench/logic.py`,
plant at tt, β = 0.15), the loop closed at code 414 with a residual of -2.01%
under the 128-cycle DAC-stage window. The DAC code first fell to 411 before
it climbed to the lock code of 512, and the case's bound of 2 codes beyond
the start failed.

The divided clock runs free during calibration, so its phase at the moment
the loop closes is arbitrary. When the loop closed with the divided clock
leading while the ring was slow, the sampler reported a lead and the integral
path stepped down until the pump had pulled the error to its static value.
At β = 0.15 that took about ten cycles, or 2.5 codes in gear 2. A lagging
closing phase on a fast ring does the same in the other direction.

The first fix widened the case's bound to 4 codes beyond the start, on the
grounds that the excursion is a transient bounded by the pump's pull-in. That
hid the failure instead of removing it, and the plan's rule that the integral
path never starts in the wrong direction was still broken. Taking the
direction from the order of the PFD's UP and DN pulses was not possible,
because those pulses are not among the logic's ports.

The integral path now holds its accumulator at the calibration code for a
pull-in after every closing of the loop, and gear 2 starts when the pull-in
ends. The length is the PULL_IN register (0x40), 32 cycles after reset. The
pump shrinks a lead by (1 - β) and a lag by 1/(1 + β) each cycle, so at
β = 0.15 the 32 cycles leave at most 46 ps of a closing error of half a
reference period. The tracking-state preset of the loop bench's wrapper
enters tracking without closing the loop, so it sees no pull-in. Its outputs
over 3000 cycles were compared under Icarus with the logic before the change
and are identical. The loop model holds the integral path for the same 32
cycles at its calibration starts, so `lock_us` includes the pull-in.

The residual is now smaller (the DAC stage counts over 1024 cycles), and the
cold-start cases no longer closed at an unfavourable phase on their own. They
now move the divided clock at closing to lead by 0.49 of its period when the
ring is slow and to lag by as much when it is fast, and the bound is 1 code
beyond the start, tighter than the first bound of 2. The table gives both cases from `python3
bench/logic.py` (behavioural plant at tt, β = 0.15), with the worst closing
phase, before and after the pull-in.

| Case | Start code | Residual | Farthest code without pull-in | Farthest code with pull-in | Largest phase error with pull-in |
|---|---|---|---|---|---|
| cold_start_slow | 475 | -0.76% | 472 (3 beyond the start) | 475 | 3.95 ns |
| cold_start_fast | 549 | +0.75% | 553 (4 beyond the start) | 549 | 3.89 ns |

With the pull-in, both cases hold the code at the start for 32 cycles, never
move it away from the lock code, settle at a mean of 512.00 and end locked.
