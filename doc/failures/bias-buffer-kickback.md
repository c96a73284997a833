# Output buffers pulled the tail-source bias

The first closed loop on transistors settled at a phase error of -200 ps and
was still drifting when the run ended. The integral path moved the DAC code down
at its full gear-5 rate, 1/32 LSB a cycle, and could not keep up.

The free-running ring drifted from 991.3 to 993.0 MHz over 400 ns, and `pbias`
carried 6 mV of ripple at the ring frequency, with its mean falling 0.8 mV/us.
The two output buffers hung their 20-unit tail sources on `pbias` behind
50 kOhm each, and `pbias` leaves the beta multiplier through 212 kOhm. Every
millivolt on `pbias` is about 1% of the tail current. With the buffers on a
separate fixed bias the ripple fell to 0.1 mV and the drift went away, which
located the cause.

A first fix moved the buffers onto the beta multiplier's own diode node. That
node then fell by 3.2 mV within 200 ns of the ring starting, and `pbias`, its
filtered copy, followed over microseconds, so the drift came back more slowly.
The tails' drains swing hard at twice the ring frequency, and no node of the
bias core can carry them.

Fix: each buffer now makes its own tail gate with a local PMOS diode of two
units, fed by a local NMOS mirror from `nbuffer`, the bias block's unfiltered
NMOS diode line. The kickback lands on the local diode. Over 400 ns of the
free-running ring (band 12, code 512, tt, schematic), the core node held within
2 uV and `pbias` carried 0.11 mV of ripple.
