# Ovesta

Ovesta is a 1 GHz hybrid proportional ring PLL for the forwarded clock of a
die-to-die link, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 C). It
multiplies a 125 MHz reference by N = 6, 7 or 8. A bang-bang sampler feeds a
digital integral path that steers a current DAC into the ring's tail, and a
tri-state PFD drives a differential charge pump on the same tail current. The
pump is the proportional path: it needs no clock, so it bypasses the two
reference cycles of latency of the digital path. A coarse 2-bit range on the
bias scales every tail current together, and the control logic calibrates
range, band and DAC with the pump idle before it closes the loop.

## 1. Block diagram

The figure shows the blocks of the core and the signals between them.

```
ref_in ─► buf ─► ref ─┬──────────────► pfd ─ up, dn ─► charge_pump ─┐
                      │                 ▲                           ▼
                      └─► sampler ◄─────┤          current_dac ─► tail ─► ring ─┬─► output_buffer ─► clk_out
                             │          │               ▲                  ▲    │
                           early        │           therm, bin           band   └─► output_buffer ─► divider ─┐
                             ▼          │               │                  │                                  │
                        pll_control ────┼───────────────┴──────────────────┘                                  │
                       (calibration, ◄──┤   range ─► bias ─► pbias, nbias (ranged), nbuffer:                  │
                        integral path,  │                    RC-filtered gate lines of every tail source      │
                        lock, APB)      └──── div ◄── buf ◄── div_raw ◄───────────────────────────────────────┘
```

## 2. Results

The ring is drawn (`layout/ring.tcl`, picture in `doc/ring_layout.png`), and
every bench that uses it simulates the netlist that Magic extracts from its
layout, capacitance only. The other blocks are schematic netlists with
estimated wire loads, and the loop model is fed by block simulations of the
same netlists. The Source column says which. The sign-off runs each bench at
tt (1.2 V, 27 C), ss (1.14 V, 125 C, worst passives) and ff (1.26 V, -40 C,
best passives). A run named `BENCH` is
`signoff sim signoff/ovesta.toml BENCH --corner C`, which
`signoff run signoff/ovesta.toml` repeats. The figures below are those of
the `signoff run` of `.ci/run` on a clean clone with an empty HOME, on the
head that this README describes, unless a line names another run.

