# ring: Metal2 notches and small pads around the kit devices

## 1. Observation

The first full GDS of the ring failed the KLayout deck with M2.b at every stage input (gaps of 0.005 to 0.04 um), M2.d on the keeper NMOS drain strips (0.138 um²), on the guard ring via pads (0.12 um²) and on the band via pads, and with M2.c1, M3.c1 and V2.c1 where the band tracks ended on a via. A later change failed M2.b again at 0.175 um between the keeper PMOS source via and the keeper's own gate strip.

## 2. Cause

The generator's gate strip carries Metal2 pads that stick out 0.045 um at each gate via, and a 0.3 um gate link laid over the strip left notches next to them. The other shapes were simply drawn at the minimum width of 0.2 to 0.3 um without checking their area, and the band tracks stopped flush with their last via.

## 3. Fix

The gate links are 0.8 um wide where they meet the gate strips, so they cover the pads. Every Metal2 via pad now holds at least 0.15 um², the keeper PMOS source pad is moved 0.05 um down and widened to 0.31 um, and each band track runs 0.27 um past its last via.
