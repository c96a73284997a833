# Ovesta 1 GHz hybrid proportional ring PLL

## 1. Description

Ovesta is a ring PLL for the forwarded clock of a die-to-die link, on IHP
SG13G2 at 1.2 V. It multiplies a 125 MHz reference by N = 6, 7 or 8 to give
750, 875 or 1000 MHz at `clk_out`.

The oscillator is a three-stage pseudo-differential current-starved ring,
whose supply node `tail` is fed by three currents: a fixed base current, a
10-bit current DAC of 63 steered segments and 4 binary bits, and a
differential charge pump. The loop has two paths
into `tail`. A bang-bang sampler clocked by the reference drives a digital
integral path in the control logic `pll_control`, which steers the DAC. A
tri-state PFD drives the charge pump, which acts on the tail current during
each PFD pulse. This analog proportional path needs no clock, so it bypasses
the two reference cycles of latency of the digital path. The sampler's
threshold sets the static phase error.

Every tail current and the pump are mirrored from one ranged current of the
bias block, so a 2-bit coarse range scales the base current, the DAC and
both halves of the pump together. A 5-bit bank of switched MIM capacitors
sets the ring's band. After `enable` the control logic waits for the bias,
calibrates range, band and DAC code with the pump idle, closes the loop and
runs the integral gain through a gear schedule to lock.

The features are the following:

- analog proportional path (PFD and charge pump) beside a digital integral path with a first-order delta-sigma DAC modulator
- output range of 207 to 2503 MHz over four ranges, 32 bands and the DAC at the corners, on the extracted ring
- calibration of range, band and DAC code by counting divided clocks, with a failure flag
- lock detection from the count, the reversals of `early` and the accumulator's rails
- APB register interface with a 16-bit data bus
- supply of 1.14 to 1.26 V over -40 to 125 C, with about 4.7 mW in lock at tt (3.02 mW for the analog core, 1.71 mW for the control logic)

## 2. Block diagram

The figure shows the blocks of `pll_core` and the signals between them.

```
ref_in ──► buf ──► ref ──┬─────────────────────────┐
                         ▼                         ▼
          pump_enable ─► pfd ──► up, dn ─┐      sampler ──► early
                         ▲               │         ▲
       ┌──► buf ──► div ─┴───────────────┼─────────┴──► div
       │                                 ▼
    divider ◄── ratio               charge_pump
       ▲                                 │
       │ therm, bin ──► current_dac ──► tail
       │                                 ▼
 output_buffer ◄──── outp, outn ◄────── ring ◄── band
                         │
                         └──► output_buffer ──► clk_out

enable, range ──► bias ──► pbias, nbias (ranged) and nbuffer, to every tail source and both buffers
```

The control logic `pll_control` runs on the reference clock. It takes
`early` and the buffered divided clock `div` from the core, and drives
`enable`, `pump_enable`, `range`, `band`, the DAC code (`therm`, `bin`) and
`ratio`. The buffers on `ref` and `div` are kit cells (`sg13g2_buf_8`).

## 3. Pins

The table gives the ports of `pll_core` (`spice/pll_core.spice`). Lines
marked static change only while the loop is open.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| `vdd` | supply | | Core supply, 1.2 V nominal |
| `vss` | supply | | Ground |
| `ref_in` | input | reference | 125 MHz reference clock, full-swing CMOS, into a kit buffer (`sg13g2_buf_8`) |
| `enable` | input | static | Bias enable |
| `pump_enable` | input | reference | PFD enable, low holds both PFD flip-flops reset and the pump idle |
| `range1`, `range0` | input | static | Coarse range of the bias, 0 to 3 |
| `band4` to `band0` | input | static | Capacitor band of the ring, 0 (slowest) to 31 |
| `therm62` to `therm0` | input | reference | DAC segment lines, 16 LSB each (`therm[i]` is high when code[9:4] > i) |
| `bin3` to `bin0` | input | reference | DAC code bits 3:0, binary |
| `ratio1`, `ratio0` | input | static | Divider ratio N - 6 (0, 1, 2 for N = 6, 7, 8) |
| `clk_out` | output | output clock | 750, 875 or 1000 MHz, drives 200 fF |
| `early` | output | reference | Sampler decision, high when the divided clock led the reference |
| `div` | output | divided clock | Buffered divided clock, the same net as the PFD's and the sampler's input, for the logic's counter (10 fF of wire on it) |

