# current_dac: one-LSB glitch of several fC at every corner

## 1. Observation

On the diode gate line a one-LSB step moved -7.3 to +8.7 fC over the corners and crossings (`current_dac` testbench on the schematic, figures in the crossings document of the DAC). A glitch of charge Q on a tail current I shifts the ring's phase by alpha times Q over I, so at lock at tt (597 uA, alpha 0.736) 1 fC is 1.2 ps of output timing. The spur budget leaves 1.5 ps for the DAC updates and the divider's kickback together, so the glitch should stay near 1 fC.

## 2. Cause

A source that turns on dumps its gate charge into the shared line, and every source that is on then loses current until the line recovers. The charge lost at the output is about the dumped charge times the share of the line's transconductance that the sources hold, so it grows with the code and does not depend on how fast the line recovers. A turning-off source returns only the channel charge of its NMOS switch. The two directions therefore cancel only where a switch's channel charge equals the gate charge of the source it drives, and that balance moves with the corner.

## 3. Attempts

The table lists the designs that were run with the `current_dac` testbench on the schematic, with the one-LSB glitch range and the conditions that gave it. The 64-LSB step is not included.

| Attempt | Design | One-LSB glitch (fC) | Where |
|---|---|---|---|
| 1 | line held by a loop (M5, M6, 40 uA), see the note on the switching glitch | -0.61 to +0.05 at tt, up to +2.8 at ss, down to -4.3 at ff, -17 to -23 at ss, -40 C, 1.14 V | loop out of regulation at the cold crossing |
| 2 | diode line at 800 uA (the previous schematic) | -7.3 to +8.7 | every corner and crossing |
| 3 | attempt 2 with M3 and M4 at 0.5 um | -6.1 to +5.3 at ss, both temperature ends | span spread over the ranges grew |
| 4 | attempt 2 with the binary-bit switches at half width | -8.0 to +3.9 at ss, both temperature ends | |
| 5 | attempt 2 with the binary-bit switches at 0.7 of their width (the fix of the note on the line settling) | -6.1 to +4.6 at tt, ss and ff, both temperature ends, and -6.1 to +7.8 with the crossings | |

The runs of attempts 3 to 5 are `signoff sim -j 1 --samples 0 signoff/ovesta.toml current_dac --corner ss` (also `tt` and `ff` for attempt 5), each at 1.14 V and -40 and 125 C. Attempt 5 was also run at the four crossings of `bench/crossings.toml`.

## 4. Conclusion

Not met. The switch sizes move charge between the two directions of a step but do not remove it, and the loss that remains is set by the line. Halving it needs about twice the line's transconductance, so roughly 1 mA more from `vdd` in the line and its mirror, on top of an overhead that is already four times the power budget. A line that absorbs the charge needs a loop, and the loop of attempt 1 has no headroom at ss, -40 C, 1.14 V. The best figure is that of attempt 5, -6.1 to +4.6 fC at the CI corners and -6.1 to +7.8 fC with the crossings.

## 5. Rebuild

The DAC was rebuilt so that no gate is charged at a code change. Every source gate sits static on `pbias`, and each segment and bit steers its drain current between `tail` and `dump` through two PMOS switches in deep triode. A local inverter drives the tail switch, and the control line drives the dump switch, so only the inverter's edge couples into `tail`. The switch widths follow the weight (1 um for a segment, 0.5 um for bits 3 and 2, 0.15 um for bits 1 and 0), so the charge of the segment that turns on at a carry about cancels that of the bits that turn off. The dump is held at the tail voltage by the holder of the charge pump.

The table gives the one-LSB glitch of the rebuilt schematic over the steps 0 to 1, 7 to 8, 15 to 16 and 1007 to 1008 and back. It comes from `signoff sim signoff/ovesta.toml current_dac --corner C --samples 0 -j 1` with C at ss and ff, and from the same command with `--samples 10` at tt, each at -40 and 125 C at 1.14 V and at the corner's own supply.

| Corner | One-LSB glitch, least to most (fC) |
|---|---|
| tt | -0.34 to +0.08 |
| ss | -0.30 to +0.07 |
| ff | -0.38 to +0.10 |

The row `dac_glitch` (at most 2 fC over the carries and both directions) is met at all three corners. The crossings are in the crossings document of the DAC.
