# output_buffer: duty cycle outside 49 to 51% away from tt

## 1. Observation

On the extracted ring the duty of `clk_out` and of the divider's input was
49.5 to 51.0% at tt, but 45.5 to 47.2% at ss and 44.5 to 46.3% at ss, -40 C,
1.14 V with best-case passives, against the 49 to 51% target (`output_buffer`
bench, cases 750, 1000 and 1100 MHz).

## 2. Cause

The mirror output `x` is pulled up by the pair's current against the mirror
and read by a first inverter whose threshold was centred at tt. The pair's
current comes from the unranged `nbuffer` line and moves from 113 uA at ss to
211 uA at ff, and the inverter's threshold moves with the process, so the two
errors add at ss. The runs below show the duty at ss rising as the current
falls, from 43 to 46% at 113 uA to 53 to 56% at 57 uA, so a fixed current
and inverter ratio that centres ss would have to be checked again at tt and
ff, where the current is 1.3 and 1.9 times larger.

## 3. Attempts

The table gives the duty, least to most over the three cases and both
buffers, for each change.

| Attempt | Change | Run | Duty (%) |
|---|---|---|---|
| before | 14 units of 16u/0.5u, 140 uA, pair 16 um | ss, section 5 of the output buffer's crossings document | 45.5 to 47.2 |
| 1 | tail of 28 units of 16u/0.3u, 140 uA | `signoff sim signoff/ovesta.toml output_buffer --corner ss` | 43.4 to 46.5 |
| 1 | same | `--corner tt` | 49.3 to 50.0 |
| 1 | same | `--corner ff` | 49.8 to 51.4 |
| 2 | as before, tail fed from one `nbuffer` unit, 70 uA | `signoff sim signoff/ovesta.toml output_buffer --corner ss` | 53.2 to 55.5 |
| 2 | same | `signoff sim bench/crossings.toml output_buffer --corner ss_cold_bcs` | 52.0 to 53.6 |
| 3 | as 1, tail fed from one `nbuffer` unit, 70 uA, pair 8 um | `signoff sim bench/crossings.toml output_buffer --corner ss_cold_bcs` | 48.7 to 49.9 |

Every run used the extracted ring and the buffer's schematic.

## 4. Conclusion

The target is not met. Attempt 1 was taken for the tail margin (note
"output_buffer: tail out of saturation at ss, -40 C with best-case passives")
and leaves the duty at 43.4 to 46.5% at ss. Attempt 3 gave 48.7 to 49.9% at the
cold crossing, the nearest of the three, but it removes about half of the buffer's gate load from
each ring output, which lowers the ring's current at 1000 MHz by 11% and moves
every band that calibration picks. It was not run at tt, ss or ff, and it can
only be taken together with new runs of the `ring`, `ring_short` and `loop`
benches at every corner.
