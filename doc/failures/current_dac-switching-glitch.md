# current_dac: charge lost at every carry

## 1. Observation

In lock the integral path toggles the code between two neighbours, and every toggle between 487 and 488 kicked the phase of the closed loop in the same direction. The glitch section of the `current_dac` testbench, run at tt on the previous schematic (tail 0.7 V, 50 ps edges), showed where the charge went. The glitch charge is the integral over 8 ns of the tail current less an ideal step at the control edge. It is listed below for the steps that the loop meets most.

| Step | Glitch (fC) | Step back | Glitch back (fC) | Settling, worse direction (ns) |
|---|---|---|---|---|
| 487 to 488 | +2.6 | 488 to 487 | -7.0 | 6.7 |
| 31 to 32 | -2.7 | 32 to 31 | -10.6 | 6.5 |
| 63 to 64 | -7.3 | 64 to 63 | -22.4 | 7.2 |
| 511 to 512 | -15.5 | 512 to 511 | -21.5 | 7.7 |
| 959 to 960 | -23.6 | 960 to 959 | -20.5 | 8.3 |

## 2. Cause

Three effects added up.

- A source turned on slowly and off fast. Its gate had to fall about 0.45 V through an NMOS switch with only 0.6 V of Vgs before any current flowed, while the pull-up cut the current within 0.3 ns. Both directions of a carry therefore lost current for a few nanoseconds.
- Every gate that turned on dumped its charge into a diode-connected local line. The sources already on mirror that diode, so they lost the dumped charge times their share of the line current. The loss grew by 1.2 fC for every segment already on, which no timing can cancel.
- Bits 0 to 2 were 0.4 um wide and up to 8.9 um long. Their channel charge coupled about 3.8 fC into `tail` at each switching, far more than their 0.875 uA accounts for, so the carries could not be balanced.

## 3. Fix

All 21 sources now share one gate line, held by a loop instead of a diode. M5 compares a unit on the line with the 40 uA of M4, and the shunt M6 pulls the line until they agree. A dumped charge now flows into M6 and into the diode load M7, neither of which reaches `tail`. The unit shrank to w=0.2u l=0.5u, so the gate of a segment holds only about 2.4 fC. Bits 0 to 2 are 0.15, 0.2 and 0.2 um wide and couple about 1 fC in all.

Each driver is then sized so that its source loses about 1.2 fC per uA as it turns on and returns the same as it turns off. The pull-ups are long (0.15/1.84 for a segment) to slow the turn-off, and the pull-downs scale with the gate they drive. Bits 0 to 2 show the same error as a group through their channel charge, so the errors cancel at every carry. The device count stays at 70.

## 4. Results

The table gives the current schematic at tt from `signoff sim signoff/ovesta.toml current_dac --corner tt`.

| Step | Glitch (fC) | Settling (ns) | Step back | Glitch back (fC) | Settling back (ns) |
|---|---|---|---|---|---|
| 487 to 488 | +0.05 | 2.0 | 488 to 487 | -0.22 | 2.6 |
| 31 to 32 | -0.03 | 1.6 | 32 to 31 | -0.01 | 2.0 |
| 63 to 64 | -0.11 | 1.8 | 64 to 63 | -0.09 | 2.7 |
| 511 to 512 | -0.10 | 2.8 | 512 to 511 | -0.35 | 3.3 |
| 959 to 960 | -0.10 | 3.0 | 960 to 959 | -0.61 | 3.5 |

A copy of the glitch section, run once at tt on this schematic outside the testbench for 24 more steps between 383 and 1023, gave at most 0.63 fC (1020 to 1019) and at most 3.5 ns of settling; those steps are not in the testbench. The line loop still leaves a part of the charge that the LSBs dump, so a step down that turns LSBs on loses about 0.04 fC more for every segment already on.

The balance rests on the timing of NMOS pull-downs against PMOS pull-ups, which does not track across corners. The same command at ss and at ff (`--corner ss`, `--corner ff`) gives up to +2.8 fC at the carries at ss, where the step from 960 to 959 settles in 4.9 ns, and down to -4.3 fC at ff. The transfer stays monotonic at all three corners and tail voltages, with the smallest step 0.96 LSB at tt, 0.80 LSB at ss and 0.59 LSB at ff. Bits 0 to 2 are trimmed low, so the step into a code with bit 3 set is 1.2 LSB at tt. The loop costs 176 uA from `vdd` besides the DAC current, against 150 uA before. With this schematic the closed loop at tt locked with a deviation of 3.1 ps over its last 32 cycles, against 4.9 ps with the previous one (loop bench at tt, schematic).
