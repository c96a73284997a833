# bias: core kept running while disabled

## 1. Observation

With `enable` low, the first version of the bias drew 58 uA from vdd at the ss corner (1.14 V, 125 C). The figure comes from the schematic, in the `bias` testbench run with `signoff sim signoff/ovesta.toml bias --corner ss`. At tt and ff the same circuit drew a few nanoamperes.

## 2. Cause

The disable switch pulled only the filtered `pbias` node to vdd. The beta multiplier saw that pull-up only through the 195 kOhm filter resistor, which injected about 3 uA into its diode node. A beta multiplier has a second stable state with current flowing, nothing held the core in the zero state, and at ss and 125 C the simulation settled in the running state against the weak pull-up.

## 3. Fix

The disable switch now pulls the diode node `p1` of the core directly to vdd. The core then has no operating point other than zero, and `pbias` follows to vdd through the filter resistor without carrying current. The disabled supply current at ss fell to 77 nA, which is junction leakage of the block and its test loads.
