# Model: reset mismatch counted twice

The loop model added the reset pulses' net charge, (β_up - β_dn) t_reset,
to the phase error of every cycle. Its phase error is counted from the PFD's
zero, which the detector deck finds as the lag of zero net pump charge over
a whole period with the reset pulses and the pump's recovery in. That charge
was therefore counted twice, once in the zero and once in each cycle.

## 1. Cause

The term dates from a model whose error was zero where the UP and DN pulses
were equally wide. When the sampler's offset was changed to the gap from the
PFD's zero (`doc/failures/model-sampler-offset.md`), the per-cycle term was
kept. With β_up above β_dn it moved the divided edge 0.38 ps earlier every
cycle at tt, which the pump and the integral path then held against.

## 2. Fix

The pump's pull in `pump_edge` (`model/loop.py`) no longer carries the reset
term. The pulse width is still limited to the period less the reset delay. A
unit test starts the loop at the PFD's zero with unequal gains and a 150 ps
reset, and requires the error to stay at zero.

The table gives the rows at tt before and after the change. Both columns
were computed outside the bench with the model's own functions on the
parameters printed by `signoff sim signoff/ovesta.toml model --corner tt`
(extracted ring) before the change, rounded as printed, so the first column
differs a little from the bench's own 62.80 deg, 6.165 MHz and 2.416 us.

| Row | Reset term in | Reset term out |
|---|---|---|
| Noiseless rms timing error | 0.630 ps | 0.577 ps |
| Phase margin | 62.98 deg | 61.04 deg |
| Bandwidth | 6.160 MHz | 6.220 MHz |
| Lock time | 2.416 us | 2.192 us |

The smaller noiseless error raises the bang-bang gain, which costs about 2
degrees of margin. Every row stays within its limit.