The control logic `pll_control` (`rtl/pll_control.sv`) runs on the
reference clock. Its ports are given in the next table.

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | input | 1 | Reference clock |
| `rst_n` | input | 1 | Asynchronous reset, active low |
| `psel`, `penable`, `pwrite` | input | 1 each | APB control |
| `paddr` | input | 8 | APB byte address |
| `pwdata` | input | 16 | APB write data |
| `prdata` | output | 16 | APB read data |
| `pready` | output | 1 | Tied high, no wait states |
| `pslverr` | output | 1 | Bus error (section 4) |
| `early` | input | 1 | From the sampler |
| `div` | input | 1 | Divided clock, counted through a Gray-coded counter and a two-flop synchroniser |
| `range`, `band`, `dac`, `ratio` | output | 2, 5, 10, 2 | Range, band, DAC code and ratio |
| `therm` | output | 63 | DAC code bits 9:4 as the segment lines `therm62` to `therm0` of `current_dac`, registered with the code in eight clock-gated groups |
| `bin` | output | 4 | DAC code bits 3:0, the lines `bin3` to `bin0` of `current_dac`, from the code register |
| `enable`, `pump_enable` | output | 1 each | Bias and pump enables |
| `locked` | output | 1 | Lock indicator |

## 4. Registers

The registers sit on an APB slave with byte addresses. Every transfer
completes without wait states. The table lists every field, as the RTL
defines it. Addresses not listed and addresses that are not a multiple of 4
are unmapped, and reserved bits read as 0.

| Address | Register | Field | Bits | Reset | Access | Description |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | enable | 0 | 0 | RW | Bias enable and start of the sequence, cleared to open the loop |
| 0x00 | CONTROL | ratio | 2:1 | 2 | RW | N - 6, a change while enabled opens the loop and calibrates again |
| 0x00 | CONTROL | manual | 3 | 0 | RW | Close the loop at the preset range, band and code after the bias wait |
| 0x04 | SETTLE | cycles | 15:0 | 5000 | RW | Bias wait after `enable` and each range change, in reference cycles |
| 0x08 | GEAR | locked_gear | 3:0 | 8 | RW | k of the last gear, 2 to 8 |
| 0x08 | GEAR | hold | 4 | 0 | RW | Hold the integral gain at hold_gear |
| 0x08 | GEAR | hold_gear | 11:8 | 5 | RW | k used while hold is set, 2 to 8 |
| 0x0C | PRESET_CODE | code | 9:0 | 512 | RW | DAC code in manual mode |
| 0x10 | PRESET_BAND | band | 4:0 | 16 | RW | Band in manual mode |
| 0x10 | PRESET_BAND | range | 9:8 | 2 | RW | Range in manual mode |
| 0x14 | WINDOW | code_window | 1:0 | 3 | RW | DAC-stage count window, 128 x 2^code_window cycles |
| 0x20 | STATUS | locked | 0 | 0 | RO | Copy of `locked` |
| 0x20 | STATUS | failed | 1 | 0 | RO | Calibration failed |
| 0x20 | STATUS | done | 2 | 0 | RO | Calibration finished and the loop closed |
| 0x20 | STATUS | pump_enable | 3 | 0 | RO | Copy of `pump_enable` |
| 0x20 | STATUS | saturated | 4 | 0 | RO | Accumulator at 0, or at 1023 with a zero fraction |
| 0x20 | STATUS | gear | 11:8 | 2 | RO | Integral gain k in use |
| 0x20 | STATUS | state | 15:12 | 0 | RO | Sequencer state |
| 0x24 | CODE | dac | 9:0 | 512 | RO | DAC code driven now |
| 0x28 | BAND | band | 4:0 | 16 | RO | Band driven now |
| 0x28 | BAND | range | 9:8 | 2 | RO | Range driven now |
| 0x2C | COUNT | count | 11:0 | 0 | RO | Last count of divided clocks |
| 0x30 | COUNT_LOW | count | 11:0 | 0 | RO | Count at DAC code 0 in the chosen band |
| 0x34 | COUNT_HIGH | count | 11:0 | 0 | RO | Count at DAC code 1023 in the chosen band |
| 0x40 | PULL_IN | cycles | 7:0 | 32 | RW | Cycles for which the accumulator is held after the loop closes |

A transfer answers `pslverr` and changes nothing when it reads or writes an
unmapped address, writes a read-only register (0x20 to 0x34), writes ratio 3,
or writes locked_gear or hold_gear outside 2 to 8. The next table gives the
values of STATUS.state.

| Value | State | Meaning |
|---|---|---|
| 0 | OFF | `enable` is low |
| 1 | WAIT | Bias wait |
| 2 | GUARD | Eight cycles before a count |
| 3 | COUNT | Counting divided clocks |
| 4 | DECIDE | Next search step |
| 5 | CLOSE | Loading the final code and closing the loop |
| 6 | TRACK | Loop closed, pull-in, gear schedule and lock detection |
| 7 | FAILED | Calibration failed, loop open at code 512 |
| 8 | RESTART | Loop opened for a ratio change |

