# ring: first drawn ring slowed by its own strips

## 1. Observation

The first LVS-clean layout extracted 34.1 fF of wiring on `ap`: 10.1 fF to `tail`, 9.3 fF to `vss` and 3.5 fF to `an`, against the 4 fF that the schematic's wire load had assumed. In band 0 it ran at 0.78 of the wire-loaded schematic at tt, and at 0.86 in band 31. These are hand runs of the ring alone in ngspice (464 uA forced into `tail`, the outputs loaded by the two buffer input pairs of `bench/ring_start.spice`, started differential, frequency over 6 cycles after 8 ns), once on the Magic extraction and once on the schematic with its former `cap_cpara` loads put back. The deck is not committed.

## 2. Cause

The kit generator runs Metal1, Via1 and Metal2 over the full height of every source and drain. On a 14 um PMOS each source and drain pair then couples 0.98 fF, and 0.50 fF with Metal1 alone (Magic extraction of the device by itself). The two spines of each stage were 0.4 um apart over about 13 um, and the `tail` vertical ran 0.5 um from the `outn` spine.

## 3. Fix

The devices are generated with `viasrc 0 viadrn 0`, and Via1 and Via2 are placed only where a strap crosses a strip. The spines are 0.8 um apart and the `tail` vertical 1.4 um from the `outn` spine. With both changes, Magic extracts 29.1 fF of wiring on `ap` (8.1 fF to `vss`, 7.5 fF to `tail`, 8.2 fF to the bank's switch nodes and 2.7 fF to `an`). The same hand runs give the following ratios to the wire-loaded schematic, with worst-case passives at ss and best-case at ff.

| corner | band 0 | band 31 |
|---|---|---|
| tt, 27 C, 1.2 V | 0.827 | 0.894 |
| ss, 125 C, 1.14 V | 0.823 | 0.895 |
| ff, -40 C, 1.26 V | 0.835 | 0.894 |

The coupling to the switch nodes comes from the TopMetal1 rows over the Metal5 plates. It lies in parallel with the unit capacitors and grows the bank by about 8%. In band 0 every switch is off, so this coupling reaches `vss` only through the off switches.
