# Bias at the corners and crossings

## 1. Design

The bias is a beta multiplier with an `rsil` degeneration resistor and a leakage start-up device. Its current is mirrored from `n1` into three NMOS legs (a base leg and two legs switched by `range0` and `range1`), whose sum feeds one PMOS diode, `pranged`. `pbias` is taken from that diode and `nbias` from an NMOS diode fed by one ranged PMOS unit, so the base current, the DAC and both halves of the pump follow the range together. `nbuffer` is taken from the core before the range and is not ranged. Both gate lines reach the core through `rhigh` and MOS capacitor filters. The block has 24 devices.

## 2. Results

The figures come from the schematic with estimated wire loads (nothing is extracted) in the `bias` testbench, run with `signoff sim signoff/ovesta.toml bias --corner C` at tt, ss and ff and with `signoff sim bench/crossings.toml bias --corner C` at the four crossings (1.14 V). The unit currents are read at |Vds| = 0.6 V.

The first table gives the PMOS unit current at each range and the spread of the NMOS to PMOS unit ratio over the four ranges.

| Corner | Range 0 (uA) | Range 1 (uA) | Range 2 (uA) | Range 3 (uA) | Ratio spread (%) | Supply current (uA) |
|---|---|---|---|---|---|---|
| tt | 5.85 | 8.96 | 13.11 | 16.16 | 6.3 | 119.8 |
| ss (125 C) | 4.58 | 7.00 | 10.05 | 12.36 | 6.7 | 94.2 |
| ff (-40 C) | 8.26 | 12.64 | 18.48 | 22.78 | 6.1 | 167.9 |
| ss_cold_wcs | 4.53 | 6.87 | 10.23 | 12.54 | 5.4 | 95.3 |
| ss_cold_bcs | 7.13 | 10.82 | 15.76 | 19.32 | 4.7 | 151.4 |
| ff_hot_wcs | 4.91 | 7.56 | 10.89 | 13.44 | 8.1 | 98.7 |
| ff_hot_bcs | 7.19 | 10.98 | 15.34 | 18.73 | 6.9 | 147.7 |

The second table gives the filter corners with the test loads and the settling of the PMOS and NMOS unit currents. Settling is timed from the edge of `enable` (range 0) and from each range step (0 to 3, 3 to 0, 0 to 1 and 1 to 2), to 0.2 % and to 5e-4 of the final current. Because the ring's frequency moves by less than its tail current, 5e-4 of current bounds the frequency to one DAC LSB.

| Corner | pbias corner (kHz) | nbias corner (kHz) | Enable, 0.2 % (us) | Enable, 5e-4 (us) | Range, 0.2 % (us) | Range, 5e-4 (us) |
|---|---|---|---|---|---|---|
| tt | 58.2 | 57.8 | 20.1 | 24.1 | 18.5 | 22.5 |
| ss (125 C) | 63.7 | 62.1 | 19.1 | 22.9 | 17.7 | 21.5 |
| ff (-40 C) | 61.6 | 61.6 | 18.6 | 22.3 | 17.1 | 20.8 |
| ss_cold_wcs | 40.9 | 39.9 | 29.7 | 35.3 | 26.5 | 32.2 |
| ss_cold_bcs | 66.0 | 64.9 | 18.4 | 21.9 | 16.4 | 20.0 |
| ff_hot_wcs | 59.7 | 59.2 | 19.0 | 22.9 | 18.0 | 21.9 |
| ff_hot_bcs | 96.1 | 95.4 | 12.2 | 14.6 | 11.4 | 13.9 |

The worst case is ss, -40 C, 1.14 V with worst-case passives: 35.3 us after `enable` and 32.2 us after a range step, to within one DAC LSB of frequency. The start-up sequencer must wait at least that long before each count. Every corner started with `enable` alone and with its supply ramped from 0 V with `enable` tied high in range 0 (23.5 us to 0.2 % at ss_cold_wcs).

## 3. Open items

