# output_buffer: duty cycle above 55% at 1.35 GHz

## 1. Observation

The first version had 150 uA in the input pair and a first inverter of 2 um over 1 um. Driven at 1350 MHz by ring-like trapezoids of 0.75 V through 500 Ohm, its duty cycle was 54.1% at a common mode of 0.38 V and 56.6% at 0.2 V (tt, hand-written netlist of the buffer into 200 fF). A stronger first PMOS, which raises its threshold, made it worse (59.7% at 0.2 V).

## 2. Cause

The mirror output `x` is pulled up by the pair current and pulled down by the mirror. At 150 uA it rose more slowly than it fell, and a first inverter whose threshold sat above the middle of the swing of `x` added to the error.

## 3. Fix

The tail was raised to 200 uA (20 bias units) and the first inverter set to 1.6 um over 1 um. Over 750 to 1350 MHz and a common mode of 0.2 to 0.5 V, the `output_buffer` bench of that schematic, driven by trapezoids, gave 49.0 to 50.1% at tt, 46.5 to 49.3% at ss and 50.7 to 52.6% at ff. The tail has since been lowered to 140 uA to keep it in saturation, see the note on the tail in triode, and the first inverter is now 1 um over 1 um.
