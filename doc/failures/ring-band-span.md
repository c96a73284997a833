# ring: top bands short of a 20% span

## 1. Observation

With the inverter NMOS at 0.26 um and 5.6 um, `ring_tune` at tt gave bands 0 to 3 a span of 19.8 to 20.0% of their centre frequency over 400 to 528 uA (band 0 went from 1229 to 1500 MHz, centre 1368 MHz). At ss the least span was 19.1%.

## 2. Cause

`tail` rose from 0.70 to 0.75 V over the current range, so the frequency grew more slowly than the current (alpha of 0.72 in band 0). The top bands, where the device capacitance is the largest part of each node, have the lowest alpha.

## 3. Fix

The inverter NMOS is now 6.4 um at 0.2 um, with the NMOS keepers scaled to 0.96 um. `tail` sits about 12 mV lower and rises less with current, and the least span at tt is 20.3% with band 0 still above 1500 MHz. At ss the least span is 19.7%, which remains short of 20%.
