# ring: no TopVia1 on the 1.42 um MIM units

## 1. Observation

A `cap_cmim` from the kit's Magic generator, with its 2 um minimum overridden to 1.42 x 1.42 um, failed the KLayout deck with MIM.h (TopVia1 must be over MIM). The written GDS held the MIM and both plates but no TopVia1.

## 2. Cause

The generator draws the MIM contact 0.2 um inside the MIM edge, so it is 1.02 um wide. Magic writes TopVia1 on that contact as 0.42 um squares kept 0.36 um inside it, which needs at least 1.14 um, and on a narrower contact it writes none.

## 3. Fix

The contact is drawn 1.14 um wide, 0.14 um inside the MIM edge, so exactly one TopVia1 is written on each unit. The script draws the units itself rather than through the generator, so that the units of one bit share a single Metal5 plate.
