# charge_pump: UP and DN apart on the bias block's own lines

## 1. Observation

With `pbias` and `nbias` from the `bias` block instead of two ideal 10 uA diodes, the previous pump's UP and DN differed by 2.4% at tt, 2.9% at ss and 6.1% at ss, -40 C with `tail` at 0.71 V, and by 6 to 10% at a tail of 0.5 V. Its dump follower ran on 40 uA against halves of 140 uA. These figures come from the runs of that schematic, not of the current one.

## 2. Cause

The DN sink was 14 N units on `nbias`, held by a replica in which one N unit on `nbias` had to carry the current of one P unit. The bias block makes `nbias` from a 2.15 um diode, so that N unit could carry only about 0.93 of a P unit, and the replica loop lost control. UP, made of P units on `pbias`, also falls by 2 to 6% as `tail` rises to 0.85 V at 1.14 V, because the P units then reach their saturation voltage, while a cascoded DN stays flat.

## 3. Fix

DN is now a copy of one P unit whose drain follows the drain of the UP units. A level shift of two matched PMOS devices (M20 and M21, the first one narrower) holds that replica drain at `dump` plus 20 to 30 mV, where the UP source node sits, and a loop through one cascode unit and one sink unit (M13, M14) sets the gate of the 14 sink units. UP and DN therefore bend together near 0.85 V. The cascodes sit on `nbias` with a wide device, and the follower carries 22 N units, 1.1 to 1.3 times the pump current at every range. At the CI corners the worst mismatch over a tail of 0.5 to 0.85 V and the four ranges is 1.22% at tt, 1.65% at ss and 0.96% at ff (`signoff sim signoff/ovesta.toml charge_pump`, schematic).