The sequence, the calibration search and the lock rule are described in
`doc/registers.md`.

## 5. C interface

The bring-up library `libovesta` (`sw/`, built by `make sw` into
`build/sw/libovesta.so`) reaches the registers only through two bus
callbacks that the caller gives at initialisation, one to read and one to
write a 16-bit register, each returning nonzero for a bus error (`pslverr`).
It keeps no global state and never waits without a limit. The table lists
its calls. `doc/c_interface.md` gives the prototypes, the status structure
and a bring-up example.

| Call | Does | Returns |
|---|---|---|
| `ovesta_init` | checks the callbacks and that the block answers (GEAR) | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_set_ratio` | sets N to 6, 7 or 8 | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_start` | sets `enable`, which starts the bias wait and calibration | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_wait_lock` | polls STATUS for at most the given number of reference cycles (two a read) | OK, BAD_ARGUMENT, BUS_ERROR, TIMEOUT, CALIBRATION_FAILED |
| `ovesta_read_status` | calibrated, calibration failed, locked, range, band and DAC code | OK, BAD_ARGUMENT, BUS_ERROR |
| `ovesta_set_locked_gear` | sets the locked gear, 2 to 8 | OK, BAD_ARGUMENT, BUS_ERROR |

The `logic` bench loads the library with ctypes and drives the APB of
`pll_control` in Icarus against the behavioural plant: bring-up to lock at
N = 6, 7 and 8, a calibration that can't succeed, a loss of lock, bad
arguments and writes that answer `pslverr`. With the reset bias wait and the
six-bit DAC search, lock came 29928 to 34929 reference cycles after
`ovesta_start` at N = 8 over the plant's tt, ss and ff tables
(`doc/c_interface.md`), so a limit of 40000 cycles is used.

## 6. Electrical characteristics

The table holds every row of the specification: those of
`signoff/ovesta.limits.toml` and the ring's own row of
`signoff/ring.limits.toml`. Typical is tt, and minimum and maximum are taken
over tt, ss and ff. A figure marked CI comes from the CI run of the committed
head, the `signoff run` of `.ci/run` whose figures `README.md` gives. A figure
marked sim comes from one `signoff sim signoff/ovesta.toml BENCH --corner C`
run made for this sheet on an earlier head, which the figure's text names
(for the `ring` bench, the sweep of section 6.1, and for `ring_start`,
`signoff/ring.toml`). The Source column
says whether the figure comes from the extracted layout, the schematic or the
model.

| Row | Parameter | Limit | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|
| `range_low` | Lowest output frequency | at most 750 MHz | 207.0 MHz (`ring` ss, CI) | 297.2 MHz (`ring` tt, CI) | 486.4 MHz (`ring` ff, CI) | extracted ring, schematic bias and DAC |
| `range_high` | Highest output frequency | at least 1000 MHz | 1193.1 MHz (`ring` ss, CI) | 1701.4 MHz (`ring` tt, CI) | 2503.4 MHz (`ring` ff, CI) | extracted ring, schematic bias and DAC |
| `band_overlap` | Least overlap of adjacent bands | at least 5% | 31.21% (`ring` ss, CI) | 34.62% (`ring` tt, CI) | 36.18% (`ring` ff, CI) | extracted ring, schematic bias and DAC |
| `jitter` | Integrated jitter, 10 kHz to 62.5 MHz | at most 10 ps rms at tt | tt only | 5.31 ps (`model` tt, CI) | tt only | model estimate, extracted ring |
| `jitter_stretch` | Integrated jitter, stretch goal | at most 8 ps rms at tt | tt only | 5.31 ps (`model` tt, CI) | tt only | model estimate, extracted ring |
| `phase_margin` | Phase margin with the integral latency, at the noiseless bang-bang gain | at least 50 deg | 73.86 deg (`model` tt, CI) | 73.86 deg (`model` tt, CI) | 75.26 deg (`model` ss, CI) | model, extracted ring's and pump's measured gains |
| `bandwidth` | Closed-loop bandwidth at the noiseless bang-bang gain | at most 12.5 MHz | 9.22 MHz (`model` tt, CI) | 9.22 MHz (`model` tt, CI) | 10.74 MHz (`model` ff, CI) | model, extracted ring's and pump's measured gains |
| `lock_time` | Lock from preset codes, 1 ns phase error | at most 3 us | 1.37 us (`model` ff, CI) | 1.46 us (`model` tt, CI) | 1.65 us (`model` ss, CI) | model, extracted ring's and pump's measured gains |
| `lock_transistors_typical` | Closed loop reaches and holds lock, tt | locked | tt only | locked (`loop` tt, CI) | tt only | schematic, extracted ring |
| `lock_transistors` | Closed loop reaches and holds lock | locked | not locked (`loop` ss, CI, listed) | locked (`loop` tt, CI) | locked (`loop` ff, CI) | schematic, extracted ring |
| `reference_spur` | Reference spur in lock | at most -35 dBc | -69.9 dBc (`loop` tt, CI) | -69.9 dBc (`loop` tt, CI) | -36.7 dBc (`loop` ss, CI, not locked); -48.0 dBc (`loop` ff, CI) | schematic, extracted ring, convergence last shown on the first DAC (section 11) |
| `power` | Supply power of the analog core in lock | at most 20 mW at tt | tt only | 3.02 mW (`loop` tt, CI) | tt only | schematic, extracted ring; the control logic adds 1.71 mW (`flow`, section 8) |
| `model_agreement` | Model against transistors, phase step | at most 20% | 2.95% (`loop` tt, CI) | 2.95% (`loop` tt, CI) | 21.28% (`loop` ss, CI, not locked, listed) | model against schematic with extracted ring |
| `static_phase_error` | Static phase error, no trim | at most 25 ps | 0.08 ps (`detector` ff, CI) | 0.18 ps (`detector` tt, CI) | 0.47 ps (`detector` ss, CI) | schematic |
| `static_phase_error_mismatch` | Static phase error, 10 mismatch samples | at most 25 ps | 0.04 ps (`detector` tt, CI) | 10 samples at tt | 5.93 ps (`detector` tt, CI) | schematic |
| `logic_bench` | Failed checks of the logic bench | 0 | no corners | 0 of 519 (`logic`, CI) | no corners | RTL in Icarus against a behavioural plant, with the C library's cases |
| `logic_reset` | Output bits unknown after reset | 0 | no corners | 0 over 12 output ports (`logic`, CI) | no corners | RTL in Icarus |
| `flow_violations` | Violations after detailed routing | 0 | no corners | 0 (`flow`, CI) | no corners | routed `pll_control` |
| `setup_slack_slow` | Setup slack, slow corner, 5% derate | at least 0 ns | slow corner | 0.234 ns (`flow`, CI) | slow corner | routed `pll_control`, its extracted parasitics |
| `hold_slack_slow` | Hold slack, slow corner, 5% derate | at least 0 ns | slow corner | 0.170 ns (`flow`, CI) | slow corner | routed `pll_control`, its extracted parasitics |
| `setup_slack_fast` | Setup slack, fast corner, 5% derate | at least 0 ns | fast corner | 1.438 ns (`flow`, CI) | fast corner | routed `pll_control`, its extracted parasitics |
| `hold_slack_fast` | Hold slack, fast corner, 5% derate | at least 0 ns | fast corner | 0.102 ns (`flow`, CI) | fast corner | routed `pll_control`, its extracted parasitics |
| `ring_differential_start` | Bands of 0, 15 and 31 that start differential, ring alone | at least 3 | 3 (`ring_start` ss and ff, CI) | 3 (`ring_start` tt, CI) | 3 (`ring_start` ss and ff, CI) | extracted ring |

Every row that has a figure is met at every corner it names, but for the
transistor loop at ss, which does not lock within its 84 cycles and whose
model agreement is read on that unlocked run (section 6.2). The integrated
jitter is an estimate (section 9). The lock rows hold the transistor loop to
the following rule over the last 32 of 84 reference cycles: the phase error
deviates from its own mean by at most 10 ps, that mean is within 25 ps,
`early` takes both values, and the DAC code moves by at most 1 LSB net. The
spur is read from the `clk_out` edge times over those 32 cycles. The
project's own rows, which hold block targets, are in `signoff/ovesta.toml`,
and those not met are in section 11.

### 6.1 Frequency plan

Calibration picks a range at band 16 and mid-scale, bisects the band at
mid-scale and then bisects the six segment bits of the DAC (code[9:4]),
counting divided clocks against the reference. The next table gives the
plan of the extracted ring from the `ring` bench, with the range and band
that calibration picks for N = 6, 7 and 8, the least distance of those bands
to the ends of the bank and the mean tail voltage at 1000 MHz. The span is
that of the band picked for N = 8 in the CI rows and the least over every
band in the sweep's row. The CI rows come from the rebuilt DAC with range 3
on its own bias leg, and the sweep's row from the head before the DAC's
rebuild.

| Run | fmin (MHz) | fmax (MHz) | Least overlap (%) | Least span (%) | Calibration for N = 6, 7, 8 (range/band) | Least distance to the bank's ends | Tail at 1000 MHz (V) |
|---|---|---|---|---|---|---|---|
| `ring` tt, CI | 297.2 | 1701.4 | 34.6 | 37.2 | 1/5, 2/19, 2/9 | 5 | 0.761 |
| `ring` ss, CI | 207.0 | 1193.1 | 31.2 | 34.0 | 3/18, 3/8, 3/2 | 2 | 0.790 |
| `ring` ff, CI | 486.4 | 2503.4 | 36.2 | 38.5 | 0/13, 1/26, 1/15 | 5 | 0.714 |
| Ring sweep tt, sim | 311.2 | 1655.1 | 32.0 | 34.6 | 1/7, 2/21, 2/12 | 7 | 0.771 |

The `ring` bench runs band 16 of every range, calibration's own bisection
for N = 6, 7 and 8, the plan's two ends and the band pairs with the least
overlap. At ss, 125 C the band picked for N = 8 lies two bands from the
fast end, the least of every corner and end, because the rebuilt DAC gives
about 7% less current at mid-scale than the first, which range 3's own bias
leg makes up. The ring sweep (`make ring-sweep`, which
sets `RING_SWEEP=1`) runs every band of every range at codes 0 and 1023, 260
runs in 2225 s at tt. Its least overlap and span fall in range 3, which
calibration does not pick at tt. The next table gives them by range.

| Range | Least span (%) | Least overlap (%) |
|---|---|---|
| 0 | 40.9 | 39.1 |
| 1 | 38.8 | 37.2 |
| 2 | 36.2 | 33.6 |
| 3 | 34.6 | 32.0 |

![Tuning curves](tuning_curves.png)

*Figure 6.1. Tuning curves of every band in every range at DAC codes 0 and
1023, from the ring sweep at tt (`RING_SWEEP=1 signoff sim
signoff/ovesta.toml ring --corner tt`, sim), extracted ring with the
schematic bias and DAC.*

The sweep has not been run on the extracted ring at ss or ff. At those
corners the plan is that of the `ring` bench in the table above.

### 6.2 Lock on transistors

The `loop` bench runs the whole core on transistors, with the extracted ring
and `pll_control` in d_cosim in its tracking state at gear 5. It starts from
a preset taken from six or seven runs of the extracted ring at that corner,
with the integral path at the preset's code of lock and its fraction and the
divided clock lagging by 1 ns at the detector inputs, and runs 84 reference
cycles. Every deck of the bench takes a 10 ps maximum step. The 128-cycle form of the same deck is `make
loop-transistors` (`doc/loop_transistors.md`).

The next table gives the loop runs. The mean and deviation of the phase
error, the net code move and the reversals of `early` are taken over the last
32 cycles. The CI rows are this head's, and the first-release rows are those
of the 128-cycle bench that drew the figures below.

| Run | Start (range, band, code) | Mean phase error (ps) | Deviation (ps) | Net code move (LSB) | Reversals of `early` | Spur (dBc) | Model agreement (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| `loop` tt, CI | 2, 9, 505 + 7/256 | -0.56 | 1.32 | 0 | 16 | -69.9 | 2.95 | 3.02 |
| `loop` ss, CI | 3, 1, 483 + 205/256 | -77.46, not locked | 5.59 | -1 | 0 | -36.7 | 21.28 | 2.58 |
| `loop` ff, CI | 1, 14, 499 + 114/256 | -0.46 | 2.60 | 0 | 11 | -48.0 | 4.55 | 3.40 |
| `loop` tt, first release, sim | 2, 12, 517 | 0.65 | 1.34 | 0 | 19 | -71.5 | 6.7 | 4.60 |
| `loop` ss, first release, sim | 3, 4, 541 | 1.45 | 1.85 | 0 | 10 | -66.1 | 5.8 | 3.88 |

The CI rows use the rebuilt DAC, the charge pump of 12 units with its dump
holder and `sg13g2_buf_8` on `ref` and `div`, and the first-release rows the
first DAC and the pump of 14. At ss the loop does not lock within its 84
cycles: the preset's code of lock lies about 9 LSB above the closed loop's,
and the integral path at gear 5 moves the code by 2 LSB in that time
(section 11, `doc/failures/loop-ss-preset-offset.md`). The loop and the
model at the four crossings are in `doc/crossings/loop.md`. The first-release sim runs took 1093 s at tt and 1023 s at
ss.

![Lock transient at tt](lock_transient.png)

*Figure 6.2. Lock transient at tt from the 128-cycle `loop` bench of the first release (`signoff sim
signoff/ovesta.toml loop --corner tt`, sim), extracted ring and schematic
netlists of the other blocks.*

![Lock transient at ss](lock_transient_ss.png)

*Figure 6.3. Lock transient at ss from the 128-cycle `loop` bench of the first release (`signoff sim
signoff/ovesta.toml loop --corner ss`, sim), extracted ring and schematic
netlists of the other blocks.*

## 7. Operating conditions and corners

The core is specified over the conditions in the first table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 125 | | MHz |
| Ratio N | 6 | | 8 | |
| Output frequency | 750 | | 1000 | MHz |
| Load on `clk_out` | | 200 | | fF |

The sign-off corners are those of `signoff/ovesta.limits.toml`, and the
table gives them. The slow and fast corners carry the kit's worst-case and
best-case resistors, capacitors and bipolar devices.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss | ss | 1.14 | 125 | worst case |
| ff | ff | 1.26 | -40 | best case |

The CI corners pair slow devices with heat and fast devices with cold. The
four crossings of `bench/crossings.toml` pair them the other way at the low
supply, each with both sets of passives. Every block bench was run once at
each of them outside CI (`make crossings`), and their figures are in
`doc/crossings/`. The model met its rows at ss_cold_bcs, ff_hot_wcs and
ff_hot_bcs and found no ring operating point at ss_cold_wcs, and the closed
loop locked at ff_hot_bcs and stopped at ss_cold_bcs before its loop run
(`doc/crossings/loop.md`, section 11).

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_wcs | ss | 1.14 | -40 | worst case |
| ss_cold_bcs | ss | 1.14 | -40 | best case |
| ff_hot_wcs | ff | 1.14 | 125 | worst case |
| ff_hot_bcs | ff | 1.14 | 125 | best case |

## 8. Power

The analog core draws 3.02 mW from `vdd` in lock at 1000 MHz at tt, averaged
over the last 32 reference cycles of the `loop` bench with `clk_out` driving
200 fF. The specification's `power` row judges this figure, which holds the
analog core alone, because the control logic runs in d_cosim in the `loop`
bench and draws nothing there. The logic's own figure comes from the flow's
routed layout, 1.71 mW in lock at the worst lock code (`flow` bench), so
the core and its logic draw about 4.7 mW in lock at tt, inside the plan's
7 mW target and the specification's 20 mW. The table splits the power by block. The blocks'
figures come from their own benches, each at its own operating point, so
they do not add up exactly to the total.

| Block | Power at tt (mW) | Condition | Run | Source |
|---|---|---|---|---|
| Whole core in lock | 3.02 | 1000 MHz, range 2, band 9 | `loop` tt, CI | schematic, extracted ring |
| `ring` and its tail sources | 0.75 | tail current of 625 uA at 1000 MHz times `vdd` | `ring` tt, CI | extracted ring |
| `current_dac` overhead | 0.28 to 0.30 | span dumped at code 0 with the holder's bias, range 1, both temperature ends | `current_dac` tt, CI | schematic |
| `charge_pump`, dump follower and holder | 0.46 | both halves of 12 units on, range 1, nothing dumped | `charge_pump` tt, in `doc/crossings/charge_pump.md` | schematic |
| `bias` | 0.14 | range 0, operating point | `bias` tt, sim | schematic |
| `pfd` | 0.10 | aligned 125 MHz inputs, pump as load | `pfd` tt, sim | schematic |
| `sampler` | 0.003 | clocked at 125 MHz, `div` near its threshold | `sampler` tt, sim | schematic |
| `divider` | 0.032 | 1000 MHz input, N = 8 (0.043 at N = 6), own supply only | `divider` tt, sim | schematic |
| `output_buffer` to `clk_out` | 0.65 | 1 GHz into 200 fF | `output_buffer` tt, in `README.md` | schematic, extracted ring as driver |
| `output_buffer` to the divider | 0.38 | 1 GHz into the divider | `output_buffer` tt, in `doc/crossings/output_buffer.md` | schematic |
| Kit buffers on `ref` and `div` | | not measured alone | | |
| `pll_control` | 1.71 in lock at the worst lock code (3.60 with `div` at its 417 MHz timing limit) | 125 MHz reference, `div` at 125 MHz, bus idle, `early` toggling one cycle in ten | `flow`, sim | routed `pll_control`, its extracted parasitics |

The DAC's overhead at ff and the pump with its holder take more than the
plan's 0.4 and 0.3 mW, and both are listed in section 11. The total stays well inside
the specification's 20 mW.

## 9. Jitter and phase noise

The integrated jitter is an estimate from simulated sensitivities and
device noise. It is never measured in a transient, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
reference is taken as noiseless.

The estimate runs inside the `model` bench. One transient injects 24 small
charge kicks into the first stage's output of the ring at lock, and their
phase steps give its impulse sensitivity function. `.noise` at 12 held
points along one cycle gives the devices' current noise into that node. The
two are combined by the impulse sensitivity function method of "A General
Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), and each of the six ring nodes is taken to contribute as the measured
one does. The tail current noise of the bias, the DAC and the pump comes from
`.noise` with `tail` at its running level. The bang-bang quantization and the
delta-sigma fraction are modelled. Each source's density is multiplied by
the loop model's power transfer from its injection point, at the bang-bang
gain of the loop's own total. The method is described in `doc/jitter.md`.

The table gives the integrated jitter from 10 kHz to 62.5 MHz by source at
tt, from the `model` bench of the CI run on the extracted ring. The total is
the root sum of squares.

| Source | `model` tt, CI (ps rms) | Design target (ps rms) |
|---|---|---|
| Ring devices, white | 2.54 | 2.5 for the ring |
| Ring devices, flicker | 3.96 | |
| Tail, bias | 1.97 | 1.5 for the tail |
| Tail, DAC sources | 1.10 | |
| Tail, pump | 0.10 | |
| Output buffer to `clk_out` | 0.12 | 1 for the pump, PFD, divider and buffers |
| Output buffer to the divider | 0.13 | |
| Divider | 0.16 | |
| Kit buffers on `ref` and `div` | 0.04 | |
| PFD | 0.08 | |
| Sampler input | 0.01 | |
| Bang-bang quantization | 0.20 | 1.5 for quantization |
| Delta-sigma fraction | 0.92 | |
| Total | 5.31 | 4 (limit 10, stretch 8) |

The sign-off makes the estimate at tt alone, where its rows are read. On the
head of the first release the same bench gave 7.42 ps at ss and 6.11 ps at
ff (its CI run), with the pump's DC gain in the model and about 6 MHz of
bandwidth. The stage before this one gave 4.60 ps at tt at 8.9 MHz. With the
rebuilt DAC and range 3's own bias leg calibration puts 1000 MHz at tt in
band 9 of range 2 instead of band 12, where the ring runs on 625 uA and its
impulse sensitivity has a dc value of 0.44 against an rms of 0.81, and its
two terms rose to 2.54 and 3.96 ps. The bias term fell from 2.32 to
1.97 ps with the DAC's gates on `pbias`. The total of 5.31 ps is within the
specification's 10 ps and its 8 ps stretch, above the plan's 4 ps target at
tt. The edge sources come from each block's edge rate and its `.noise` at
the crossing (`model/edges.py`), and the sampler offset that the model
carries is the detector bench's gap at the same corner, at its 0.85 V tail.

![Output phase noise by source](jitter_by_source.png)

*Figure 9.1. Output phase noise by source and the ring's measured impulse
sensitivity, from the `model` bench at tt (CI), extracted ring and
schematic netlists of the other blocks. This is an estimate, with the
reference taken as noiseless.*

## 10. Layout

The ring is the one drawn block. It is drawn by the Magic script
`layout/ring.tcl` on the kit's device generators. The three stages with their
keepers sit in the middle, and the two halves of the capacitor bank on either
side, mirrored about the differential outputs. Every bench that uses the
ring simulates the netlist that Magic extracts from this layout,
capacitance only.

![Layout of the ring](ring_layout.png)

*Figure 10.1. Layout of the ring, drawn by `layout/plot.py` from the GDS of
`make layout` (`make layout-plot`).*

The table gives the ring's layout figures. DRC, LVS and the extraction are
those of `signoff run signoff/ring.toml`, which also caught the layout slip
of its fault.

| Figure | Value | Run |
|---|---|---|
| Size | 79.6 x 31.2 um (2486 um²) | `make layout` |
| Devices | 64 in the schematic (budget 72), matched by LVS | `signoff run signoff/ring.toml`, CI |
| Extracted wiring capacitance | 254 fF in 240 capacitors | netlist of `ring` at tt, sim |
| DRC errors (KLayout deck of the kit) | 0 | `signoff run signoff/ring.toml`, CI |
| LVS (netgen) | match | `signoff run signoff/ring.toml`, CI |
| Bands of 0, 15 and 31 that start differential (`ring_differential_start`) | 3 of 3 at tt, ss and ff | `signoff sim signoff/ring.toml ring_start`, sim |
| Extracted frequency over the wire-loaded schematic | 0.844 to 0.909 at tt, 0.836 to 0.906 at ss | `make ring-sweep` at tt and ss |

`make ring-sweep` runs every band at DAC codes 0 and 1023 in every range on
both the extracted ring and the schematic with its former wire loads, and
prints their ratio. The next table gives the least ratio of bands 0, 16 and
31 from the `ring` bench of the first release's CI run, which then ran those
bands on both. Band 0 loses the most, because its fixed capacitance is the smallest.

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 0.846 | 0.838 | 0.858 |
| 16 | 0.882 | 0.879 | 0.888 |
| 31 | 0.904 | 0.902 | 0.908 |

Ranges 2 and 3 of the bias carry 11% and 8% more current than before the
ring was drawn, so that 1000 MHz at ss calibrates at least three bands inside
the bank on the extracted ring (`doc/failures/ring-extracted-fast-end.md`).

## 11. Open items

Every row of the specification is built. Two of them miss at ss, the
transistor loop's lock and its model agreement, and the other misses are
the project's own rows and design targets. What is not met is listed in
`signoff/pending`, with its reason, and CI prints it. Keys with a colon are
rows that `signoff` judges, the others design targets of the plan and
findings not yet covered. A key is out of reach only where three recorded
attempts aimed at it show so, and the list calls only `pump_power` and
`pfd_reset_slow` that. The table gives each key with its best figure and the
attempts recorded in `doc/failures/`.

| Key | Best figure | Target | Attempts recorded |
|---|---|---|---|
| `ovesta:spec:lock_transistors` | not locked at ss, error held at -72 to -86 ps (CI) and at ss_cold_bcs; +17.6 ps with `pbias` held still | locked | three, none locked |
| `ovesta:spec:model_agreement` | 21.28% at ss on the unlocked run (CI), 12.39% with `pbias` held still | at most 20% | three, with the loop |
| `ovesta:spec:dac_overhead_power` | 0.47 mW at ff, -40 C, 1.26 V | at most 0.4 mW | one on the steered DAC |
| `ovesta:spec:detector_gap` | -28.9 to -2.0 ps over the corners at tail 0.5 and 0.85 V (CI) | within 5 ps | five, two on the pump |
| `ovesta:spec:detector_gap_temperature_ends` | -38.4 to +7.0 ps (CI) | within 5 ps | same as above |
| `ovesta:spec:detector_gap_mismatch` | -31.2 to +7.8 ps over 10 samples at tt (CI) | within 5 ps | five, two on the pump |
| `ovesta:spec:buffer_duty_low` | 43.4% at ss | at least 49% | nine |
| `ovesta:spec:buffer_duty_low_ends` | 43.4% at ss, 125 C | at least 49% | nine |
| `ovesta:spec:buffer_duty_high` | 51.3% at ff | at most 51% | nine |
| `pump_power` | 0.46 mW at tt with the holder, 0.365 mW without | 0.3 mW | three, out of reach |
| `pfd_reset_slow` | 172.9 ps at ss, 91.3 ps at ff | 100 to 150 ps | three, out of reach |
| `sampler_offset_target` | 5.93 ps in the worst of 10 samples (CI) | 5 ps | six |
| `bias_range_ratio` | 7.2% over the ranges at tt |  | three, cause not isolated |
| `jitter_budget` | 5.31 ps at tt (model, CI) | 4 ps | three on the bias |
| `crossings_loop` | the loop locks at three of the four crossings, not at ss_cold_bcs | locked at every crossing | as `lock_transistors` |
| `ring_tail_cold_bcs` | 0.857 V at ss_cold_bcs (0.8499 V on the first DAC) | at most 0.85 V | three |
| `pump_pull_cold_bcs` | 10.1% at ss_cold_bcs, away from 1000 MHz |  | none, cause not isolated |
| `logic_power` | 1.71 mW in lock at tt | 0.5 mW | three |
| `spur_convergence` | -1.18, -2.46 and +0.95 dB at tt, ss and ff, on the first DAC | within 1 dB | three |
| `spur_ff_fix` | -48.0 dBc at ff (CI) | -45 dBc at β = 0.44 | one, not applied |
| `dsm_fraction_tone` | -52.5 dBc at tt and -47.6 dBc at ff, above the reference spur (CI) | not budgeted | none |
| `detector_zero_tail` | the model's charge zero and the detector bench's disagree by about 11 ps near the lock tail |  | none |
| `loop_bench_time` | the loop bench over 15 minutes a corner on a loaded machine | 15 minutes | none |
| `bandwidth_noisy_gain` | not printed | both gains printed | none |
