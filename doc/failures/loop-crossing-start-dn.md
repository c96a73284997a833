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

Not fixed here, because the loop bench is not part of the model. The
opening state should hold the DN flip-flop consistent with `div` high (set
and already reset, as after a reset pulse), or start the divider with `div`
low, so that no pump current flows before the probe edge at any corner.
