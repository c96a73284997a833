# PFD lagging pulse shrank before reset

In an earlier sizing, the NAND that sets each half had a 4u pull-down stack and the reset NOR a 4u pull-up, and reset was taken from the NAND nodes (`br`, `bd`). At a 150 ps reset the width difference was 118 ps for a 100 ps lead of `ref` and -120 ps for a 100 ps lead of `div`, a gain of 1.2 instead of 1. These figures come from a tt transient of that netlist with the charge pump as load, not from the current schematic.

The lagging half was still settling when the reset arrived. Its NAND node fell with a slow tail, lengthened by the Miller charge of the output inverter coupled back through the pass gate, so it returned high sooner than the settled node of the leading half and its output pulse came out short.

The NAND stack and its reset pull-up were widened to 8u and the NOR pull-up to 6u, so that the NAND node settles within the reset delay. The current schematic gives 104.9 ps and -105.1 ps for the same offsets, a gain of 1.05, with a 135 ps reset (`signoff sim signoff/ovesta.toml pfd --corner tt`, schematic).
