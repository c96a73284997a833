# ring: one-sided gate contacts broke the implant rules

## 1. Observation

To cut the gate capacitance to `tail` and `vss`, the stage devices were generated with gate contacts only on the side facing the other row (`topc 1 botc 0` or the reverse). The KLayout deck then reported pSD.i 30 times and pSD.j 18 times, at the uncontacted gate ends of every PMOS and NMOS.

## 2. Cause

The generator keeps the guard ring centred on the cell, so with one contact row the ring moves 0.19 um closer to the uncontacted gate ends. The implant of the ring then comes within 0.3 um of the gate.

## 3. Fix

The devices keep their gate contacts on both sides, as the generator draws them by default. With both rows, Magic extracts 1.50 fF between the gate and the well of a lone 14 um PMOS, and that capacitance stays in the ring.
