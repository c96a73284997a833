# pump_enable: weak pull at the crossings with best-case passives

## 1. Observation

With `pump_enable` high, the off-frequency ring of the `pump_enable` bench moves far less at two crossings than at tt. The runs below are `signoff sim bench/crossings.toml pump_enable --corner C` and `signoff sim signoff/ovesta.toml pump_enable --corner tt`, on the extracted ring with the other blocks as schematics.

| Corner | Open loop (MHz) | Pump enabled (MHz) | Pull (%) | Pull with the pump disabled (%) |
|---|---|---|---|---|
| tt | 853.89 | 963.39 | 12.82 | 0.0001 |
| ss_cold_bcs | 882.28 | 903.46 | 2.40 | 0 |
| ff_hot_bcs | 1128.7 | 1098.6 | 2.66 | 0 |

Both crossings meet the bench's own row (at least 1%), and the earlier figure of 0.03% at ss_cold_bcs did not recur. The ring at ss_cold_bcs starts about as far below 1000 MHz as at tt, yet moves a fifth as much.

## 2. What was measured

Runs of the same deck with the pump enabled and disabled, each as one ngspice process, gave the figures below, averaged from 30 to 90 ns.

| Corner | `up` high (%) | `dn` high (%) | Tail, pump disabled (V) | Tail, pump enabled (V) | Pull per mV of tail (%/mV) |
|---|---|---|---|---|---|
| tt | 61 | 2 | 0.693 | 0.718 | 0.52 |
| ss_cold_bcs | 29 | 2 | 0.794 | 0.805 | 0.22 |

The tail rises by about 0.4 mV for each percent of `up` duty at both corners, so the pump reaches the tail as strongly when cold. Two things are smaller at ss_cold_bcs: the share of time that `up` is high, and the frequency gained per millivolt of tail. At that crossing the pump's own bench holds UP flat up to a tail of 0.85 V, and its follower keeps 1.02 of the pump current in range 1, so neither the pump current nor the follower is the first suspect. The cause of the lower duty and of the lower gain was not isolated.

## 3. Conclusion

Open. No design attempt was made on this row. The next runs are the ring's frequency against its tail current at ss_cold_bcs, for the gain, and the PFD's outputs over one beat of the two clocks there, for the duty.
