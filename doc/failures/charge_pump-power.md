# charge_pump: power over the 0.3 mW budget

## 1. Observation

The pump and its follower draw 324 uA, 0.388 mW, at tt in range 1 (`signoff sim signoff/ovesta.toml charge_pump --corner tt`, schematic), against the 0.3 mW of the power budget.

## 2. Cause

The current is set by the loop and the plan, not by the sizing. UP and DN are 126.9 uA at range 1 and tt, the 0.31 of the tail current that β needs. UP flows through DN to vss on every cycle, and the dump follower must carry at least the pump current. The replica loop takes one P unit and one N unit (about 15 uA). The least supply current is therefore 2 × 126.9 + 15 = 269 uA, or 0.323 mW at 1.2 V, before any switching charge. The budget can only be met with a smaller β or a follower weaker than the pump, and both are excluded.

## 3. Attempts

Each attempt changed the follower's tail (M19) in the cell netlist and ran the `charge_pump` bench at tt as one ngspice process, on the deck that `signoff sim signoff/ovesta.toml charge_pump --corner tt` writes. The figures come from the schematic.

| Attempt | Change | Power at tt (uW) | Least follower to pump ratio at tt |
|---|---|---|---|
| Present cell | M19 of 22 N units | 388.4 | 1.19 |
| 1 | M19 of 18 N units | 350.1 | 1.00 |
| 2 | M19 of 14 N units | 311.5 | 0.82 |
| 3 | M19 of 26 N units, for the cold follower | 426.6 | 1.37 |

Attempt 1 is the least current that keeps the follower at the pump's current at tt, and it misses the budget by 17%. Attempt 2 takes the follower well below the pump and still misses. Attempt 3 shows the cost of the cold follower in the other direction.

## 4. Conclusion

Out of reach. The best figure with the follower at least at the pump current is 0.350 mW (attempt 1), and it fails the follower at ss, -40 C, 1.14 V with best-case passives (the note on the cold dump follower, section 3). The cell keeps 22 units.

## 5. Twelve pump units

With 12 pump units in place of 14 (note "Model: bandwidth at ff above its limit") the pump and its follower draw 366.6 uW at tt (`signoff sim signoff/ovesta.toml charge_pump --corner tt`, schematic), still 22% over the budget. The follower keeps its 22 units, which the cold crossing needs (note on the cold dump follower, section 5).

## 6. Dump holder and four-unit replica

The bench's power at tt is now 460.1 uW (`signoff sim signoff/ovesta.toml charge_pump --corner tt -j 1`, schematic, head e483f41). From an operating point of the cell at range 1 and a tail of 0.7 V, the dump holder that sinks the DAC's current draws 52.5 uA of the 384.0 uA, and the replica's three added P units about 27 uA. The pump and follower of section 5 are unchanged in current. Without the holder, which serves the DAC's dump, the pump draws about 0.40 mW, still over the budget for the reason of section 2.
