# Ovesta control logic registers

## 1. Design

`pll_control` runs on the reference clock and holds the start-up sequencer,
the calibration search, the integral path with its gear schedule, the lock
detector and the register block. The registers sit on an APB slave with a
16-bit data bus and byte addresses. Every transfer completes without wait
states (`pready` is tied high).

Setting `enable` starts the bias and, after the bias wait, calibration with
the loop open (`pump_enable` low). The wait is repeated after every change of
`range`, and a ratio write that arrives before a wait has run to its end
starts the full wait again. Calibration first bisects the two range bits at
band 16 and DAC code 512, and keeps whichever of the result and its faster
neighbour counts nearer 128. It then bisects the five band bits with the DAC at
code 512 and compares the result with its slower neighbour. It measures the
chosen band at DAC codes 0 and 1023, and finally bisects the six segment
bits of the DAC code (bits 9 to 4). The range and band measurements count
divided clocks over 128 reference cycles, which gives 128 at lock for every
ratio. The DAC stage (the two bracket counts and the six search steps) counts
over a longer window of 128 x 2^WINDOW cycles, 1024 after reset, whose
target is the window length for every ratio. The loop is then closed at the
middle of the last segment (low four bits 8). The accumulator is held at that code for a pull-in of
PULL_IN cycles, 32 after reset, while the PFD and pump alone pull the phase
error in. The integral path then runs the gears k = 2, 4, 5, 6 and the
locked gear, moving on after four sign reversals of `early` in each. The
integral step is 2^-k DAC LSB a cycle, and a decision made at reference edge
n moves the DAC code at edge n + 2.

The divided clock runs free while the loop is open, so its phase when the loop
closes is arbitrary and can lead or lag by up to half a reference period (4
ns). Until the pump has pulled that error in to its static value, the sampler
can report the wrong sign of the frequency error. The pump shrinks a lead by a
factor (1 - β) and a lag by 1/(1 + β) each cycle, so at β = 0.15 the 32 cycles
leave at most 46 ps of a 4 ns closing error on top of the static error that
the pump holds against the residual frequency error. The pull-in follows every
closing of the loop, after calibration, in manual mode and after a ratio
change. PULL_IN is read when the loop closes, and 0 starts the integral path
at once.

The residual frequency error after calibration is at most half a segment
(8 LSB) plus one count of the DAC-stage window, because a trial can be
misjudged by one count. With the 1024-cycle window one count is 0.1% of the
output frequency, against 0.78% over 128 cycles, so the residual stays under
1%. The long window adds 8 x 896 cycles (57 us) to calibration.

