# Four reversals in 128 cycles covered 131

The lock detector keeps the ages of the last four reversals of `early`. On a
reversal the ages were shifted down the list without the cycle that every
other age gains, so each reversal took one cycle off the older ones. The
fourth reversal back could then be 131 cycles old and still count as inside
the 128-cycle window.

Shifted ages now go up by one as well, saturating at 255.

The logic bench case `reversal_window` forces `early` to reverse every 42
or 43 cycles on a loop that is otherwise in lock (`python3 bench/logic.py`).
Four reversals then span 127 or 130 cycles. On the old RTL both set
`locked`, the second 117 cycles into tracking. With the fix only the first
does.
