# ring: kit generator failed DRC on the 0.15 um band switches

## 1. Observation

The band switches were first taken from the kit's Magic generator (`sg13_lv_nmos`, w 0.15, l 0.13, nf 1 and nf 16). In a trial GDS of the devices alone, `signoff run signoff/ring.toml --only drc` reported M1.b, M2.b and V1.b at every switch finger, and M1.d and M2.d on its source and drain pads. The wider devices of the stages passed.

## 2. Cause

At 0.15 um the generator widens the diffusion around each contact and then places the gate contact row only 0.16 um from the source and drain Metal1, against 0.18 um. Its Via1 pads on the fingers are also closer than 0.22 um at the 0.57 um finger pitch, and a single contact pad has less than the 0.09 um² of Metal1 area.

## 3. Fix

`layout/ring.tcl` draws the switches itself. Each bit is one diffusion of 2^k fingers at a 0.57 um pitch with sources at both ends, its gate contacts in a row 0.21 um clear of the source and drain Metal1, and the drains taken up on 0.26 um Metal1 strips to a Metal2 bar. The fingers of a bit share their nets, so netgen merges them into the schematic's single device with m = 2^k. LVS matched with the schematic unchanged.
