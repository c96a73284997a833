# Sampler offset drifted with temperature at the low supply

On the detector bench, the sampler that compared `div_delayed` with `div_bar` flipped with `div` lagging `ref` by +24.8 ps at ss, -40 C, 1.14 V and leading it by 11.1 ps at ff, 125 C, 1.14 V, against +5.4 ps at tt (schematic, `signoff sim bench/crossings.toml detector` at the four crossings and `signoff sim signoff/ovesta.toml detector --corner tt`). The PFD's zero stayed between +1.4 and +2.7 ps, so the gap to the PFD reached 22 ps.

The threshold was the difference of two delays of different kinds. The latch weighs its inputs once the tail device is on, which follows the threshold voltage of a short device and the `ref` edge. The inverter pair on `div` used lengthened devices, whose delay follows the mobility. Cold and at low supply the aperture grew faster than the inverters, and hot the inverters slowed more than the aperture. The CI corners pair ss with hot and ff with cold, where the two drifts cancel, so they hid it.

The inverters were removed, and the second input device of the latch (M7) now takes `ref` itself, so the latch compares `div` with `ref` directly. Both input devices see the same edge from matched kit buffers, and the threshold sits where the two gate voltages are equal, with no delay left to track. Two dummy devices on `div` (M1 as the tail device, M2 as the four precharge devices) give it the gate load that the latch puts on `ref`. The sampler has 22 devices. The same runs give +1.1 to +2.8 ps at the crossings and +1.4 ps at tt, within 1.9 ps of the PFD's zero.
