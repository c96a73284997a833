# bias: gate-line filter corner above 100 kHz when hot

## 1. Observation

With `rhigh` filter resistors of 70 um and 75 um (about 230 and 245 kOhm), the gate-line filters met the 100 kHz limit at tt (62 and 73 kHz with the test loads). At the fast process with best-case resistors, 1.14 V and 125 C, the corners rose to 102 kHz for `pbias` and 119 kHz for `nbias`. The figures come from the schematic, in the `bias` testbench run with `signoff sim signoff/ovesta.toml bias --corner ff --at vdd=1.14 --at temp=125`.

## 2. Cause

The filter resistors are `rhigh`, whose sheet resistance falls by 25 % at the best-case corner and by a further 20 % at 125 C (-2300 ppm/K). The typical corners had too little margin for that spread.

## 3. Fix

The resistors were lengthened to 78 um (`pbias`) and 98 um (`nbias`). Both corners are now 56 kHz at tt and 91 kHz at the hot fast crossing. The cost is a slower start-up, so `pbias` now settles to 0.2 % in 20 us after `enable` at tt.
