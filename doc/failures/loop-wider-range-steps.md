# Loop misses lock after the range steps were widened

With range steps of 0.7 to 1.4 the loop bench locked at tt, ss and ff. After
the bias took its wider steps (0.58, 0.9, 1.31 and 1.62 of the unit) and
`pll_control` took its later revision, the same bench at tt chose range 2 and
band 24 and preset code 514 (interpolated 518.76, reset pull 4.51 LSB). The
1 ns lag decayed to about 60 ps within 30 cycles and then only fell by about
0.25 ps a cycle, to 40 ps at the end. `early` stayed low for all 128 cycles
and the code climbed from 514 to 518 at the gear-5 rate, so the run ended
unlocked (`signoff sim signoff/ovesta.toml loop --corner tt`, schematic).

A static error of 60 ps is the pump holding about 8 LSB of frequency, so the
code of lock in the loop lies near 522, about 4 LSB above even the
uncorrected interpolation. With the narrower steps the reset correction had
brought the preset within 1 LSB at tt and ff.

Three ring runs at range 2, band 24 and code 514 (tt, tail started at
0.7538 V) point at the preset runs rather than at the loop. The table gives
their frequencies.

| Ring run | Window | Frequency |
|---|---|---|
| Pump idle | 12 to 30 ns | 997.339 MHz |
| PFD resetting every cycle | 12 to 30 ns | 998.129 MHz |
| PFD resetting every cycle | 12 to 76 ns | 997.905 MHz |

The idle run lies about 9 LSB below what the model's interpolation gives at
that code, and the ring is still slowing (0.22 MHz, about 1.2 LSB, between
the two windows), so a 30 ns ring run no longer shows the settled frequency.
In the loop the phase error kept falling while the code climbed, which is
the same slow drift. The settling of the bias lines from the start of each
run is the first suspect, as in the tail-start note, but it was not measured.
The logic's lines held range 2, band 24 and `pump_enable` high over the
first 60 ns of the loop, and `pbias` moved by less than 1 mV there.

At ss the same bench stopped in the model's block measurement: the ring run
at range 0, band 16 and code 512 gave too few edges for its nine-period
measure, because range 0 now runs the ring below 555 MHz at ss.

Neither case is fixed.
