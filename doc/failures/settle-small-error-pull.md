# Settling bench: the pump pulls small errors harder than the model

At tt the integral agreement reads 23.06% against its limit of 20%
(`signoff sim signoff/ovesta.toml settle --corner tt`, behavioural ring
fitted to the extracted ring, every other block schematic). The DAC code
follows the model exactly for the first 37 cycles of gear 2, from the preset
498 to 507, and the bench reads a latency of 2 cycles from the first move,
0.2513 LSB per decision in gear 2 and 0.0625 in gear 4. The two part at the
first crossing, where the run's phase error reaches the sampler's threshold
at cycle 34 and the model's at cycle 37. From there the limit cycle of gear
2 and the four reversals of each later gear fall on different cycles.

## 1. Cause

Over the first cycles, with errors of 500 to 900 ps, run and model agree
within 3%. They part as the error falls to tens of picoseconds. The table
gives the phase error at the detector inputs of run and model at the same
codes.

| Cycle | Code | Run | Model |
|---|---|---|---|
| 0 | 498 | 890.1 ps | 890.1 ps |
| 3 | 498 | 519.1 ps | 507.7 ps |
| 10 | 500 | 154.8 ps | 167.5 ps |
| 20 | 503 | 41.3 ps | 61.2 ps |
| 26 | 504 | 16.4 ps | 34.8 ps |
| 33 | 506 | 1.5 ps | 12.5 ps |

Read from the behavioural oscillator's integrated phase, which carries no
interpolation error, the run's error at code 504 falls from 20.3 to 13.4 ps
by a factor of 0.65 to 0.68 a cycle, while the model's 1/(1 + β_up) is 0.81.
With the ring's free drift at code 504 taken as 6.8 ps a cycle (2.5 LSB
below the lock code of the deck with the pump idle), a straight line through
the pump's net pull at cycles 24 and 27 gives 0.33 of the error plus 3.3 ps a
cycle, against the model's 0.24 of the error plus 0.4 ps. The tail's
excursion over a cycle, which is proportional to the net charge, is 57 mV·ps
per ps of error at errors of 15 to 20 ps and 38 mV·ps at 150 to 900 ps. So
the PFD and pump deliver about 1.4 times the charge per ps of error near lock
that their DC currents give, with a standing push of about one LSB. The
model takes β from the DC currents at the lock tail, and it underestimates
the proportional gain where the loop spends its time in lock.

The same runs at ss and ff, which the row does not read, part the same way.
The table gives the figures of each corner, from `signoff sim
signoff/ovesta.toml settle` at each corner with the same revision.

| Corner | Range, band | Gap | Agreement | Locked at cycle | Locked gear at cycle |
|---|---|---|---|---|---|
| tt | 2, 12 | 2.59 ps | 23.06% | 130 | 95 |
| ss | 3, 4 | 5.22 ps | 31.48% | 130 | 91 |
| ff | 1, 10 | 0.72 ps | 21.60% | 130 | 109 |

At ss the run's error at cycle 24 is 14.0 ps against the model's 34.3 ps.

## 2. Sensitivity of the figure

The model's lock code is moved until its final level matches the run's mean
code over the last 64 cycles, and that move sets the cycle of the model's
first crossing. An earlier form of the bench started the first lock window at
time 0, so `locked` could rise only at cycle 256 and the run went on to cycle
320. Its codes were the same up to cycle 130, its final level 505.61 against
505.56, and its figure 19.94% at tt, 30.78% at ss and 21.68% at ff.

The agreement of the present runs was also computed outside the bench with
the bench's own comparison and the parameters it printed, rounded as
printed. It then reads 23.06% at tt, 26.73% at ss and 21.57% at ff, so at ss
the rounding alone moves it by 5%. With both pump gains raised by 1.4 times
it reads 14.02%, 19.87% and 14.40%. With the model's reset term removed it
reads 23.06%, 31.48% and 21.60%.

## 3. Fix

None in this bench, and the row is listed. The pump's net charge against a
small input offset (0 to 50 ps) on the detector deck would give the model the
gain that the loop sees near lock.
