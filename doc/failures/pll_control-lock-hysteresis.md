# Lock dropped 110 cycles after the last reversal

In the first logic bench run, the `loss_of_lock` case held the sampler's
decision constant in a locked loop, and `locked` fell 110 cycles later instead
of the 128 that the loss-of-lock rule allows (`python3 bench/logic.py`, plant
at tt).

The first cut computed `locked` from one condition on every cycle, and that
condition contained the assertion rule of four reversals in the last 128
cycles. The fourth most recent reversal ages out of that window well before
the most recent one does, so lock was lost as soon as fewer than four
reversals remained, which is not one of the loss conditions.

`locked` is now a register with separate set and clear terms. It is set when
the count window passes, four reversals fall in the last 128 cycles and the
accumulator is off the rails. Once set, it is cleared only by a failed count
window, a saturated accumulator, or 128 cycles without any reversal. The case
now sees the drop 128 to 132 cycles after the last reversal.
