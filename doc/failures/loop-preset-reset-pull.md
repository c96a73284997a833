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
