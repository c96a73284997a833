# Loop bench: DN set from the start at ss, -40 C, 1.14 V, best-case passives

At the crossing `ss_cold_bcs` the loop bench stopped after its block runs and
preset, before the closed loop ran, with "div did not rise before the probe
edge at 10.5 ns" (`signoff sim bench/crossings.toml loop --corner
ss_cold_bcs`, extracted ring, 5.3 min). The first divided edge came at
10.95 ns.

## 1. Cause

The bench starts the divider just after `div` has risen, so `div` is high
from the first instant, while the PFD's two flip-flops start cleared. At this
crossing the DN flip-flop takes the high `div` as an edge: its node `bd`
falls from 1.14 V to 0.40 V within 1 ns and DN is fully on from 1.5 ns, with
no `ref` edge to reset it before the probe edge. The pump then sinks its DN
current from `tail` for the whole opening run. The ring, which ran at 986 to
1006 MHz with `tail` at 0.87 V in the bench's own 40 ns preset runs at the
same range 2, band 15 and code 507, ran at about 760 MHz with `tail` at
0.80 V, so eight ring cycles took longer than the probe edge allows. The
DAC lines held code 507 throughout. The waveforms of `up`, `dn`, `bd` and
`tail` come from the bench's own opening deck rerun for 4 ns with those
nodes saved.

## 2. Fix

The bench now starts the divider in its state just after `div` falls
(`count_a`, `a_stage1`, `b_stage2` and `toggle` high, the rest of its
dynamic nodes and `div` low), so `div` is low from the first instant and its
first rising edge comes N/2 clock cycles into the run. The PFD then sees a
true edge of `div` first, and no pump current flows before it. The state was
checked on the divider alone at ss, -40 C, 1.14 V with best-case capacitors
and a 1 GHz clock: `div` stayed below 0.4 mV for the first nanosecond and
rose at 3.54, 11.54 and 19.54 ns.

With this start (and range 2 set apart in the bias, which put the preset at
range 2, band 9) the loop bench ran through at the crossing
(`signoff sim bench/crossings.toml loop --corner ss_cold_bcs`, extracted
ring, other blocks on their schematics before the DAC's rebuild): locked,
mean phase error 1.13 ps, deviation 4.19 ps, spur -60.44 dBc, first error
1001.2 ps, `tail` peak 0.895 V.
