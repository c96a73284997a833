# pll_core without the divided clock for the logic

## 1. Observation

`pll_control` counts the divided clock on its `div` input for every step of
the range, band and DAC searches and for the 128-cycle lock window. The
analog core `pll_core` kept the divider's output (`div_raw`) and the buffered
`div` that feeds the PFD and the sampler inside, so an integrator had no net
for the logic's `div`. Calibration would count nothing and `locked` could
never rise, at every corner and every N.

## 2. Why the benches passed

The `loop` bench tied the logic's `div` low, which only kept `locked` low,
and read the phase error and the code but never the logic's own lock flag.
The `settle` bench builds its own copy of the core (`settle_core`), which
exports `div`, and the `logic` bench runs against a behavioural plant, so no
bench joined `pll_core` to `pll_control`.

## 3. Fix

`pll_core` exports the buffered `div` as a port, with 10 fF of wire for the
100 um to the logic, as `early` has. The decks that copy the core's wire
loads carry the same load. The `interface` bench reads the port list of
`pll_control` and the subcircuit line of `pll_core` and counts the bits of
the logic's core-side ports that the core lacks (row `core_interface`). It
counted `div` before the fix and counts none after it. The `loop` bench
now connects the logic's `div` to the core's port.

The 10 fF on `div` alone raised the detector offset to 5.23 ps at ss,
125 C, 1.14 V against 5 ps (CI run of the schematic at commit ed22695), so
`ref` carries a 10 fF dummy run that keeps both kit buffers equally loaded.
With it the offset is 0.15 and 0.30 ps at tt and its temperature ends and
0.18 and 0.29 ps at ss, and the gap -24.75 and -2.59 ps at tt (schematic,
`signoff sim signoff/ovesta.toml detector --corner tt` and `--corner ss`).
