# Charge pump dump node below tail at 0.85 V

With a 4u/0.5u PMOS mirror in the follower, the dump node sat 51 mV below a tail of 0.85 V at ss. This was a DC run of that netlist, not of the current schematic.

The mirror diode held its node at 0.50 V, which left the input transistor on `tail` 0.13 V of drain-source voltage and took it out of saturation.

The mirror was widened to 16u and the pair to 8u, which lifts the diode node. That schematic, on ideal bias references and 40 uA, held the dump node within -29 mV at a tail of 0.85 V and +27 mV at 0.5 V at ss, and within 22 mV at tt (`signoff sim signoff/ovesta.toml charge_pump`, schematic). The follower has since been rebuilt for the pump's current, see the note on the follower's finger width.
