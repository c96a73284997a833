# current_dac: one-LSB settling over 4 ns at ss, 125 C

## 1. Observation

With the diode gate line at 800 uA, the step from code 960 to 959 settled in 4.14 ns at ss, 125 C, 1.14 V, over the 4 ns of the row `dac_settling`. Every other step and corner settled within 3.9 ns. The figure comes from the schematic in `signoff sim -j 1 --samples 0 --at temp=125 --at vdd=1.14 signoff/ovesta.toml current_dac --corner ss`.

## 2. Cause

From 960 to 959 one segment turns off and all six binary bits turn on. Their gates fall from `vdd` to the line, and the channels of their NMOS switches form, so an estimated 20 fC is dumped into the line at once. The line rose by 12.6 mV and came back with a time constant of about 0.5 ns. The drain of M4 couples that kick into `reference`, which rose by 0.7 mV and then undershot by 0.16 mV as the line came back. `reference` carries the gates of M3 and M4 (240 um2) on 200 uA, so it recovered with a time constant of about 1.5 ns, and through M4 it held the line, and so the output, more than half an LSB away for the last 2 ns. These waveforms come from a copy of the transient section of the testbench, run for this step alone at the same corner.

## 3. Attempts

Each attempt was run with the `current_dac` testbench on the schematic at ss, at 1.14 V and both temperature ends unless the table says otherwise. The table gives the worst one-LSB settling.

| Attempt | Change | Worst settling (ns) | Other effect |
|---|---|---|---|
| 1 | 50 uA in M2 (see the note on the gate-line headroom) | 4.75 at -40 C | |
| 2 | 200 uA in M2, NMOS segment switches twice as wide | 4.07 at 125 C, 4.14 in the CI run | overhead 1003 uA at tt |
| 3 | M3 and M4 at 0.5 um length instead of 1 um | 3.58 at 125 C, 3.24 at -40 C | span fraction over the ranges 0.524 to 0.462 at 125 C, against 0.494 to 0.452 |
| 4 | binary-bit switches M22 to M25 at half width | 3.51 at 125 C, 3.78 at -40 C | step from 959 to 960 moves -8.0 fC at -40 C, against -2.8 fC for the previous schematic in a copy of the transient section |
| 5 | binary-bit switches M22 to M25 at 0.7 of their width | 3.76 at 125 C, 3.61 at -40 C | glitch -6.1 to 4.6 fC at ss |

Attempt 3 settles fastest, but the short NMOS mirror follows the line voltage, which falls by 0.12 V from range 0 to range 3, so the DAC's span against the base current spreads further over the ranges. It was not kept. Attempt 4 trades the hot step for the cold one, because smaller switches also return less charge to the line when the binary bits turn off.

## 4. Fix

The switches of the binary bits are now 0.7 of their former width (M22 7 um, M23 3.5 um, M24 1.75 um, M25 2 um). They dump less channel charge when the bits turn on, and still return enough when the bits turn off to balance a segment that turns on. Nothing in the DC path changed, so the transfer, the span fractions and the line margin are those of the previous schematic.

## 5. Results

The table gives the worst one-LSB settling of the fix from `signoff sim -j 1 --samples 0 signoff/ovesta.toml current_dac --corner C` at the CI corners and from `signoff sim -j 1 --samples 0 --at temp=T --at vdd=1.14 bench/crossings.toml current_dac --corner C` at the crossings, all on the schematic at 1.14 V.

| Corner | -40 C (ns) | 125 C (ns) |
|---|---|---|
| tt | 2.88 | 3.14 |
| ss, worst-case passives | 3.61 | 3.76 |
| ff, best-case passives | 2.32 | 2.63 |
| ss, best-case passives | 2.56 | |
| ff, worst-case passives | | 3.29 |

The crossings document of the DAC recorded 3.62, 2.69, 3.61 and 2.90 ns at the four crossings for the previous schematic, before the last change of the bias's range legs, and a one-LSB glitch of -7.0 to +8.7 fC over them. With the fix the crossings settle in 3.61, 2.56, 3.29 and 2.63 ns, and the glitch spans -6.1 to +7.8 fC, although its least value at `ss_cold_bcs` moves from -3.6 to -5.0 fC. The crossings were not rerun on the previous schematic with the present bias.

The closed loop was run with the fix by `signoff sim -j 1 signoff/ovesta.toml loop --corner C` (schematic blocks, extracted ring). The table gives its figures.

| Corner | Locked | Mean phase error (ps) | Deviation (ps) | Spur (dBc) | Power (mW) | Model agreement (%) |
|---|---|---|---|---|---|---|
| tt | yes | 0.58 | 1.44 | -71.3 | 4.60 | 6.8 |
| ss | yes | 1.03 | 2.14 | -66.1 | 3.88 | 5.8 |
| ff | yes | 0.09 | 1.51 | -50.4 | 4.80 | 6.7 |
