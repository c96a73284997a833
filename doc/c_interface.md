# Ovesta bring-up library

## 1. Design

`libovesta` is a C99 library that brings the PLL from reset to lock through
the APB registers of `pll_control` (`doc/registers.md`). It reaches the
registers only through two bus callbacks that the caller gives at
initialisation, so it runs unchanged on a processor, a debug probe or a
testbench. The library keeps no global state, allocates no memory and prints
nothing. The caller owns one `struct ovesta` for each PLL and passes it to
every call.

`make sw` compiles `sw/ovesta.c` with gcc (`-std=c99 -O2 -fPIC -Wall -Wextra
-Werror`) into `build/sw/libovesta.so`. Other builds can compile the same two
files into their own image.

## 2. Bus callbacks

The callbacks carry one 16-bit transfer at a byte address. The table gives
their types. The `context` pointer given to `ovesta_init()` is handed back
unchanged on every transfer.

| Type | Prototype | Returns |
|---|---|---|
| `ovesta_read_fn` | `int (*)(void *context, uint32_t address, uint16_t *value)` | 0 when the transfer completed, nonzero for a bus error (`pslverr`) |
| `ovesta_write_fn` | `int (*)(void *context, uint32_t address, uint16_t value)` | 0 when the transfer completed, nonzero for a bus error (`pslverr`) |

## 3. Calls

Every call returns an `enum ovesta_result`. An argument is checked before any
transfer, so a call that returns `OVESTA_BAD_ARGUMENT` makes no bus access. A
call that meets a bus error stops at that transfer. The table lists the calls.

| Call | Arguments | Transfers | Returns |
|---|---|---|---|
| `ovesta_init(device, read, write, context)` | device and both callbacks not null | reads GEAR | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_set_ratio(device, ratio)` | ratio 6, 7 or 8 | reads and writes CONTROL | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_start(device)` | device initialised | reads CONTROL, writes it once or twice | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_wait_lock(device, limit_cycles)` | limit of at least 1 reference cycle | reads STATUS up to ceil(limit_cycles / 2) times | OK, BAD_ARGUMENT, BUS_ERROR, TIMEOUT, CALIBRATION_FAILED |
| `ovesta_read_status(device, status)` | status not null | reads STATUS, BAND and CODE | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_set_locked_gear(device, gear)` | gear 2 to 8 | reads and writes GEAR | OK, BAD_ARGUMENT, BUS_ERROR |

Every call other than `ovesta_init()` also returns `OVESTA_BAD_ARGUMENT` for a
null device or for a device whose initialisation failed.

`ovesta_init()` reads GEAR to see that the block answers. GEAR resets to
0x0508 and the block rejects a gear outside 2 to 8, so a read with a
reserved bit set or a gear field outside 2 to 8 (such as 0x0000 or 0xFFFF
from an empty bus) is taken as a bus error. The check accepts a GEAR that an
earlier session has changed, so the library can be initialised again without
a reset. On any failure the device's callbacks are cleared.

`ovesta_set_ratio()` changes only the ratio field. A change while the block
is enabled opens the loop and runs calibration again. `ovesta_start()` clears
`manual` and sets `enable`. When `enable` is already set it is cleared with
one write first, because writing it high again would not restart the
sequence. The restart then waits SETTLE cycles for the bias again.

`ovesta_read_status()` fills the structure below from three reads, which are
not taken at one instant. The DAC code can move by one LSB between them while
the loop tracks.

| Field | Type | Source |
|---|---|---|
| `calibrated` | `bool` | STATUS.done |
| `calibration_failed` | `bool` | STATUS.failed |
| `locked` | `bool` | STATUS.locked |
| `range` | `uint8_t` | BAND.range |
| `band` | `uint8_t` | BAND.band |
| `code` | `uint16_t` | CODE.dac |

`ovesta_set_locked_gear()` changes only locked_gear and keeps `hold` and
`hold_gear`. Note that `locked` can assert while the gear schedule is still
in an early gear (gear 2 or 4 in the bring-up cases of section 7), so the
gain in use must be read from STATUS.gear.

## 4. Result codes

The table gives the values of `enum ovesta_result`.

| Value | Name | Meaning |
|---|---|---|
| 0 | `OVESTA_OK` | Done |
| 1 | `OVESTA_BAD_ARGUMENT` | Null pointer, value out of range, or device not initialised |
| 2 | `OVESTA_BUS_ERROR` | A callback reported a bus error, or `ovesta_init()` found no block |
| 3 | `OVESTA_TIMEOUT` | `ovesta_wait_lock()` saw no lock within its limit |
| 4 | `OVESTA_CALIBRATION_FAILED` | STATUS.failed is set |

## 5. Waiting for lock

