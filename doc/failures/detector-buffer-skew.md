# Skew of the kit buffers on ref and div under mismatch

## 1. Observation

The kit buffers (`sg13g2_buf_2`) that bring `ref` and `div` to the detectors
skew by 1.25 ps at tt without mismatch, and over the ten fixed-seed samples at
tt from -0.41 to +5.18 ps (mean 2.0 ps, standard deviation 2.0 ps), against
the 3 ps that the static phase error budget gives them. Four samples are over
3 ps (`signoff sim -j 1 --samples 10 --corner tt signoff/ovesta.toml
detector`, schematic). The skew is the offset at the detector inputs minus
the offset at the buffer inputs.

## 2. Cause

The first stage of `sg13g2_buf_2` is a 0.64 um NMOS and a 1.0 um PMOS at
L = 0.13 um, which the PDK's mismatch model gives a threshold shift of about
14 and 6 mV and a length error of 1.5% each. The skew without mismatch comes
from the loads, because the sampler's clock devices on `ref` and its dummies
on `div` do not present the same charge over the edge. To hold 3 ps in ten
draws with a mean near 1.3 ps the spread must fall to about 1 ps, half the
present one, which needs about four times the device area in both stages.
The buffers are placed in `spice/pll_core.spice`, so a change of their size
has to land there and in this bench together.

## 3. Attempts

Each attempt changed the detector bench or the sampler as stated, ran the
detector bench at tt, and was reverted.

| Attempt | Change | Skew without mismatch (ps) | Skew over the samples run (ps) | Samples run |
|---|---|---|---|---|
| 0 | none | +1.25 | -0.41 to +5.18 | 10 |
| 1 | the sampler's PMOS dummy on `div` (M2) at half its width, from the detector's crossings record | -1.10 | not run | 0 |
| 2 | `sg13g2_buf_8` in place of `sg13g2_buf_2` on both inputs of the bench | -0.09 | -1.28 to +1.45 | 5 |
| 3 | `sg13g2_buf_4` in place of `sg13g2_buf_2` on both inputs of the bench | +0.51 | -1.80 to +3.27 | 5 |

Attempt 1 moved the offset at the buffer inputs from +0.12 to +3.81 ps,
because the edge at the `div` pin also sets the latch's threshold. Attempt 2
held the skew within 1.45 ps in every sample run, against -0.41 to +5.18 ps
in the same five samples before, and the sampler's offset over them fell
from -3.77 to +6.58 ps to -4.32 to +3.48 ps, because both inputs then reach
the latch with faster and better matched edges. Attempt 3 left sample 5 at
+3.27 ps, as the area scaling of section 2 expects for about twice the
devices. Attempts 2 and 3 ran the first five of the ten samples, which hold
the worst sample of attempt 0.

## 4. Conclusion

`sg13g2_buf_8` holds the budget in the five samples run, and `sg13g2_buf_4`
does not. Neither was adopted, because the buffers are placed in
`spice/pll_core.spice`, where the divider drives the `div` buffer, so a
larger one needs the divider's bench and the loop bench at tt, ss and ff,
and neither was run with it. The row `buffer_skew` stays listed with
5.18 ps.

## 5. sg13g2_buf_8 in the core

`sg13g2_buf_8` now drives `ref` and `div` in `spice/pll_core.spice`, and
the detector, PFD, sampler and divider benches carry it. The table gives
the skew from `signoff sim signoff/ovesta.toml detector --corner C
--samples 0 -j 1` at tt, ss and ff with their temperature ends, and from
`signoff sim signoff/ovesta.toml detector --corner tt --samples 10 -j 2`
(schematic).

| Runs | Skew (ps) |
|---|---|
| tt, ss, ff and their temperature ends at 1.14 V, no mismatch | -0.22 to -0.05 |
| ten mismatch samples at tt | -1.12 to +1.39, standard deviation 0.94 |

Every sample holds the 3 ps budget, so the row `buffer_skew` is met at tt.
The divider bench divides by 6, 7 and 8 at 400, 1000 and 2500 MHz with the
larger load at tt (`signoff sim signoff/ovesta.toml divider --corner tt
--samples 0 -j 1`). The closed loop takes the buffers from
`spice/pll_core.spice`, and the loop locks with them at every corner. The
table gives `signoff sim signoff/ovesta.toml loop --corner C --samples 0
-j 1` (extracted ring, other blocks schematic).

| Corner | Mean phase error (ps) | Reversals of `early` | Reference spur (dBc) | Model agreement (%) |
|---|---|---|---|---|
| tt | -0.63 | 17 | -64.61 | 2.31 |
| ss | -1.09 | 16 | -56.39 | 1.99 |
| ff | -0.80 | 8 | -50.73 | 6.16 |

The loop bench's preset ring runs and the model bench's own decks still
load `div_raw` with `sg13g2_buf_2`.
