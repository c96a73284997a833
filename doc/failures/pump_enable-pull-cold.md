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

A run of the same deck at ss_cold_bcs with the pump enabled, as one ngspice process, gave `up` high for 29% of the time and `dn` for 2%, from 30 to 90 ns. The tail sat at 0.805 V on average (0.844 V at most), against 0.794 V with the pump disabled. The pump was driven, and the tail moved by only 11 mV. At that crossing the pump's own bench holds UP flat up to a tail of 0.85 V, and its follower keeps 1.02 of the pump current in range 1, so neither the pump current nor the follower is the first suspect. The tail sources of the base and the DAC have only 0.34 V across them at that tail, and a rise of `tail` takes current from them, which would cancel part of the pump's step. That was not simulated, so the cause is not isolated.

## 3. Conclusion

Open. No design attempt was made on this row. The next run is the pump's, the DAC's and the base's currents into `tail` during the enabled run at ss_cold_bcs, which would show whether the sources give back what the pump adds.
