# STATUS kept a lock or a result that no longer held

Design review finding 39 found that STATUS kept `locked`, `done` and
`failed` for two cycles after a ratio write, so a read issued back to back
with the write gave 0x8805 (state RESTART, locked, done). `ovesta_wait_lock()`
called right after `ovesta_set_ratio()` could then return `OVESTA_OK` or
`OVESTA_CALIBRATION_FAILED` at once. `done` and `failed` also stayed set
after `enable` was cleared.

`done` and `failed` were cleared only when the sequencer passed through OFF
or RESTART, one cycle after the request, and `locked` fell one cycle after
the state left TRACK. The bench did not see it, because its bus left an idle
cycle between transfers and sampled `prdata` after the clock edge, two cycles
later than an APB master would.

The flags are now cleared in the same cycle as the request: `done` and
`failed` in the sequencer's ratio-request and disable branches, and `locked`
through the loss-of-lock term, which now includes both. The bench's bus
samples `prdata` and `pslverr` before the access edge and starts a queued
transfer at the next falling edge, so transfers run back to back.

The logic bench case `status_after_ratio_write` writes CONTROL and reads
STATUS in the next three transfers, in lock and after a failed calibration,
for a ratio write and for a disable. On the old RTL the reads gave 0x8805,
0x0805 and 0x8202. The library cases `library_wait_after_ratio_write` and
`library_wait_after_failure_and_ratio_write` call `ovesta_wait_lock()` right
after `ovesta_set_ratio()`. On the old RTL the first returned OK on its first
poll with no lock at the new ratio, and the second returned
`OVESTA_CALIBRATION_FAILED`. With the fix every case passes
(`python3 bench/logic.py`).
