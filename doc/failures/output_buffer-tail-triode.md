# output_buffer: tail source in triode at the ring's common mode

## 1. Observation

The tail source of 20 units of 4u/1u carried 153, 99 and 83 uA instead of 200 uA at tt, ss and ss, -40 C with both inputs at 0.36 V, and less at 0.5 V. At tt and 0.36 V its drain-source voltage was 0.12 V against a saturation voltage of 0.23 V. The bench had hidden this, because it drove the buffer with trapezoids and never held the inputs at the crossing point. These are runs of the previous schematic.

## 2. Cause

The bias line gives the 4u/1u unit an overdrive near 0.24 V, so the source needs about 0.23 V. The 3u/0.13u input pair, with its well on `vdd`, needed 0.72 V of gate-source voltage at 76 uA, which put `src` at 1.08 V with the inputs at 0.36 V.

## 3. Fix

The tail and its local diode are now units of 16u/0.5u in two fingers, which lowers the overdrive, and the tail carries 140 uA (14 units against a diode of two). The input pair is 16u/0.13u in two fingers, in its own well tied to `src`. A first try with 16 units and a 12u pair still left the tail 11 mV short of saturation at ss, -40 C, 1.14 V and 1383 MHz (`signoff sim bench/crossings.toml output_buffer --corner ss_cold_wcs`, schematic). With the inputs at the common mode of the ring that drives the bench, the margin Vds - Vdsat of the tail is now 155 to 189 mV at tt and 10 to 37 mV at ss, -40 C, 1.14 V, worst-case passives (`signoff sim signoff/ovesta.toml output_buffer --corner tt` and the crossings run above, schematic). The pair's gate area is five times the old one, so each ring output carries more load. Its capacitance was not measured here, and the ring's own bench sees it because it includes this cell.
