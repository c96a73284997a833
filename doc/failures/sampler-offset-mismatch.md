# Sampler offset over 5 ps in one mismatch sample

## 1. Observation

Over the ten fixed-seed mismatch samples at tt the sampler's offset at the
detector inputs spreads from -3.77 to +6.58 ps, with a mean of +1.40 ps and
a standard deviation of 2.8 ps. Sample 3 (+6.58 ps) is over the 5 ps that the
static phase error budget gives the sampler with mismatch, and the
specification's 25 ps holds in every sample (`signoff sim -j 1 --samples 10
--corner tt signoff/ovesta.toml detector`, schematic).

## 2. Cause

The PDK's mismatch model for `sg13_lv_nmos` draws a threshold shift of
3.9 mV um over the root of the gate area, a mobility factor of 0.5% um over
the same root, and a length error of 2 nm for every device. At L = 0.13 um the
length error alone is 1.5% of each device's current whatever its width. The
latch resolves while `ref` is still rising and its tail is turning on, so
every device of the latch, and not only the input pair, sets where it flips.
Holding 5 ps in ten draws with a mean near +1.4 ps needs a spread of about
1.9 ps, two thirds of the present one, and so about 2.2 times the area of the
devices that dominate, if the threshold term dominates.

## 3. Attempts

Each attempt changed the sampler or the bench as stated, ran the detector
bench at tt with mismatch and was reverted. The first two runs were stopped
once sample 3 was known, and their figures are those of the detector's
crossings record. Attempts 3 and 4 ran the first five of the ten samples.

| Attempt | Change | Offset without mismatch (ps) | Sample 3 (ps) | Largest magnitude over the samples run (ps) | Samples run |
|---|---|---|---|---|---|
| 0 | none | +1.37 | +6.58 | 6.58 | 10 |
| 1 | input pair (M6, M7), tail (M5) and the `div` dummy M1 from 2u to 4u | +2.31 | +6.36 | not recorded | 4 |
| 2 | cross-coupled and precharge devices of the latch at twice their width | +2.83 | +7.34 | not recorded | 3 |
| 3 | cross-coupled NMOS (M8, M9) from 1u x 0.13u to 2u x 0.26u | +1.71 | +6.87 | 6.87 | 5 |
| 4 | `sg13g2_buf_8` in place of `sg13g2_buf_2` on both inputs of the bench, sampler unchanged | +0.58 | +3.48 | 4.32 | 5 |

Attempt 1 halved the threshold term of the input pair and moved sample 3 by
only 0.2 ps, so the input pair does not set the spread. Attempt 2 made it
worse, because the wider latch loads its own nodes and resolves later on the
rising `ref`. Attempt 3 quartered the threshold term of the cross-coupled
pair and halved its length error. It moved sample 1 from -3.77 to -0.03 ps,
so that pair sets part of the spread, but sample 3 went to +6.87 ps.
Attempt 4 changed no device of the sampler. The larger kit buffers give both
inputs faster and better matched edges, and the offset over the five samples
fell to -4.32 to +3.48 ps.

## 4. Conclusion

No change of the sampler brought sample 3 under 5 ps, because its offset
comes from several devices of the latch at once and from the edges that the
kit buffers deliver. The row `sampler_offset_target` stays listed with
6.58 ps. The buffers of attempt 4 are the one change that held 5 ps in the
samples run, over five samples and not ten. They are placed in
`spice/pll_core.spice`, where the divider drives the `div` buffer, so they
need the divider's bench and the loop bench at tt, ss and ff before they
land, and neither was run with them.

## 5. With sg13g2_buf_8

The buffers of attempt 4 are now placed in the core, and the sampler keeps
M6 at 2 um. Without mismatch the offset is +0.12 to +0.59 ps over tt, ss, ff
and their temperature ends at 1.14 V (`signoff sim signoff/ovesta.toml
detector --corner C --samples 0 -j 1`, schematic). Over the ten samples at
tt it spreads from -5.93 to +3.54 ps (mean +0.25 ps, standard deviation
2.46 ps), and sample 1 is outside 5 ps (`signoff sim signoff/ovesta.toml
detector --corner tt --samples 10 -j 2`). The same bench with the ten
samples drawn at the crossing ss_cold_wcs (`signoff sim bench/crossings.toml
detector --corner ss_cold_wcs -j 2`) gave -9.05 to +5.53 ps, and the
other three crossings -8.57 to +5.29 ps (ss_cold_bcs), -6.39 to +3.07 ps
(ff_hot_wcs) and -6.03 to +3.06 ps (ff_hot_bcs), sample 1 being the worst
at each.

| Attempt | Change | Offset without mismatch (ps) | Sample 1 (ps) | Largest magnitude over the samples run (ps) | Samples run |
|---|---|---|---|---|---|
| 5 | `sg13g2_buf_8` in the core, sampler unchanged | +0.18 | -5.93 | 5.93 | 10 |
| 6 | attempt 5 with M6 at 1.8 um | -1.11 | -8.83 | 8.83 | 10 |

Attempt 6 moved every corner 1.3 to 2.5 ps to the leading side and sample 1
further out, so it was not kept. Attempt 4 gave at most 4.32 ps over
samples 1 to 5. The earlier form of the bench, run in a scratch copy on the
present netlists with the same buffers, gives -6.12 ps for sample 1, so the
difference does not come from the bench's new search, and its cause is not
isolated. The row `sampler_offset_target` stays listed.
