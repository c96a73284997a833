# ring: too few output edges in the slowest runs

## 1. Observation

The first form of the `ring` bench ran each transient for 8 ns and measured from 3 ns with at least three rising edges of `clk_out`. At ss, -40 C, 1.14 V with worst-case passives, the run at range 0, band 16, mid-scale found only two edges after settling, and the bench stopped with a measurement error. The run came from the bench's deck on the schematic.

## 2. Cause

Range 0 at that crossing carries about 210 uA of tail current, and the ring runs at 447 MHz in band 16 and near 310 MHz in band 31, so 5 ns holds only two or three periods.

## 3. Fix

Bands 16 to 31 now run for 10 ns and bands 0 to 15 for 8 ns, and two edges after settling are enough, because the frequency is taken from the time between the first and the last edge. The first period after 3 ns already lies within 0.2 % of the later ones at tt.

## 4. Extracted ring

With the extracted ring in the bench, the first run at the same crossing (range 0, band 0, code 0) ran at 348 MHz on 156 uA, and 5 ns after settling again held one rising edge. Bands 0 to 15 now run for 11 ns and bands 16 to 31 for 14 ns, so that two edges fall after 3 ns down to 250 and 182 MHz, and the bench's time-outs were raised to match (`RING_SHORT=1 signoff sim bench/crossings.toml ring --corner ss_cold_wcs`, extracted ring).
