# charge_pump: dump node loaded by the DAC's off segments

## 1. Observation

The rebuilt current DAC steers each off segment's current into the pump's `dump` node, up to its full scale of 0.17 to 0.28 mA over the corners and ranges. The dump follower of the first release is a class A stage on 22 N units (182 uA at tt in range 1). It can sink no more than that current, and it already carries the pump's own dump current, so with the DAC's full scale added the dump node would leave `tail`. The pump's replica drain is level-shifted from `dump`, so any error of `dump` also moves DN against UP.

## 2. Cause

A follower whose current must cover the DAC's full scale as well as the pump would need about 0.5 mA of standing current at tt, which is more than the whole budget of the DAC's overhead. The extra current must therefore be sunk by a device that carries only what arrives, under a loop that holds `dump` at `tail`.

## 3. Attempts

Attempts 1 and 2 were DC sweeps of a scratch deck built from the cell netlist and the `bias` block at range 1, with `tail` held by a source from 0.5 to 0.85 V and an ideal source of 0, 140 and 280 uA into `dump`. The scratch deck is not in the repository. Attempts 3 and 4 were run with `signoff sim signoff/ovesta.toml charge_pump --corner tt --samples 0 -j 1` (schematic).

| Attempt | Holder | Result |
|---|---|---|
| 1 | no follower, a 5-transistor amplifier on `tail` and `dump` driving an NMOS sink, and a PMOS source of 15 P units into `dump` | `dump` 19 to 290 mV below `tail` at tt. The amplifier's output cannot go below its own tail node, which is one gate-source voltage under `tail`, so the sink never turned off at a high tail |
| 2 | the follower kept, and a one-stage amplifier with a current mirror output driving an NMOS sink | `dump` within 10 mV of `tail` at tt and 25.6 mV at 125 C, 1.14 V, and the UP/DN mismatch rose from 2.02 to 3.33% at 125 C. The follower's own conductance shunts the sink's loop, whose gain was about 8 |
| 3 | attempt 2 with a second gain stage before the sink and a Miller capacitor alone | within 1 mV at tt in the DC sweep, but a step of 280 uA into `dump` in a scratch transient left `dump` in a limit cycle between 0.1 and 1.17 V at tt, because the step exceeds the follower's current and two integrators then remain in the loop |
| 4 | attempt 3 with about 6 kOhm in series with a 1 pF Miller capacitor, four P units into `dump` and a follower pair of 80u/0.5u | `dump` within 1.0 mV of `tail` at tt (both halves on with 0.3 mA dumped, and neither half with none), 0.85 mV at -40 C and 4.19 mV at 125 C, both at 1.14 V. Mismatch 1.33, 0.93 and 1.83% |

In a scratch transient of attempt 4 (the cell netlist on the `bias` block, `tail` held by a source) a 20 uA step into `dump` moves it by 10.7 mV at tt and a tail of 0.7 V, and by 19.1 mV at ff, 125 C, 1.14 V with worst-case passives and a tail of 0.85 V. It is back within 2 mV of its final value 87 ns and 290 ns after the step. A 280 uA step, larger than the follower's current, lifts `dump` to 1.1 V at tt, holds it above 0.9 V for 25 ns, and settles within 2 mV after 135 ns. That step settles without a limit cycle at tt, at ss, -40 C, 1.14 V with best-case passives in range 3 and at ff, 125 C, 1.14 V with worst-case passives in range 0.

## 4. Fix

Attempt 4 is in the cell. The follower holds `dump` against the pump's pulses, and the holder beside it sinks the DAC's current and the follower's own offset current. The holder is a one-unit NMOS pair on `tail` and `dump` (M23, M24), a second stage (M28 on one N unit, M33) with a 1 pF Miller capacitor and a 6 kOhm zero resistor (C15, R1), the sink M30, and four P units (M31) into `dump`, which keep the sink conducting when the follower draws from `dump` at a high tail. At tt in range 1 and a tail of 0.7 V the holder draws 52.5 uA (63 uW) of the pump's 384.0 uA (461 uW), from an operating point of the cell in a scratch deck on the `bias` block. The bench's `power_uw`, read in the transient with the PFD running, is 460.1 uW at tt (`signoff sim signoff/ovesta.toml charge_pump --corner tt -j 1`, schematic, with the four-unit replica of the note on the pump's mismatch samples).

## 5. Open points

With only UP on and nothing dumped by the DAC, the holder cannot source current, and the follower alone carries DN's current out of `dump`. In the scratch DC sweeps of attempt 4 over the corners, crossings and ranges 0, 1 and 3, `dump` then sits 42 to 84 mV below `tail`. The state lasts for one UP pulse, and the dump capacitor carries it. The bench does not read it, because a half held on alone for good is not a state of the loop.

Any offset of the holder reaches the PFD's zero at about 1.8 ps per mV (`doc/failures/charge_pump-reset-charge.md`). In the 10 mismatch samples of the pump bench at tt the largest distance of `dump` from `tail` ranged from 0.67 to 3.59 mV, against 1.01 mV without mismatch, so the holder's pair (M23, M24 of 4u/2u) can move the PFD's zero by several ps from sample to sample. The detector bench's mismatch samples were not run on this cell.
