# current_dac: bits 0 to 2 drifted at the fast cold corner

## 1. Observation

With bits 0 to 2 made of narrow devices (w=0.2u l=1.03u, w=0.15u l=1.6u, w=0.15u l=3.4u, trimmed at tt), the `current_dac` testbench at ff reported 127 negative steps at every tail voltage. The step into each code with bit 3 set was -0.4 to -0.5 LSB. At tt the worst step was +0.98 LSB and at ss +0.79 LSB. The figures come from the schematic, in runs of `signoff sim signoff/ovesta.toml current_dac` at each corner.

## 2. Cause

Narrow devices shift in threshold differently from the 0.4 um unit across process and temperature. At ff and -40 C bit 0 grew to 1.29 LSB, so bits 0 to 2 together exceeded one unit and the step to bit 3 reversed.

## 3. Fix

Bits 0 to 2 keep the unit width of 0.4 um and take lengths of 2.15, 4.4 and 8.9 um. They now stay within 2.5 % of their nominal weight at ss and ff, and the smallest step over all codes is now 0.79 LSB at ff and 0.97 LSB at ss. The longer devices draw about 2 fC of channel charge from `tail` when bit 0 turns on and return it when it turns off, which the bench reports as the LSB glitch.