The DAC code drives the current DAC through 63 segment lines (`therm`, line i
high when the code's bits 9 to 4 exceed i) and 4 binary lines (`bin`, the
code's bits 3 to 0). Both change on the same clock edge as the code. The
segment lines are registered in eight groups, each behind its own clock
gate, which opens only on an edge where one of the group's lines changes.

Calibration fails, and the loop stays open with the DAC at code 512, when the
counts at codes 0 and 1023 do not bracket the DAC-stage target with one count
to spare (at most 1023 at code 0 and at least 1025 at code 1023 with the reset
window). It stays failed until `enable` is cleared or the ratio is changed.
WINDOW is read when calibration starts, so a write during calibration takes
effect at the next one.

`locked` is asserted when the last count window gave 127 to 129, `early`
reversed at least four times in the last 128 cycles, and the accumulator is
not at either rail. It is cleared on the next cycle when a count window fails,
when the accumulator reaches a rail, or when `early` has not reversed for 128
cycles. A count window that passes 129 before its end fails at once.

A write of a new ratio, or a write that clears `enable`, clears `locked`,
`done` and `failed` on the next cycle, together with `pump_enable`. A read of
STATUS issued back to back with that write therefore never shows the old
lock or the old calibration result.

## 2. Register map

The table lists every register. Addresses not listed, and addresses that are
not a multiple of 4, are unmapped. Reserved bits read as 0 and are ignored on
a write.

| Address | Register | Field | Bits | Reset | Access | Description |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | enable | 0 | 0 | RW | Bias enable and start of the sequence; clearing it opens the loop and stops the sequencer |
| 0x00 | CONTROL | ratio | 2:1 | 2 | RW | Divider ratio N - 6 (0, 1, 2 for N = 6, 7, 8); a change while enabled opens the loop, clears locked, done and failed, and runs calibration again |
| 0x00 | CONTROL | manual | 3 | 0 | RW | Skip calibration and close the loop at the preset range, band and code after the bias wait |
| 0x04 | SETTLE | cycles | 15:0 | 5000 | RW | Bias wait after `enable`, after each range change and after a ratio change during a wait, in reference cycles (5000 is 40 us) |
| 0x08 | GEAR | locked_gear | 3:0 | 8 | RW | k of the last gear of the schedule, 2 to 8 |
| 0x08 | GEAR | hold | 4 | 0 | RW | Hold the integral gain at hold_gear instead of running the schedule |
| 0x08 | GEAR | hold_gear | 11:8 | 5 | RW | k used while hold is set, 2 to 8 |
| 0x0C | PRESET_CODE | code | 9:0 | 512 | RW | DAC code used in manual mode |
| 0x10 | PRESET_BAND | band | 4:0 | 16 | RW | Band used in manual mode |
| 0x10 | PRESET_BAND | range | 9:8 | 2 | RW | Range used in manual mode |
| 0x14 | WINDOW | code_window | 1:0 | 3 | RW | Count window of the DAC stage, 128 x 2^code_window reference cycles (3 is 1024) |
| 0x20 | STATUS | locked | 0 | 0 | RO | Copy of the `locked` output |
| 0x20 | STATUS | failed | 1 | 0 | RO | Calibration failed, cleared by a ratio change or by clearing enable |
| 0x20 | STATUS | done | 2 | 0 | RO | Calibration finished and the loop is closed, cleared as failed |
| 0x20 | STATUS | pump_enable | 3 | 0 | RO | Copy of the `pump_enable` output |
| 0x20 | STATUS | saturated | 4 | 0 | RO | Accumulator at 0 or at 1023 with a zero fraction |
| 0x20 | STATUS | gear | 11:8 | 2 | RO | Integral gain k in use |
| 0x20 | STATUS | state | 15:12 | 0 | RO | Sequencer state (section 4) |
| 0x24 | CODE | dac | 9:0 | 512 | RO | DAC code driven now |
| 0x28 | BAND | band | 4:0 | 16 | RO | Band driven now |
| 0x28 | BAND | range | 9:8 | 2 | RO | Range driven now |
| 0x2C | COUNT | count | 11:0 | 0 | RO | Last count of divided clocks (calibration window, or the 128-cycle lock window while tracking) |
| 0x30 | COUNT_LOW | count | 11:0 | 0 | RO | Count at DAC code 0 in the chosen band, over the DAC-stage window |
| 0x34 | COUNT_HIGH | count | 11:0 | 0 | RO | Count at DAC code 1023 in the chosen band, over the DAC-stage window |
| 0x40 | PULL_IN | cycles | 7:0 | 32 | RW | Reference cycles for which the accumulator is held after the loop closes |

## 3. Bus errors

A transfer answers `pslverr` and changes no register in these cases:

- a read or write of an unmapped address;
- a write to a read-only register (0x20 to 0x34);
- a write of ratio 3 to CONTROL;
- a write of locked_gear or hold_gear outside 2 to 8 to GEAR.

## 4. Sequencer states

The table gives the values of STATUS.state.

| Value | State | Meaning |
|---|---|---|
| 0 | OFF | `enable` is low |
| 1 | WAIT | Bias wait after `enable`, a range change or a ratio change before the bias has settled |
| 2 | GUARD | Eight cycles for the synchroniser and the DAC before a count |
| 3 | COUNT | Counting divided clocks over 128 cycles, or the DAC-stage window |
| 4 | DECIDE | Next search step |
| 5 | CLOSE | Loading the final code and closing the loop |
| 6 | TRACK | Loop closed, pull-in, then gear schedule, with lock detection running |
| 7 | FAILED | Calibration failed, loop open |
| 8 | RESTART | Loop opened for a ratio change |

## 5. Notes

The SETTLE reset value of 40 us covers the 35.3 us that a tail unit of the
bias takes to settle to 5e-4 of its final current after `enable`, which
holds the ring within one DAC LSB of frequency, at the worst crossing (ss,
-40 C, 1.14 V with worst-case passives, `signoff sim bench/crossings.toml
bias --corner ss_cold_wcs`, schematic). The margin is 13%, and the wait must
be raised if a later bias run measures more.

The sequencer skips the wait on a ratio change only when the last wait ran
to its end and the range stays. A flag that is set at the end of each wait
and cleared by reset, by clearing `enable` and by every change of range
keeps that record.

The divided clock reaches the logic through a 12-bit Gray-coded counter
clocked by `div` and a two-flop synchroniser, its one clock-domain crossing.
Twelve bits hold a 1024-cycle count of a ring running up to four times its
target without wrapping.
The ratio is changed only with the loop open: a write of a new ratio first
clears `pump_enable`, and the `ratio` output follows on the next cycle.
