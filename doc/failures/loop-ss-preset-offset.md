# Loop bench: no lock at ss on the rebuilt DAC and the held dump

## 1. Observation

With the rebuilt DAC and the pump's dump holder the `loop` bench does not
lock at ss within its 84 cycles (`signoff sim signoff/ovesta.toml loop
--corner ss`, the CI run of this head, schematic with the extracted ring).
The preset is range 3, band 1 and code 483 with a fraction of 205/256. After
the 1 ns step the phase error falls to -86 ps by cycle 20 and then drifts
back to -72 ps by cycle 84, with `early` high in every cycle, while the
integral path at gear 5 walks the code from 483 to 481. A static error of
-77 ps asks the pump for about 0.3% of frequency, which at 0.346 MHz a code
is about 9 LSB. The rows `lock_transistors` and `model_agreement` (21.28%,
read on this unlocked run) miss at ss. The same happens at the crossing
ss_cold_bcs (`make crossings`), while tt, ff, ss_cold_wcs and ff_hot_wcs
lock.

## 2. Cause

The preset places the code of lock from the idle ring (489.46 at ss) less a
reset shift that one run with the PFD resetting every cycle gives (6.66
codes), so 482.80. The closed loop needs about 474, so the shift that the
pump's pulses cause in the loop is about 2.3 times the preset's. The model
bench at the same corner finds the idle lock code at 490.95, in line with
the preset's idle line, so the error lies in the reset shift. At tt the
shift is -4.29 codes and the loop locks on code 505 to 506, and at ff it is
+0.89 codes. The pump's net-charge zero moves with the held `dump` by about
1.8 ps a millivolt, and the holder is slow against a single pulse (a 20 uA
step moves `dump` by 10 to 19 mV), so the charge of the loop's pulses, which
are wider than the reset pulse of the preset's run, is not the preset's.
This is not isolated.

## 3. Attempts

Two single-change runs of the loop bench at ss were made on copies of the
head (`signoff sim signoff/ovesta.toml loop --corner ss --samples 0 -j 1`).

| Attempt | Change | Idle code | Reset shift (codes) | Preset | Mean phase error (ps) | Locked | Model agreement (%) |
|---|---|---|---|---|---|---|---|
| CI run | none | 489.46 | 6.66 | 483 | -77.46 | 0 | 21.28 |
| 1 | the pump's UP switches M4 and M5 back from 26 um to 20 um | 489.28 | 6.96 | 482 | -81.87 | 0 | 22.09 |
| 2 | the bias filter's R2 back from 110 kOhm to 231 kOhm | 497.93 | 6.30 | 492 | -71.27 | 0 | 19.70 |
| 3 | `pbias` held by 10 nF to `vdd` in `pll_oscillator`, preset and loop alike | 476.62 | 5.38 | 471 | +17.57 | 0 | 12.39 |

None locks. Attempt 2 moved the idle line's code of lock by 8.5 LSB with
the filter resistor alone, which no static circuit does, so the ring's
frequency depends on how `pbias` rides the ring's cycle. Attempt 3 holds
`pbias` still with a 10 nF capacitor (a diagnostic, not a design): the idle
code of lock moves by 12.8 LSB, and the closed loop's error falls from
-77 ps to +17.6 ps, with the code walking up from 471 to 473 and the model
agreement at 12.39%. So most of the preset's error comes from `pbias`
riding the ring's cycle. The rebuilt DAC hangs 16 pF of source gates on
`pbias` (1988 um2, against 220 um2 before), whose drains follow `tail`
through the switches in triode, so each step of `tail` couples into `pbias`,
and the pump's pulses in the closed loop, wider than the reset pulse of the
preset's run, move every tail source by more than the preset allows for.
What is left in attempt 3 (2 LSB, and no reversal of `early` within the 84
cycles) lies within the gap between the sampler and the pump's zero at ss
(`detector_gap`).

## 4. Status

Open, listed as `lock_transistors` and `model_agreement` in
`signoff/pending`. The fix belongs in the DAC: a cascode between each source
and its switches, or the sources' gates on a line of their own, would keep
`tail` off `pbias`, within the 0.29 V that the source and switch have above
a 0.85 V tail. The runs are `signoff sim signoff/ovesta.toml loop --corner
ss --samples 0 -j 1` on scratch copies of the head with the one change
each.
