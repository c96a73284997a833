# Preset code ignored the pull of the reset pulses

The first transistor loop was preset from ring runs with the pump idle. In
lock the PFD fires a reset pulse every cycle, with both pump halves on for
about 136 ps, and the net of those pulses pulls the ring faster. The loop
therefore settled 4.5 codes below its preset (band 12, code 481, tt), and at
gear 5 the integral path needed about 170 cycles to walk there, so the
128-cycle run ended with the code still falling and `early` constant.

Three short ring runs at band 12 and code 481 (tt, schematic, 30 ns each)
separated the candidates.

| Ring run | Frequency |
|---|---|
| Pump idle, 20 ps maximum step | 999.889 MHz |
| PFD fed `div` on both inputs and driving the pump, 20 ps maximum step | 1000.813 MHz |
| Pump idle, 10 ps maximum step | 1000.566 MHz |

The reset pulses add 0.924 MHz, which is 4.7 LSB at 0.196 MHz per LSB, and
account for the whole error. Both 20 ps runs took the same 1531 steps, so the
difference is not the step. A finer step moves the ring by 3.5 LSB, which
matters only if the preset and the loop run at different steps, so the preset
runs keep the loop's 20 ps maximum step.

Fix: the loop bench takes the range, band and interpolated code from the
model's block measurements, then runs the ring at that code twice, once with
the pump idle and once with the PFD fed `div` on both inputs so that it resets
every cycle, and lowers the code by the difference in LSB.

With the correction, the code of lock (the mean over the last 32 cycles of
the loop bench) fell close to the corrected preset at two of the three
corners. The table gives each corner's run (`signoff sim signoff/ovesta.toml
loop --corner CORNER`, schematic).

| Corner | Interpolated code | Reset pull | Corrected code | Code of lock |
|---|---|---|---|---|
| tt | 501.99 | 4.78 LSB | 497.21 | 498.19 |
| ss | 566.62 | 5.68 LSB | 560.94 | 558.94 |
| ff | 505.60 | 1.54 LSB | 504.06 | 503.88 |

At ss about 2 LSB remain, so the integral path slewed down for about 96
cycles before `early` reversed. A ring run at ss (range 3, band 11) with
`lsb0` toggling every reference cycle through 50 ps edges ran 0.18 LSB slower
than the mean of its two codes, so the DAC's updates do not explain the rest.
The step is not excluded, because the loop deck averages about 13.5 ps a step
against about 19.6 ps in a ring run, but the residual at tt has the opposite
sign. The cause at ss is still open.

Later fix: the loop bench now takes its preset code from the frequency of the
run with the PFD resetting every cycle, so the reset pull is part of that run
and is no longer subtracted from the model's code. With the reworked charge
pump the pull is 0.17 LSB at tt (`signoff sim signoff/ovesta.toml loop
--corner tt`, schematic), and the model's interpolation was the larger error
(see "Loop preset missed lock after the range steps were widened", section 1).
