# charge_pump: dump follower out of its range at a tail of 0.85 V

## 1. Observation

With the follower's current raised to the pump's, the dump node sat 100 to 300 mV below a tail of 0.85 V with both halves steered to it, at ss and at ff, 125 C and 1.14 V. The run was a DC sweep of a trial netlist with the PMOS load drawn as one finger of 80 um by 0.5 um.

## 2. Cause

The kit's model gives a single finger that wide a threshold near 0.63 V, against 0.35 V for the same width in fingers of 10 um. The diode of the load then left the input device on `tail` about 60 mV of drain voltage, so the follower lost its gain.

## 3. Fix

Every wide device of the pump is drawn in fingers of 10 um or less, the load as 8 fingers. The dump node now stays within 22 mV of `tail` with both halves steered to it, over 0.5 to 0.85 V, every range and the CI corners (`signoff sim signoff/ovesta.toml charge_pump`, schematic).
