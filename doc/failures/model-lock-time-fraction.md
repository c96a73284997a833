# Model: lock time swings with the lock code's fraction

The `model` bench read a lock time of 3.328 us at ss against the row's 3 us
(`signoff sim signoff/ovesta.toml model --corner ss`, extracted ring). The
worst start was calibration's fast residual, and every preset start locked
within 2.144 us.

## 1. Cause

The lock time is taken from a noiseless loop. Near some fractions of the
lock code the delta-sigma's pattern and the loop's limit cycle hold `early`
for longer than the lock detector's window allows, so the lock flag rises
late. The figure then swings with the lock code's fraction, which the block
runs set to about 0.2 LSB at best. The ss run placed the lock code at 540.50,
on the worst fraction of that corner. The reset charge that the model had
counted twice (`doc/failures/model-reset-double-count.md`) and the lock code
taken from the three runs around it, rather than from the presets 256 codes
apart, moved the lock code and the limit cycle together.

At a lock code of an exact integer the noiseless loop is worse still. With
the parameters of the model's unit tests (lock code 541.0) every start took
5.5 us or more and one calibration start never locked, and at 541.001 a
preset start still took 3.1 us. These were computed outside the bench with
the model's own lock functions.

## 2. Fix

The bench now runs every start with the lock code moved from -0.5 to
+0.5 LSB around the measured one in steps of 0.1 LSB, and takes the worst
over those offsets. It prints the offset that sets each figure
(`lock_offset_lsb`, `lock_calibration_offset_lsb`). A start that never locks
at any offset leaves its group's figure unprinted, so its row fails.

`lock_us` holds the four preset starts alone (1 ns lag or lead, code 1 LSB
fast or slow), which is the specification's case for `lock_time`. The two
starts from calibration's worst residual now give `lock_calibration_us`, read
by its own row `lock_time_calibration` (max 3 us at every corner) in the
model section of the sign-off configuration.

## 3. Results

The table gives both figures and the start and offset that set them, from
`signoff sim signoff/ovesta.toml model --corner tt`, `--corner ss` and
`--corner ff` (loop model from block schematics and the extracted ring).

| Corner | Lock code | lock_us | Start, offset (LSB) | lock_calibration_us | Start, offset (LSB) |
|---|---|---|---|---|---|
| tt | 508.88 | 2.024 | preset lead slow, +0.3 | 3.192 | calibration fast, +0.3 |
| ss | 540.50 | 2.144 | preset lag slow, 0.0 | 3.328 | calibration fast, 0.0 |
| ff | 501.35 | 2.128 | preset lag fast, -0.3 | 3.208 | calibration fast, -0.3 |

The preset starts meet the specification's 3 us at every corner. The
calibration starts miss the new row by up to 0.33 us. Calibration closes the
loop up to 34.9 LSB (1.19%) from the lock code at tt and 34.6 LSB (1.31%) at
ff, because of the four-bit DAC stage. The DAC's rebuild with a six-bit
stage is to bring that residual under 1%, and until then the row is pending.

The next table gives the worst of each group at every offset. The offsets of
-0.5 and +0.5 LSB give the same loop, so their rows agree.

| Offset (LSB) | tt preset (us) | tt calibration (us) | ss preset (us) | ss calibration (us) | ff preset (us) | ff calibration (us) |
|---|---|---|---|---|---|---|
| -0.5 | 1.256 | 2.408 | 1.144 | 2.416 | 1.048 | 2.296 |
| -0.4 | 1.088 | 2.304 | 1.104 | 2.304 | 1.352 | 2.472 |
| -0.3 | 1.088 | 2.256 | 1.288 | 2.384 | 2.128 | 3.208 |
| -0.2 | 1.224 | 2.456 | 1.248 | 2.352 | 1.408 | 2.640 |
| -0.1 | 1.112 | 2.280 | 1.344 | 2.640 | 1.136 | 2.368 |
| 0.0 | 1.128 | 2.328 | 2.144 | 3.328 | 1.040 | 2.200 |
| +0.1 | 1.152 | 2.360 | 1.560 | 2.448 | 1.184 | 2.320 |
| +0.2 | 1.208 | 2.344 | 1.240 | 2.424 | 1.056 | 2.328 |
| +0.3 | 2.024 | 3.192 | 1.128 | 2.264 | 1.024 | 2.168 |
| +0.4 | 1.768 | 2.936 | 1.336 | 2.376 | 1.136 | 2.136 |
| +0.5 | 1.256 | 2.408 | 1.144 | 2.416 | 1.048 | 2.296 |

The scan still samples the fraction in steps of 0.1 LSB, so a fraction
between two steps, or one close to an exact integer, can lock more slowly
than the figure says.

## 4. Six DAC bits

Calibration now bisects the six segment bits of the DAC code (bits 9 to 4)
over the 1024-cycle window and closes the loop at the middle of the last
segment, so the worst residual is half a 16-LSB segment plus one count. The
model's `calibration_residual_lsb` follows with a search step of 16 LSB in
place of 64. The table gives the model bench's figures with the six-bit
search, from `signoff sim signoff/ovesta.toml model --corner tt --samples 0
-j 1` and the same command at ss and ff (block schematics with the first-cut
DAC, which sets the LSB, and the extracted ring). The residual before is the
four-bit figure of the same LSB and window.

| Corner | Lock code | DAC LSB (kHz) | Residual before (LSB) | Residual (LSB) | Residual (%) | lock_us | lock_calibration_us | Start, offset (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 508.65 | 341.9 | 34.9 | 10.9 | 0.371 | 1.760 | 2.144 | calibration fast, +0.3 |
| ss | 540.69 | 310.95 | 35.1 | 11.1 | 0.346 | 1.920 | 2.320 | calibration slow, -0.5 |
| ff | 500.94 | 379.51 | 34.6 | 10.6 | 0.401 | 1.768 | 2.136 | calibration slow, 0.0 |

The calibration starts now meet the row's 3 us at every corner, with 0.68 us
to spare at ss. The logic bench checks the same residual on its plant: over
the nine calibration cases at N = 6, 7 and 8 and the three plant corners the
worst bound is 0.267% and the worst residual 0.220% (`signoff sim
signoff/ovesta.toml logic --samples 0 -j 1`, RTL in Icarus against the
behavioural plant). The rebuilt DAC keeps the LSB near the first cut's, so
these figures must be read again once it is in the model bench.
