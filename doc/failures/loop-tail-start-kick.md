# Start-up step on tail moved the filtered bias line

With the buffers off the bias core, the transistor loop ran quietly (a lock
deviation of 4.7 ps) but settled at -42 ps. The integral path slewed down at
its full gear-5 rate for the whole run, and the pump held the rest as a
static error of about 5 LSB of frequency.

The deck started from an operating point in which the ring was held still by
its initial conditions, with `tail` at 0.647 V. Once the ring ran, `tail`
rose to its running mean of about 0.71 V within half a nanosecond, and the
gate-drain capacitance of the 40-unit base source carried that step onto
`pbias` as a kick of +0.5 mV. The line then recovered over its 2.85 us time
constant, so the ring sped up by about 6 LSB/us through the whole run, faster
than gear 5 can follow. The same kick lowered the preset runs' frequency by
0.3%. On silicon this step happens once at power-up, inside the bias settling
time, so it belongs to the simulation's start and not to the design.

Fix: the loop bench measures the running mean of `tail` in each ring run, and
starts the next run and the closed loop with `tail` and the pump's dump node at
that level. A free-running ring started this way held `pbias` within 4 uV and
its frequency within 0.01% over 400 ns (band 12, code 512, tt, schematic).
