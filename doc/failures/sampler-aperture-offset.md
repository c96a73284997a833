# Sampler offset of -26 ps from the latch aperture

With complementary inputs from two minimum-length inverters, the sampler read `early` high with `div` lagging `ref` by up to 26 ps (offset -26 ps at tt, prototype netlist).

The latch weighs its inputs some time after the `ref` edge crosses mid-supply, because the tail must turn on and the precharge devices must turn off first. The input crossing seen by the latch then has to come later than the `ref` edge by that amount, and two minimum-length inverters delay `div` by less than that.

The inverters were lengthened until the `div` path delay equals the aperture. In the prototype, L = 0.26 um gave -10 ps and L = 0.40 um gave +10 ps. The final sizes (L = 0.29 um in the first inverter and 0.27 um in the second, with the drain link and the reordered SR latch in place) give -0.25 ps at tt, +1.95 ps at ss and -0.25 ps at ff (schematic, `signoff sim` of the sampler bench). Because both delays are gate delays, the offset tracks over the corners.

The inverters were later removed, because their delay followed the aperture only at the CI corners and not across temperature at the low supply (see the note "Sampler offset drifted with temperature at the low supply").