The APB runs on the 125 MHz reference clock, and every transfer takes a setup
cycle and an access cycle, because `pready` is tied high. A read of STATUS
therefore spans at least two reference cycles (`OVESTA_CYCLES_PER_READ`).
`ovesta_wait_lock()` converts its limit into ceil(limit_cycles / 2) polls, so
it waits at least the limit before it returns `OVESTA_TIMEOUT`, and longer on
a bus that adds cycles between transfers. The loop is always bounded by that
count. It returns `OVESTA_CALIBRATION_FAILED` at the first read that shows
STATUS.failed, without waiting for the limit.

The wait can follow `ovesta_set_ratio()` or `ovesta_start()` at once. The
block clears STATUS.locked, done and failed on the cycle after a write of
CONTROL that changes the ratio or clears `enable`, so even a read issued back
to back with that write shows neither the old lock nor the old failure. The
wait then returns on the lock or the failure of the new calibration.

With SETTLE at its reset value, the time from `ovesta_start()` to lock grows
with the number of bias waits that calibration takes, one after `enable` and
one after each change of range. The table gives the cases
`library_bring_up_reset_wait_tt`, `_ss` and `_ff` of the logic bench
(`signoff sim signoff/ovesta.toml logic --corner tt`, RTL in Icarus against
the behavioural plant at N = 8, with the bias settling as at the worst corner).

| Plant corner | Bias waits | Loop closed (cycles) | Locked (cycles) |
|---|---|---|---|
| tt | 4 | 29799 | 29928 |
| ss | 5 | 34800 | 34929 |
| ff | 5 | 34800 | 34929 |

Five bias waits is the most that calibration takes, so a limit of 40000
cycles (320 us) covers a bring-up from reset. The limit must be raised with
SETTLE or WINDOW.

A loss of lock is not reported by the wait. `ovesta_read_status()` shows
`locked` cleared within one count window of a frequency step, and a
following `ovesta_wait_lock()` returns `OVESTA_TIMEOUT` while the loop stays
unlocked.

## 6. Bring-up example

The example brings the PLL to lock at N = 8 over a board's bus functions.

```c
struct ovesta pll;
struct ovesta_status status;
enum ovesta_result result;

result = ovesta_init(&pll, board_apb_read, board_apb_write, &board);
if (result == OVESTA_OK)
    result = ovesta_set_ratio(&pll, 8);
if (result == OVESTA_OK)
    result = ovesta_start(&pll);
if (result == OVESTA_OK)
    result = ovesta_wait_lock(&pll, 40000);
if (result == OVESTA_OK)
    result = ovesta_read_status(&pll, &status);
```

## 7. Verification

The library is tested in the `logic` bench, which loads `build/sw/libovesta.so`
with ctypes and runs each call in its own thread while the callbacks drive the
APB of `pll_control` in Icarus against the behavioural plant. The bench fails
when the library is missing. The table gives the cases and what each checks.

| Case | Checks |
|---|---|
| `library_bring_up_n6`, `_n7`, `_n8` | Lock at the tt plant with a 256-cycle bias wait, status against the driven outputs and the plant's lock code, locked gear 7 reached by the schedule and kept |
| `library_bring_up_reset_wait_tt`, `_ss`, `_ff` | Lock within 40000 cycles with the reset bias wait |
| `library_calibration_failed` | Plant at 0.4 of the ss table, `OVESTA_CALIBRATION_FAILED` at the first failed read, then a restart to lock |
| `library_loss_of_lock` | 20% frequency step after lock, `locked` cleared, `OVESTA_TIMEOUT` after exactly 501 polls for a limit of 1001 |
| `library_bad_arguments` | Ratios 0, 5 and 9, gears 1, 9 and 0xFFFFFFFF, limit 0, null pointers and callbacks, calls before initialisation, each without a transfer |
| `library_absent_block` | A bus reading 0x0000 or 0xFFFF fails `ovesta_init()` |
| `library_bus_errors` | Writes to read-only and reads of unmapped addresses answered with `pslverr` by the RTL, each returned as `OVESTA_BUS_ERROR` |
| `library_wait_after_ratio_write` | `ovesta_wait_lock()` right after `ovesta_set_ratio(6)` in lock at N = 8, its first poll back to back with the write and showing no flag, and the wait ending on the lock at N = 6 |
| `library_wait_after_failure_and_ratio_write` | The same after a failed calibration at N = 8 and a ratio write to N = 7 with the ring restored, the wait ending on the lock at N = 7 and not on the old failure |

The bench's bus samples `prdata` and `pslverr` before the access edge, as an
APB master does, and starts a transfer that the library queues at once at
the next falling edge. Each transfer therefore takes the bus minimum of two
reference cycles, and consecutive calls run back to back.
