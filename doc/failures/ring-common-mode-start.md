# ring: common-mode oscillation with a floating-switch bank

## 1. Observation

The first bank put each bit across the stage pair: a capacitor from each output to its own node, and one NMOS switch between the two nodes (3 devices per stage and bit, on all three stages). Started from 10 mV of asymmetry with every node and `tail` at 0 V, and with keepers at 0.1 of the inverters, the ring in band 31 settled with `outp` and `outn` in phase at tt, ss and ff, at about the frequency of band 0 (1367 MHz at 464 uA, tt). With keepers at 0.15, bands 15 to 31 still settled in phase and band 8 did not. The runs were transients of a hand-written netlist of that ring, before the schematic was drawn.

## 2. Cause

The switch sits at the virtual ground of the differential mode, so it loads that mode with the full bank capacitance. For the common mode its two nodes move together and float on the switch junctions, so that mode sees almost none of the bank. In the high bands the common-mode ring was 1.4 to 1.8 times faster than the differential one, and keepers of 0.1 to 0.2 could not pull it over. Keepers of 0.3 did, but band 0 fell from 1516 to 1230 MHz at 528 uA.

## 3. Fix

Each capacitor now has its own switch to `vss`, so the bank loads both modes equally. The 4 devices per stage and bit fit the 72-device budget on two of the three stages (`a` and `b`), with 64 devices in all. With keepers at 0.15 the ring reaches the differential mode from the same start in every band tried, at tt, ss and ff. The `ring_tune` bench repeats the check at bands 0, 15 and 31 on every run.