The table gives the specification's rows.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lock on transistors (`lock_transistors`, `lock_transistors_typical`) | locked | locked, mean -0.56 ps, deviation 1.3 ps | not locked, error held at -77.5 ps (listed) | locked, mean -0.46 ps, deviation 2.6 ps | `loop` | schematic, extracted ring |
| Power of the analog core (`power`) | at most 20 mW | 3.02 mW | tt only | tt only | `loop` | schematic, extracted ring; the control logic is in d_cosim and adds 1.71 mW in lock from the `flow` bench |
| Reference spur (`reference_spur`) | at most -35 dBc | -69.9 dBc | -36.7 dBc, not locked | -48.0 dBc | `loop` | schematic, extracted ring |
| Model agreement (`model_agreement`) | at most 20% | 2.95% | 21.28%, not locked (listed) | 4.55% | `loop` | model against schematic with extracted ring |
| Static phase error (`static_phase_error`) | at most 25 ps | 0.18 ps | 0.47 ps | 0.08 ps | `detector` | schematic |
| Static phase error, 10 mismatch samples | at most 25 ps | 0.04 to 5.93 ps | | | `detector` | schematic |
| Output range, low (`range_low`) | at most 750 MHz | 297 MHz | 207 MHz | 486 MHz | `ring` | extracted ring, schematic bias and DAC |
| Output range, high (`range_high`) | at least 1000 MHz | 1701 MHz | 1193 MHz | 2503 MHz | `ring` | extracted ring, schematic bias and DAC |
| Band overlap (`band_overlap`) | at least 5% | 34.6% | 31.2% | 36.2% | `ring` | extracted ring, schematic bias and DAC |
| Integrated jitter, 10 kHz to 62.5 MHz (`jitter`) | at most 10 ps (stretch 8) | 5.31 ps | tt only | tt only | `model` | model estimate from simulated sensitivities and device noise, extracted ring |
| Phase margin at the noiseless bang-bang gain (`phase_margin`) | at least 50 deg | 73.9 deg | 75.3 deg | 73.9 deg | `model` | model, extracted ring's measured gain and the pump's measured gain near lock |
| Bandwidth at the noiseless bang-bang gain (`bandwidth`) | at most 12.5 MHz | 9.22 MHz | 9.36 MHz | 10.74 MHz | `model` | model, extracted ring's measured gain and the pump's measured gain near lock |
| Lock time from preset codes (`lock_time`) | at most 3 us | 1.46 us | 1.65 us | 1.37 us | `model` | model, extracted ring's measured gain and the pump's measured gain near lock |
| Logic bench (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown bits | 0 of 519 checks failed, 0 unknown bits over 12 output ports | | | `logic` | RTL in Icarus against a behavioural plant, with the C library's cases |
| Routing violations (`flow_violations`) | 0 | 0 | | | `flow` | routed `pll_control` |
| Setup slack, slow and fast corners, 5% derate (`setup_slack_slow`, `setup_slack_fast`) | at least 0 ns | | 0.234 ns (slow) | 1.438 ns (fast) | `flow` | routed `pll_control` with its extracted parasitics |
| Hold slack, slow and fast corners, 5% derate (`hold_slack_slow`, `hold_slack_fast`) | at least 0 ns | | 0.170 ns (slow) | 0.102 ns (fast) | `flow` | routed `pll_control` with its extracted parasitics |

Every row of the specification is met at tt, ss and ff but two at ss:
the transistor loop does not lock there within its 84 cycles, and the model
agreement read on that unlocked run misses with it. Both are listed in
`signoff/pending` (`doc/failures/loop-ss-preset-offset.md`). The model of
the same corner locks in 1.65 us. The `power` row judges the analog core
alone, because the control logic runs in d_cosim in the `loop` bench. With
the logic's 1.71 mW in lock from the flow's routed layout the whole core
draws about 4.7 mW at tt.

The project's own rows that are missed, each listed in `signoff/pending`
with its note, are the following.

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| `dac_overhead_power` | at most 0.4 mW | 0.47 mW at ff, -40 C, 1.26 V (0.28 to 0.30 mW at tt) | `current_dac` | schematic |
| `detector_gap`, `detector_gap_temperature_ends` | within 5 ps | -28.9 to -2.0 ps over the corners, -38.4 to +7.0 ps at the ends, read at tail 0.5 and 0.85 V | `detector` | schematic |
| `detector_gap_mismatch` | within 5 ps in each of 10 samples | -31.2 to +7.8 ps at tt | `detector` | schematic |
| `buffer_duty_low`, `buffer_duty_low_ends` | at least 49% | 43.4% at ss | `output_buffer` | schematic, extracted ring as driver |
| `buffer_duty_high` | at most 51% | 51.3% at ff | `output_buffer` | schematic, extracted ring as driver |

The specification's `lock_time` is the lock from the preset codes with a
1 ns phase error. The model takes the worst of four preset starts (1 ns lag
or lead, the code 1 LSB fast or slow) over lock codes within 0.5 LSB of the
measured one, because the noiseless lock time swings by more than 1 us with
the lock code's fraction, which the block runs fix to about 0.2 LSB. The
stricter start from calibration's worst residual is the own row
`lock_time_calibration`. Calibration now bisects the DAC's six segment bits,
so its worst residual is 10.6 to 10.7 LSB (0.38 to 0.40%), and the row is met
at 1.77, 2.09 and 1.74 us at tt, ss and ff. The detector bench reads the
sampler-to-PFD gap with `tail` held at both ends of the pump's range (0.5
and 0.85 V). The sampler on `sg13g2_buf_8` sits within 0.6 ps of its
inputs' zero at every corner and end, but the pump's net-charge zero lies 4
to 40 ps on the lagging side and grows towards the low tail, so the three
gap rows miss (`doc/failures/detector-gap-real-bias.md`). The open list
also holds the design targets of the plan that are not met, each with its
best figure, and the findings not yet covered. The four planted faults are
the pump mirror, the sampler's `ref` device and the wrapping accumulator in `signoff/ovesta.toml`, and the ring layout slip in
`signoff/ring.toml`, and every one was caught in the same run.

