# Model: lock time at ss over 3 us

The `model` bench read a lock time of 3.328 us at ss against the row's 3 us
(`signoff sim signoff/ovesta.toml model --corner ss`, extracted ring). The
worst start was calibration's fast residual, and every preset start locked
within 2.144 us.

## 1. Cause

The lock time is taken from a noiseless loop. Near some fractions of the
lock code the delta-sigma's pattern and the loop's limit cycle hold `early`
for longer than the lock detector's window allows, so the lock flag rises
late. The figure then swings with the lock code's fraction, which the block
runs set to about 0.2 LSB at best. The ss run placed the lock code at 540.50.
The reset charge that the model had counted twice
(`doc/failures/model-reset-double-count.md`) and the lock code taken from the
three runs around it, rather than from the presets 256 codes apart, moved
the lock code and the limit cycle together.

The table gives the worst lock time over the starts as the lock code moves
by up to 0.4 LSB from the measured one. It was computed outside the bench
with the model's own functions on the parameters that each corner's run
printed, rounded as printed, so the measured point differs a little from the
bench's figure.

| Lock code offset (LSB) | tt (us) | ss (us) | ff (us) |
|---|---|---|---|
| -0.4 | 2.304 | 2.304 | 2.472 |
| -0.3 | 2.256 | 2.384 | 3.496 |
| -0.2 | 2.456 | 2.352 | 2.464 |
| -0.1 | 2.280 | 2.664 | 2.368 |
| 0 | 2.256 | 3.080 | 2.200 |
| +0.1 | 2.512 | 2.448 | 2.320 |
| +0.2 | 2.352 | 2.416 | 2.352 |
| +0.3 | 3.192 | 2.264 | 2.168 |
| +0.4 | 2.808 | 2.376 | 2.136 |

Every corner has a fraction within 0.4 LSB at which the figure exceeds 3 us,
and away from those fractions it stays near 2.3 us. The same scan with the
reset term still in the model reached 3.456 us at ss (lock code 540.10).

## 2. Fix

None is made here. The row reads a figure that depends on a fraction of an
LSB that the block runs cannot fix to better than about 0.2 LSB. A lock time
taken with the loop's own noise, or over a spread of fractions, would remove
the dependence, but either is a change to the row's figure.
