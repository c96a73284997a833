# Model bench: ring operating point lost at ss, -40 C, 1.14 V, worst-case passives

At the crossing `ss_cold_wcs` the `model` bench stopped in its block runs,
after 79 s, and printed no figure
(`signoff sim bench/crossings.toml model --corner ss_cold_wcs`, extracted
ring). The ring run at range 1, band 16 and DAC code 512 found no operating
point: dynamic and true gmin stepping and source stepping all failed, and
ngspice gave up with "timestep too small". The run before it, range 0 at the
same band and code, ran below 389 MHz with `tail` at 0.694 V.

## 1. Cause

Not isolated. The divider bench met the same kind of failure at ss, -40 C
with `ratio1` high, where `.option rshunt=1e12` on the deck made the
operating point converge, and the ring deck of the model holds the same
divider.

## 2. Fix

The model's ring deck now carries `.option rshunt=1e12`, as the divider bench
and the loop deck do. The shunt is 1 pA per volt at every node, far below any
current in the ring. With it the model bench ran through at ss_cold_wcs
(`signoff sim bench/crossings.toml model --corner ss_cold_wcs`, extracted
ring): range 3, band 3, lock code 507.75, tail 0.827 V, phase margin
72.1 degrees, bandwidth 8.66 MHz, lock 1.83 us, on the design before the
DAC's rebuild. The option is in every run of the model bench from then on.
