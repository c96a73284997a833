# current_dac: gate line below the sink's gate in range 3

## 1. Observation

The row `dac_line_margin` reads the gate line of the DAC against the gate of
its sink M4 in range 1, at tail 0.7 V and code 1023. A copy of the
`current_dac` testbench that also reads the margin at code 1023 and tail
0.85 V in ranges 0 and 3, run once on the schematic, gave the figures in the
table. The copy was made in a scratch folder and is not part of the
testbench.

| Run | Range 0 (mV) | Range 1, row's point (mV) | Range 3 (mV) |
|---|---|---|---|
| `signoff sim signoff/ovesta.toml current_dac --corner ss --at temp=-40 --samples 0` (ss, -40 C, 1.14 V, worst-case passives) | 169.2 | 114.1 | 0.15 |
| `signoff sim bench/crossings.toml current_dac --corner ss_cold_bcs --samples 0` (ss, -40 C, 1.14 V, best-case passives) | 108.8 | 42.6 | -87.2 |
| the same run at 125 C, 1.14 V, best-case passives | 237.2 | 147.2 | -6.1 |

## 2. Cause

Range 3 draws the most current through the line's mirror, so the line sits
lowest while the gate of M4 sits highest. At ss, -40 C with best-case
passives M4 leaves saturation in range 3, and the line then no longer
follows the reference.

## 3. Fix

None yet. The row checks range 1 only. The DAC is rebuilt with static gates
on the filtered `pbias`, which removes the gate line, so the margin is to be
read at every range on the rebuilt block.

## 4. Closed

The rebuilt DAC holds every source gate on `pbias` and has no gate line, no M4 and no `reference`, so there is no margin left to read. The row `dac_line_margin` is removed. The headroom that remains is that of the sources and their switches above `tail`, which the rows `dac_min_step`, `dac_span_alpha` and `dac_lsb_alpha` read at tail 0.85 V in ranges 0, 1 and 3 (crossings document of the DAC).
