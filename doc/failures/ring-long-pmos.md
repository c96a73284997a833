# ring: too slow with every device at 0.26 um

## 1. Observation

With every device at 0.26 um (PMOS 14 um, NMOS 5.6 um, keepers at 0.15 of the inverters) and no bank, the ring ran at 1068 MHz at 528 uA with `tail` at 0.81 V (tt, hand-written netlist with 3 fF wire loads and 8 fF of buffer load on the output stage). Narrower devices were faster only at a higher tail voltage, for example 1290 MHz at 0.89 V with a 10 um PMOS and a 4 um NMOS. The bank and its switches still had to be added, and the top band needs 1350 MHz at ss.

## 2. Cause

The PMOS carries about a third of the NMOS current per width, so it sets both the tail voltage and most of the capacitance of each stage. At 0.26 um, the width that holds `tail` near 0.8 V loads the ring too heavily.

## 3. Fix

The inverter PMOS is at the minimum length of 0.13 um, in four fingers, which gave 1420 MHz at 0.74 V in the same test before the bank was added. The keepers stay at 0.26 um. With the bank, buffers and wire loads, `ring_tune` gives 1520 MHz at tt and 528 uA in band 0.
