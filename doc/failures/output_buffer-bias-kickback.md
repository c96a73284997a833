# output_buffer: ripple on the shared pbias line

## 1. Observation

With the gates of the 20-unit tail device tied straight to `pbias`, two buffers at 1350 MHz put 5.3 mV peak to peak at the ring frequency on `pbias`. The line was fed through a stand-in of the bias block's gate-line filter (231 kOhm, 9.2 pF), so the ripple would reach every current source on that line, the tail sources of the ring among them. The run was a transient of the buffer netlist at tt with ring-like drive.

## 2. Cause

The tail drain `src` moves by about 0.2 V every half cycle as the pair switches, and the gate-drain overlap of the wide tail device couples that step onto the gate line. The filter capacitance alone does not hold the line still at 1.35 GHz.

## 3. Fix

A 50 kOhm `rhigh` resistor now sits between `pbias` and the tail gates, whose own 1 pF takes the kickback. No DC current flows in it, so the bias is unchanged. The `output_buffer` bench, which carries the same filter stand-in, reads at most 0.93 mV peak to peak at tt, 0.81 mV at ss and 1.18 mV at ff. The current schematic no longer has that resistor: its tail mirrors a local diode of two units fed from `nbuffer`, so the kickback lands on that diode and not on a shared line. The current bench does not measure the ripple on `nbuffer`.
