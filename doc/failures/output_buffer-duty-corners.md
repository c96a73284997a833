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

## 5. Delays along the chain

A scratch transient of the bench's circuit at its 1000 MHz case (band 8, the ring's tail current of that case in the bench's own run at each corner, schematic buffer on the extracted ring) splits the error by stage. The table gives, for each stage, the delay of the edge that leads to the rising output less that of the edge that leads to the falling one, for `clk_out` at tt, ss and ff (ss at 125 C and 1.14 V, ff at -40 C and 1.26 V, as in the bench).

| Stage | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| Pair and mirror to `x` | -2.7 | 22.6 | -5.2 |
| First inverter (M6, M7) | 14.1 | 32.5 | 11.5 |
| Second inverter | 0.3 | 4.7 | -0.2 |
| Output inverter | 2.8 | 5.7 | -0.1 |
| Duty in that run (%) | 49.64 | 44.23 | 50.76 |

At ss the falling edge of `x`, which waits for the mirror node to charge through the small mirror (M4, M5), and the rising edge of the first inverter's output, driven by its 0.8 um PMOS, are both slow. Both delay the rising edge of the output, so their errors add.

## 6. Further attempts

Each attempt changed the buffer's subcircuit in that scratch deck and gives the duty of `clk_out` in the 1000 MHz case. None was taken into the cell.

| Attempt | Change | ss (%) | tt (%) | ff (%) |
|---|---|---|---|---|
| present cell | M4, M5 1.5u/0.26u, M6 0.8u, M7 1u | 44.23 | 49.64 | 50.76 |
| 4 | first inverter M6 3u, M7 1.5u, so that its edges are short | 50.70 | 54.77 | 54.71 |
| 5 | attempt 4 with the mirror M4, M5 at 3u/0.26u, to speed the fall of `x` | 59.73 | 61.85 | 61.40 |
| 6 | mirror at 4u/0.26u, M6 3u, M7 1.5u | 63.36 | 64.32 | 63.54 |
| 7 | mirror at 4u/0.26u, M6 0.6u, M7 1.5u, to bring the centre down | 44.00 | 49.99 | 52.98 |
| 8 | mirror at 2u or 2.5u, M6 1.2u to 2u, M7 1.5u (six runs) | 47.25 to 54.48 | 52.21 to 57.86 | 53.31 to 58.06 |
| 9 | one or two N units on `nbias` bleeding both `x` and the mirror node, so that the mirror turns off faster | 44.07, 44.12 | 49.99, 50.12 | 51.65, 52.49 |

A stronger first inverter halves its own share of the error but leaves the mirror's share, and a wider mirror brings ss, tt and ff within 1% of each other but moves all three to 60 to 64%. Every sizing that brings the centre back to 50% does so by skewing an inverter, and that skew is itself slower at ss, so the spread over ss, tt and ff stayed at 4 to 9% in every combination that was run. Bleeding both sides of the mirror changed nothing at ss.

## 7. Conclusion

Out of reach with this circuit after nine attempts. The output is made from one edge of the mirror node and one of `x`, which do not track over process and temperature. A buffer whose two output edges each come from the same kind of edge, for example two mirror outputs of the same pair driving a latch, or a duty-cycle loop on the averaged output, is the next step. Either changes the load on the ring or adds devices beyond the budget of 16, and neither has been drawn.