The NMOS to PMOS unit ratio moves by 4.7 to 8.1 % over the four ranges. The one ranged PMOS unit that feeds the `nbias` diode sits at a drain voltage set by that diode, while the PMOS diode's own drain voltage moves the other way with the range current, and channel-length modulation at 1 um turns the difference into a ratio error. The pump's UP to DN match over the ranges must be checked on these lines in the `charge_pump` bench. With `enable` low, the block and its test loads draw 0.45 uA at ff, 125 C before the first `enable` and 0.53 uA 15 us after `enable` falls, against 10 to 110 nA at the other corners. After the core stops, `pranged` rises to vdd only through its own diode, and 15 us after `enable` falls a tail unit still carries 31 nA at ff, 125 C.

## 4. Range legs moved for the extracted ring

The extracted ring calibrated 1000 MHz one band from the fast end of the bank at ss, and a first change that widened both switched legs then put 750 MHz in the slowest band of range 1 at ff, -40 C, 1.14 V (`doc/failures/ring-extracted-fast-end.md`). The `range1` leg is now 3.72 um wide instead of 3.15 um, and the base and `range0` legs are unchanged, so ranges 0 and 1 keep their old currents and range 3 rises by 8%. The tables above were run before that change. The table below gives the PMOS unit currents after it, from the same benches on the schematic.

| Corner | Range 0 (uA) | Range 1 (uA) | Range 2 (uA) | Range 3 (uA) | Ratio spread (%) | Supply current (uA) |
|---|---|---|---|---|---|---|
| tt | 5.85 | 8.96 | 14.49 | 17.51 | 6.7 | 119.8 |
| ss_cold_wcs | 4.53 | 6.87 | 11.37 | 13.67 | 5.8 | 95.3 |
| ss_cold_bcs | 7.13 | 10.82 | 17.28 | 20.78 | 5.0 | 151.4 |
| ff_hot_wcs | 4.91 | 7.56 | 11.98 | 14.49 | 8.6 | 98.7 |
| ff_hot_bcs | 7.19 | 10.98 | 16.63 | 19.93 | 7.3 | 147.7 |

The steps are now 1.53, 1.62 and 1.21 at tt. At ss_cold_wcs a tail unit settles to 5e-4 of its final current 35.3 us after `enable` and 32.6 us after a range step, so the 40 us that the sequencer waits still covers the worst case. The runs are `signoff sim signoff/ovesta.toml bias --corner tt` and `signoff sim bench/crossings.toml bias --corner C`.

## 5. Range 3's own leg and the DAC's gates on pbias

The steered DAC keeps every source gate on `pbias`, 1988 um² of gate (about
16 pF) against 220 um² before, and its base, made of the DAC's own source
fingers, gives about 7% less current at mid-scale. Two changes follow. The
filter resistor R2 is 110 kOhm instead of 231 kOhm, so that the larger
capacitance keeps the corner near its former place, and a third leg (M22,
0.17 of the unit, switched by M23 and M24 in series) conducts only in
range 3, so that 1000 MHz at ss stays inside range 3's bank. Range 0 to 2
are untouched. The bench now loads `pbias` with the DAC's gates in their
own fingers, 654 of the base and 1023 of the segments and bits, and with the
pump's 12 units and its replica's 4.

The table gives the final head's bias bench (`signoff sim
signoff/ovesta.toml bias --corner tt` and `signoff sim bench/crossings.toml
bias --corner ss_cold_wcs`, schematic).

| Run | Unit current, ranges 0 to 3 (uA) | pbias corner (kHz) | Settled to one DAC LSB after `enable` (us) | After a range step (us) |
|---|---|---|---|---|
| tt | 5.85, 8.97, 14.50, 19.14 | 53.2 | 25.3 | 25.0 |
| ss_cold_wcs | 4.53, 6.87, 11.37, 14.85 | 37.6 | 35.7 | 35.0 |

With the first bias filter and the DAC's gates on `pbias` the corner fell to
25 kHz and the line settled in 46.5 us at tt, over the 40 us that the
sequencer waits. The steps are now 1.53, 1.62 and 1.32 at tt, and the NMOS
to PMOS unit ratio moves by 7.2% over the ranges.
