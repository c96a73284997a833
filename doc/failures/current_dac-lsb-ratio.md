# current_dac: negative steps at the major carries

## 1. Observation

A version with segments of w=3.2u, l=1u on one local line and LSB devices of w=0.15u, l=1u on a second local line gave steps of -1.4 to -2.5 LSB at every multiple of 64 (tail 0.5 to 0.85 V). The sum of the six binary bits was 4.5 % larger than a segment at tail 0.7 V, and 1.8 % more at 0.85 V than at 0.5 V. The figures come from a DC code sweep of the schematic at tt.

## 2. Cause

The two families differed in width and current density, so they differed in channel-length modulation and in narrow-width threshold shift. A carry is monotonic only while the 63 LSB below it stay within 1.6 % of a segment, which two unrelated geometries do not hold.

## 3. Fix

Segments and bits 3 to 5 are now built from the same 1 uA unit (w=0.4u, l=1u), a segment being 8 units and bit 5 being 4. The carry step is then 1 unit less bits 0 to 2, which is 1 LSB by construction, and it measured 0.90 to 1.00 LSB over the tail range at tt.
