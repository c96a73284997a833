# Sampler with a mid-supply reference never read div low

The first sampler compared `div` with a 0.6 V reference from two `rhigh` resistors. In a sweep of the div-to-ref lead from +100 ps to -100 ps at tt (prototype netlist of the block, `ref` and `div` through kit buffers), `early` stayed high, so the offset lay beyond -100 ps.

The reference device of the StrongARM had only about 0.2 V of overdrive. When `div` was low at the `ref` edge, the reference side discharged its drain from 1.2 V to 0.67 V in 200 ps, and `div` rose and took over the latch before it had resolved.

The reference was replaced by complementary inputs taken from two inverters on `div` (`div_bar` and `div_delayed`). Either input device is then fully on or off, and the two gate voltages cross with twice the slope of one edge.
