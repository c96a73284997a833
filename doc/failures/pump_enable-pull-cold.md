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

## 4. On the pump with the dump holder

The pump now has a holder that sinks the DAC's dumped current, an 80u follower pair, 2 um sink units and a four-unit replica (`doc/crossings/charge_pump.md`). The same bench on that cell (head 0a56903, extracted ring, other blocks schematic) gives the figures below.

| Corner | Run | Open loop (MHz) | Pump enabled (MHz) | Pull (%) |
|---|---|---|---|---|
| tt | `signoff sim signoff/ovesta.toml pump_enable --corner tt --samples 0 -j 1` | 861.87 | 928.26 | 7.70 |
| ss_cold_bcs | `signoff sim bench/crossings.toml pump_enable --corner ss_cold_bcs --at temp=-40 --samples 0 -j 1` | 887.33 | 797.33 | 10.14 |
| ff_hot_bcs | `signoff sim bench/crossings.toml pump_enable --corner ff_hot_bcs --at temp=125 --samples 0 -j 1` | 1130.8 | 1155.1 | 2.15 |

The pull at ss_cold_bcs is now larger than at tt, but at both crossings the ring moved away from 1000 MHz, down from 887 MHz and up from 1131 MHz, where the earlier runs moved it towards 1000 MHz. The bench times the ring over clock edges 4 to 12 of a 22 ns run, about one reference cycle. The deck of the ss_cold_bcs run, rerun as one ngspice process with the PFD's outputs, `tail` and `dump` saved, shows the divided clock rising at 6.0 and 16.0 ns and the reference at 2.5, 10.5 and 18.5 ns. DN is therefore high from 6.0 to 10.5 ns and from 16.0 to 18.5 ns, and UP only for the reset pulses, so the ring is pulled down in the timed window although it runs slow. The sign of this bench's pull follows the phase of the first edges, not the frequency error. After 2 ns `dump` stayed between 35 mV below and 71 mV above `tail` in that run, the widest during the long DN pulses. The row reads the magnitude only and is met at every point that was run.
