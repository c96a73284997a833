# output_buffer: tail out of saturation at ss, -40 C with best-case passives

## 1. Observation

At ss, -40 C, 1.14 V with best-case passives the tail source of the buffer
(14 units of 16u/0.5u from a diode of two) sat 4, 14 and 12 mV out of
saturation at 765, 1013 and 1107 MHz, with 145 to 148 uA in it
(`signoff sim bench/crossings.toml output_buffer --corner ss_cold_bcs`,
extracted ring, buffer schematic). With worst-case passives the same crossing
keeps 18 mV.

## 2. Cause

The `nbuffer` line follows the bias resistor, so the tail carries 145 uA with
best-case passives against about 100 uA with worst-case ones. The tail's
saturation voltage rises with that current (114 mV), while its drain-source
voltage stays near 100 mV, because the ring's common mode (0.415 V) and the
pair's gate-source voltage (0.625 V at 72 uA, ss, -40 C) leave nothing more
at 1.14 V. Static operating points of the buffer alone at a common mode of
0.415 V gave the sensitivities: halving the tail's current density is worth
11 mV, a 0.3 um tail unit instead of 0.5 um another 7 mV, a 24 um pair
instead of 16 um 21 mV, and halving the current 50 mV.

## 3. Attempts

Each attempt was run with `signoff sim bench/crossings.toml output_buffer
--corner ss_cold_bcs` (extracted ring, buffer schematic). The table gives the
least margin Vds - Vdsat over the three cases, the duty of `clk_out` and the
ring's tail current in the 1000 MHz case, which shows how much the change
loads the ring.

| Attempt | Change | Least margin (mV) | Duty out (%) | Ring tail at 1000 MHz (uA) |
|---|---|---|---|---|
| before | 14 units of 16u/0.5u, diode of two, 20 uA, pair 16 um | -13.6 | 44.5 to 46.1 | 661 |
| 1 | 28 units of 16u/0.3u, diode of four, 20 uA, pair 16 um | 5.1 | 43.8 to 46.1 | 658 |
| 2 | as 1, diode fed from one `nbuffer` unit (70 uA tail), pair 8 um | 20.0 | 48.7 to 49.7 | 586 |
| 3 | as before, diode fed from one `nbuffer` unit (70 uA tail) | 40.5 | 52.0 to 53.5 | 641 |

## 4. Conclusion

Attempt 1 is taken. It keeps the pair, the current and the load on the ring,
so the ring's frequency plan and the loop see the same buffer. It gave 182,
74 and 287 mV of least margin at tt, ss and ff
(`signoff sim signoff/ovesta.toml output_buffer --corner C`, extracted ring).
The `loop` bench then locked at tt, ss and ff with its rows met, with a
reference spur of -68.7, -65.1 and -53.0 dBc
(`signoff sim signoff/ovesta.toml loop --corner C`, extracted ring). The
divider bench has no output buffer in it and was not rerun. Its duty at ss fell to 43.4 to 46.5% from 45.5 to 47.2%, because the doubled
tail drain loads `src`.

Attempts 2 and 3 give more margin and a better duty at this crossing, but
they unload the ring outputs by 3 to 11% of the ring's current at 1000 MHz.
That moves every band that calibration picks, so the `ring` and `loop` benches
would have to be run at every corner and crossing before either is taken.