The ring is drawn in Magic by `layout/ring.tcl` (2486 um², 64 devices), and
`signoff run signoff/ring.toml` passes its DRC, LVS and extraction, its row
`ring_differential_start` at tt, ss and ff, and catches the layout slip of
`tests/faults/ring_layout_slip.patch`. Extracted, the ring runs at 0.844 to
0.909 of the wire-loaded schematic at tt and at 0.836 to 0.906 at ss over
every band, range and DAC end (`make ring-sweep` at tt and ss, on the head
before the DAC's rebuild, not rerun since).
The plan had allowed for 0.74. In the sign-off the `ring` bench runs band 16
of every range, calibration's own bisection for N = 6, 7 and 8, the plan's
two ends and the band pairs where the sweeps put the least overlap (bands 3
and 4 in every range at tt and ss), 30 to 33 runs a corner against about
200 before. Its figures moved by at most 0.3% against the full sweep
(`doc/failures/ring-bench-short-runs.md`).

On the extracted ring 1000 MHz at ss first calibrated one band from the fast
end of the bank, so range 2 and range 3 of the bias were raised by 11% and
8% (`doc/failures/ring-extracted-fast-end.md`). The rebuilt DAC, whose base
is made of the DAC's own source fingers, gives about 7% less current at
mid-scale, which put 1000 MHz at ss, 125 C off the fast end again (951 MHz
at band 1 and mid-scale). A third switched leg of the bias, on only when
both range bits are high, now gives range 3 1.92 of the unit (0.585, 0.897,
1.450 and 1.914 at tt), so 1000 MHz calibrates in band 2 of range 3 at ss,
125 C and band 4 at ss, -40 C, two and four bands inside the bank, the
least of every corner and end at 1.14 V. The bias filter's resistor is
110 kOhm, because the DAC's 16 pF of source gates now sit on `pbias`. The
`ring` and `ring_short` benches hold the DAC's `dump` at `tail` with an ideal
source in place of the pump's holder; the loop, model and settle benches use
the holder itself. That
keeps the corner at 53 kHz at tt and the settling after `enable` at 25.3 us at
tt and 35.7 us at ss, -40 C, 1.14 V with worst-case passives, inside the
40 us that the sequencer waits (bias bench with the DAC's gate area as its
load on `pbias`).

The closed loop starts from a preset taken from six or seven runs of the
extracted ring at that corner (range from its neighbours, band from a guess
and one-band steps, two runs at codes 512 and 512 ± 128, and one 40 ns run
with the PFD resetting every cycle), with `pll_control` in d_cosim in its
tracking state at gear 5, its integral path at the preset's code of lock
with its fraction, and the divided clock lagging by 1 ns at the detector
inputs, and runs 84 reference cycles. Every deck of the bench, the preset's
ring runs included, takes a 10 ps maximum step, because the ring's period
carries an integration error that grows as the square of the step, and a
preset taken at another step than the loop had started it LSBs from its
own lock (`doc/failures/loop-spur-step.md`). The loop is locked when, over the
last 32 cycles, the phase error deviates from its own mean by at most 10 ps,
that mean is within 25 ps, `early` takes both values and the DAC code moves
by at most 1 LSB net. The model agreement compares the first 32 cycles, and
the model there takes the pump's gain near lock from the same net-charge
runs as the model bench. The loop starts with `div` low, the divider in its
state just after `div` falls, so that the PFD sees a true first edge at every
corner and crossing (`doc/failures/loop-crossing-start-dn.md`). At tt the
loop started from range 2, band 9 and code 505 with a fraction of 7/256,
ended on code 506 with 16 reversals of `early` in its lock window, and at ff
with 11. At ss the preset's code of lock lies about 9 LSB above the one that
the closed loop needs, and the integral path at gear 5 moves it by 2 LSB in
84 cycles, so the loop holds a phase error of -72 to -86 ps and does not lock
(`doc/failures/loop-ss-preset-offset.md`). The first UP pulses raise `tail`
to 0.810, 0.831 and 0.755 V at tt, ss and ff, inside the 0.85 V to which the
DAC bench reads its steps and the 0.9 V to which the pump bench reads its
mismatch, and to 0.877 and 0.901 V at ss_cold_wcs and ss_cold_bcs
(`doc/crossings/loop.md`). The 128-cycle form of the same deck is `make
loop-transistors`, last run on the pump of 12 units before the dump holder
and the DAC's rebuild, where it locked at every corner with the spur within
0.2 dB of the 84-cycle figure (`doc/loop_transistors.md`, section 7). The lock transients in `doc/lock_transient.png` (tt) and
`doc/lock_transient_ss.png` (ss) come from the 128-cycle `signoff sim
signoff/ovesta.toml loop` of the first release at those corners on the
extracted ring. The jitter figure is an estimate from simulated
sensitivities and device noise with the reference taken as noiseless,
never from a noisy transient, and it is made at tt alone, where its rows
are read (`doc/jitter.md`).

The rebuilt DAC's 63 segments with their drivers are 336 devices, which made
every deck that holds the DAC about 1.6 times slower. Each deck whose code
holds still (the ring runs of the `ring` and `ring_short` benches, of the
loop's preset and of the `model` and `settle` benches) therefore simulates
the segments that share a level as one segment at that multiplicity
(`model/spice.py`), which without mismatch is the same circuit. A ring run
at code 512 at tt read 1000.4653 MHz lumped against 1000.4627 MHz with every
segment, 2.6 ppm against a DAC LSB of about 330 ppm. The closed-loop decks of
the `loop` and `settle` benches keep apart every segment whose boundary lies
within 48 LSB of the preset code, and the bench fails if the code leaves that
window. On the rebuilt DAC at tt the loop bench gave the same preset (code
506 with a fraction of 70/256 and 69/256) and locked in both forms, with a
mean phase error of -1.11 and -0.59 ps, a spur of -54.11 and -53.52 dBc and
a model agreement of 4.14 and 3.85% (every segment, then lumped), in 1643
and 952 s on a shared machine. The DAC's own bench, the jitter estimate and
every run with mismatch keep every segment.

The pump has 12 units of 8u/2u on each side, about 0.27 of the tail
current. Its `dump` is now a port shared with the DAC, held at `tail` by the
follower for fast pulses and by a slow two-stage holder whose NMOS sink takes
the DAC's dumped current, up to its full scale (within 1.01 mV of `tail` at
tt with 0.3 mA dumped, `charge_pump` bench). The sinks are 4u/2u and the
replica four units, so UP and DN hold within 3% over 10 mismatch samples
(1.39 to 2.58% at tt, CI). The model takes the pump's proportional gain near lock from
net-charge runs of the PFD, sampler, pump and bias at the lock tail, because
the PFD's lagging pulse shortens as the error grows, so the pump delivers
1.5 to 2 times the charge per picosecond of error near lock that its DC
current gives (β near lock, the mean of UP and DN, 0.37, 0.38 and 0.40 at
tt, ss and ff, against 0.22, 0.25 and 0.20 from the DC currents). With the 14 units of the first
release that gain put the bandwidth at 13.0 MHz at ff, over the 12.5 MHz
row (`signoff sim signoff/ovesta.toml model --corner ff` on that pump, model
with the extracted ring's gain, `doc/failures/model-bandwidth-ff.md`), so
the pump was cut to 12 units, which gives 10.74 MHz there.

The spur is read from the `clk_out` edge times over the 32 locked cycles. The
bench prints beside it the tones at f_ref / 2 (-63.0, -87.4 and -80.3 dBc at
tt, ss and ff) and at the delta-sigma's fraction (-52.5, -61.8 and
-47.6 dBc, at fractions 0.75, 0.53 and 0.97), which at tt and ff lies above
the reference spur. No row reads them and the spur budget does not
count them (`dsm_fraction_tone` in the open list). `make spur-convergence`
runs the bench with the step halved in every deck (5 ps, the preset
included) and with the pump idle and the DAC frozen (extracted ring, other
blocks schematic), last run on the 12-unit pump before the dump holder and
the DAC's rebuild. There both runs lock at every corner with mean phase errors within 0.5 ps of each
other, and halving moves the spur by -1.18, -2.46 and +0.95 dB at tt, ss
and ff, so it has converged by the plan's 1 dB rule at ff only
(`spur_convergence` in the open list). On the 14-unit pump the same deck
moved it by +0.30, +0.06 and +0.42 dB. The floors are -106.1, -101.1 and
-103.8 dBc (`doc/spur_convergence.md`). The ff spur comes from the skew of
the pump's UP and DN switches during each PFD reset, which leaves a timing
step of 1.1 to 1.7 ps each cycle (`doc/failures/loop-spur-ff.md`). The fix
(equal gate loads on both halves and a DN trim) is named there and not
applied.

The `settle` bench runs the gear schedule on a behavioural ring and divider,
a phase integrator fitted in the same run to eight runs of the extracted
ring, with every other block on transistors and `pll_control` in d_cosim,
through the same wrapper as the `loop` bench. From the preset 8 LSB low and
a 1 ns lag in gear 2 it locked at cycle 130 at tt, reached the locked gear
at cycle 117, read a latency of 2 cycles from the code's first move, and its
code trajectory differs from the model's by 1.89% against the 20% of the own
row `integral_agreement`. The
model steps its gear on the same accumulator update as `pll_control`
(`doc/failures/settle-small-error-pull.md`).

### Sign-off time

The whole of `.ci/run` on a clean clone with an empty HOME, on this 8-core
machine with no other work, took 26 minutes 44 seconds of wall time and
2.35 CPU-hours (8402.7 s of user and 52.2 s of system time from GNU
`time`), against the 30 minutes and 3 CPU-hours of the plan. It ran on
commit aaee451. The commits after it change documents, the reasons in
`signoff/pending`, the redrawn `doc/jitter_by_source.png`, a comment in
`cells/bias.sch` (its netlist is unchanged), and the lumping of DAC segments
in `model/spice.py`, which now scales a segment's own multiplier instead of
replacing it. Every segment of the netlist has m=1, and the lumped netlists
of seven code sets built from the CI run's netlist are identical before and
after that change; the unit tests pass. Its verdicts
were `SIGNOFF PASS` for `signoff/ring.toml` and `SIGNOFF OPEN` for
`signoff/ovesta.toml`, whose nine failed items are all listed, with the
three planted faults caught. The specification check took 1068 s and the
faults 459 s. Against the CI run of the stage before (21 minutes 51
seconds, 1.83 CPU-hours) the rebuilt DAC adds 268 devices to every deck that
holds it, which the lumping of held segments takes back in the ring, preset
and settling runs but not in the DAC's own bench, the pump bench now runs
10 mismatch samples, and the model's fault rerun carries the jitter
estimate at tt. An earlier CI run of this stage, on the head before the DAC
bench read the holder's final devices, took 31 minutes 11 seconds and 2.57
CPU-hours beside eight runs of `make crossings`.

The table gives each bench's time in the same run, taken from the first to
the last file written in each of its run folders under
`build/signoff/ovesta`, which is close to its wall time. Each run has one
ngspice thread, so that time is close to its CPU time. The run folders of
`signoff/ring.toml` span about 35 s.

| Bench | tt (s) | ss (s) | ff (s) | Other runs (s) | All (s) |
|---|---|---|---|---|---|
| `loop` | 749 | 682 | 822 | | 2253 |
| `charge_pump` | 66 | 63 | 66 | 996 at the six temperature ends and 10 samples | 1191 |
| `current_dac` | | | | 877 at the twelve ends and 10 samples | 877 |
| `model`, rerun by the `pump_mirror` fault | 455 | 134 | 198 | | 788 |
| `model` | 405 | 143 | 160 | | 709 |
| `ring_short` | | | | 476 at the six temperature ends | 476 |
| `flow` | 455 | | | | 455 |
| `ring` | 115 | 111 | 180 | | 406 |
| `output_buffer` | 43 | 44 | 54 | 230 at the six temperature ends | 371 |
| `settle` | 206 | | | | 206 |
| `pump_enable` | 54 | 49 | 68 | | 171 |
| `logic` | 135 | | | | 135 |
| `logic`, rerun by the `wrapping_accumulator` fault | | | | 123 | 123 |
| `detector` | 6 | 6 | 6 | 100 at the ends and 10 samples | 118 |
| `detector`, rerun by the `sampler_device` fault | 9 | 8 | 8 | | 25 |

Every bench fits 15 minutes a corner in this run; the loop at ff took 822 s.

The second table gives the blocks at tt, each from its own bench, with the
documents that hold their corners and crossings. Figures marked CI come from
the CI run above. The `bias`, `pfd`, `sampler` and `divider` benches feed no
row, so the sign-off does not run them, and their figures come from the runs
that their documents name.

| Block | Devices (budget) | Figures at tt | Corners and crossings |
|---|---|---|---|
| `bias` | 27 (24) | range steps 0.585, 0.897, 1.450 and 1.914 of the 10 uA unit, filter corner 53 kHz with the DAC's gates on `pbias`, settles to one DAC LSB in 25.3 us after `enable` (35.7 us at ss, -40 C, 1.14 V with worst-case passives) | `doc/crossings/bias.md` |
| `current_dac` | 336 (340) | 63 steered segments of 16 LSB and 4 binary bits, sources static on `pbias`, carry sigma 0.078 LSB from 100 kit mismatch samples, smallest step 0.80 LSB in the worst of 10 samples, span 0.46 to 0.48 of the tail current, one-LSB settling 1.1 to 1.6 ns and glitch at most 0.33 fC at 1.14 V and both temperature ends (CI) | `doc/crossings/current_dac.md` |
| `charge_pump` | 34 (24) | 12 units a side, UP and DN within 2.16% over tail 0.5 to 0.85 V and the four ranges at tt, ss and ff and 2.58% in the worst of 10 samples (CI), `dump` held within 1.01 mV of `tail` with 0.3 mA dumped, I_cp/I_tail 0.27, 0.46 mW with its follower and holder | `doc/crossings/charge_pump.md` |
| `pfd` | 34 (40) | no dead zone, reset pulse 127.7 ps at tt, 172.9 ps at ss and 91.3 ps at ff, 102.8 to 173.2 ps at the four crossings | `doc/crossings/pfd.md` |
| `sampler` | 22 (24) | offset +0.18 ps at the detector inputs on `sg13g2_buf_8`, within 5.93 ps over 10 mismatch samples (`detector`, CI) | `doc/crossings/detector.md` |
| `ring` | 64 (72) | drawn, 2486 um², 254 fF of extracted wiring; 297 to 1701 MHz over ranges, bands and codes on the real bias and DAC, least overlap 34.6% (`ring`, CI, extracted), least band span 34.3% (`make ring-sweep` at tt, before the DAC's rebuild) | `doc/crossings/ring.md` |
| `divider` | 43 (60) | divides by 6, 7 and 8 from 400 MHz to 2.5 GHz, duty 50% (3/7 at N = 7) | `doc/crossings/divider.md` |
| `output_buffer` | 13 (16) | tail at least 74 mV above saturation at the ring's common mode over the corners (CI), duty 49.3 to 50.0% at tt and down to 43.4% at ss on the extracted ring, 0.65 mW into 200 fF | `doc/crossings/output_buffer.md` |

The control logic `pll_control` and its registers are described in
`doc/registers.md`, its stock OpenROAD flow in `doc/flow.md`, the C bring-up
library `libovesta` in `doc/c_interface.md`, the jitter estimate and its table by source in
`doc/jitter.md`, and the frequency plan's tuning curves in
`doc/tuning_curves.png` (every band of every range of the extracted ring at
tt, from `make ring-sweep`). The datasheet, with pins, registers, the
electrical table over tt, ss and ff and the power by block, is
`doc/datasheet.md`. What is not yet built or met is listed, with its
reason, in `signoff/pending`, which CI prints. The design review and its
coverage are in `doc/design_review.rst`, and each design failure met on the
way has a note in `doc/failures/`.

### Release

`signoff run signoff/ring.toml --release` ended `SIGNOFF PASS` on the head
of the first release and was not rerun here, and `signoff run
signoff/ovesta.toml --release` has not finished on any head. Under
`--release` every open item fails, so the PLL's configuration can't be
released while `signoff/pending` holds one of its rows. In the CI run above
the open items that failed were the specification's `lock_transistors` and
`model_agreement` at ss and the own rows `dac_overhead_power`,
`detector_gap`, `detector_gap_temperature_ends`, `detector_gap_mismatch`,
`buffer_duty_low`, `buffer_duty_low_ends` and `buffer_duty_high`. The
other keys of the list
are design targets of the project and findings not yet covered, which
`signoff` does not judge.

## 3. Set-up and test

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with
XSPICE and d_cosim, xschem, Magic 8.3 and netgen (the ring's layout, its
LVS and extraction), KLayout (its DRC), Icarus Verilog, OpenROAD-flow-scripts
under `$FLOW_HOME` (`/opt/orfs/flow` when unset) with OpenROAD and Yosys, gcc,
Python 3 with `venv`, and
`signoff`, the sign-off tool that judges every row of the specification. The
last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the open list in
`signoff/pending`.

Set-up, from the project's root:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
```

Test (netlists, RTL and unit tests, then the whole sign-off of every
configuration in `signoff/`, which ends in `signoff run signoff/ovesta.toml`):

```
. build/venv/bin/activate && make check
```

`.ci/run` runs both. `make check` also draws the ring (`make layout`, which
writes `build/layout/ring.gds`) and builds the bring-up library (`make sw`,
which writes `build/sw/libovesta.so`). `make flow` runs the control logic
through the stock OpenROAD flow on its own. Other targets: `make behavioural` closes the loop on
behavioural blocks with the RTL integral path, `make crossings` runs the block
benches and the loop and model once at the four crossings of
`bench/crossings.toml` (`make -j3 crossings` runs three at a time), `make
ring-sweep` runs every band of every range, `make layout-plot` redraws
`doc/ring_layout.png` with KLayout's Python module (`$PYTHON_EXE`), and
`signoff sim signoff/ovesta.toml BENCH --corner tt` runs one bench. `make
loop-transistors` runs the 128-cycle transistor loop at tt, ss and ff, and
`make spur-convergence` the loop with the step at the edges halved and with
the pump idle and the DAC frozen, beside the normal deck (both from
`bench/transistors.toml`).

## 4. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf blocks |
| `layout/` | the Magic script of the ring's layout and the script of its picture |
| `spice/` | `pll_core.spice`, the level above the leaves |
| `rtl/` | SystemVerilog of `pll_control` and its integral path |
| `flow/` | the stock OpenROAD flow's configuration, SDC and run script for `pll_control` |
| `sw/` | `libovesta`, the C bring-up library, and its Makefile |
| `model/` | the loop model, the block measurements that feed it, the jitter estimate and the spur measurement |
| `bench/` | ngspice decks, the bench scripts that `signoff` calls, and the crossings configuration |
| `tests/` | unit tests, the Icarus and cocotb logic benches, the planted faults, `cases/` and `fixtures/` |
| `signoff/` | `ovesta.toml`, `ring.toml`, the locked limits and `pending` |
| `doc/` | design review, registers, jitter, crossings, failure notes and plots |
