# Model bench over its time

The `model` bench must take at most 3 CPU-minutes at ss and at ff and 8 at
tt with the jitter estimate, on one idle core. The pump-mirror fault reruns
the bench at every corner, so both figures count twice in a sign-off run.
Before this change the bench made the jitter estimate at every corner and
took 724 s of CPU at tt (`signoff sim signoff/ovesta.toml model --corner tt`,
user and system time from GNU `time`).

## 1. Cause

Three items set the time. Each figure below is user and system time on a
machine loaded with 15 to 25 runnable processes on 8 cores, so an idle core
will take less.

| Item | CPU time | Runs a corner |
|---|---|---|
| Ring run, 30 ns with its held start | 28.4 s | 13 at tt |
| Detector deck of the detector bench | 91 s | 1 |
| Jitter estimate (kicks, `.noise`, edges) | 292 s | 1, at tt |

The ring run holds the ring's nodes, `tail` and the dump at their start
values through the operating point, which then needs gmin or source
stepping: 3739 of the run's 10038 iterations. The detector deck is the
detector bench's own, and its 18 transients at a 1 ps step are not the
model's to shorten. Fewer kicks in the jitter estimate move its total by
0.15 ps (`doc/jitter.md`, section 3), so they stay at 24.

## 2. Fix

- The jitter estimate runs at tt alone, where its rows are read.
- Every ring run carries a nodeset from one operating point at its range,
  found by a run of two time points. The held operating point then converges
  in 4 iterations. The frequency moved by 62 kHz (0.18 LSB) at band 12 and
  code 512 at tt.
- The range search starts at range 2 and stops once a measured run lies
  beyond the target, which takes two ranges at each corner instead of four.
- The lock code is taken from the preset on the target's side and the three
  runs around it, one ring run fewer.
- The loop model's noise transfers are evaluated from their equations rather
  than through transfer-function objects, which took 6 s for each round of
  the jitter estimate's grid.

The table gives the bench's time after the change, from
`signoff sim signoff/ovesta.toml model --corner CORNER` (extracted ring),
with its parts as the bench prints them.

| Corner | CPU time | Block runs | Jitter | Target |
|---|---|---|---|---|
| tt | 650 s | 353 s | 292 s | 480 s |
| ss | 309 s | 305 s | | 180 s |
| ff | 344 s | 341 s | | 180 s |

The bench still misses its time at every corner. At ss and ff the detector
deck takes about half of the target, and the ten ring runs and two
operating points the rest. Shorter ring runs would move the frequency of
the lock code by more than an LSB, because the ring's period still moves by
0.1% between 12 and 30 ns (tt, band 12, code 512).
