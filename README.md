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
ref_in ─► buf ─► ref ──┬─────────────► pfd ─ up, dn ─► charge_pump ──┐
                       │                ▲                            ▼
                       ├─► sampler ─ early ─► pll_control ─ dac ─► current_dac ─► tail ─► ring ─┬─► output_buffer ─► clk_out
                       │      ▲          (calibration,  band ─────────────────────────► ring     │
                       │      │           integral path, range ─► bias                           └─► output_buffer ─► divider ─┐
                       └──────┴──── div ◄─ buf ◄── lock, APB)  ◄── div ◄──────────────────────────────────────────────────────┘
bias ─► pbias, nbias (ranged), nbuffer: RC-filtered gate lines of every tail source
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
the `signoff run` of `.ci/run` on a clean clone with an empty HOME.

The table gives the specification's rows.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lock on transistors (`lock_transistors`, `lock_transistors_typical`) | locked | locked, mean 1.06 ps, deviation 1.9 ps | locked, mean 0.87 ps, deviation 2.0 ps | locked, mean 0.62 ps, deviation 1.9 ps | `loop` | schematic, extracted ring |
| Power (`power`) | at most 20 mW | 4.60 mW | 3.89 mW | 4.80 mW | `loop` | schematic, extracted ring |
| Reference spur (`reference_spur`) | at most -35 dBc | -71.9 dBc | -64.5 dBc | -53.1 dBc | `loop` | schematic, extracted ring |
| Model agreement (`model_agreement`) | at most 20% | 7.1% | 7.0% | 6.7% | `loop` | model against schematic with extracted ring |
| Static phase error (`static_phase_error`) | at most 25 ps | 1.37 ps | 2.21 ps | 0.08 ps | `detector` | schematic |
| Static phase error, 10 mismatch samples | at most 25 ps | 0.52 to 6.58 ps | | | `detector` | schematic |
| Output range, low (`range_low`) | at most 750 MHz | 312 MHz | 241 MHz | 449 MHz | `ring` | extracted ring, schematic bias and DAC |
| Output range, high (`range_high`) | at least 1000 MHz | 1656 MHz | 1248 MHz | 2274 MHz | `ring` | extracted ring, schematic bias and DAC |
| Band overlap (`band_overlap`) | at least 5% | 33.2% | 30.0% | 37.3% | `ring` | extracted ring, schematic bias and DAC |
| Integrated jitter, 10 kHz to 62.5 MHz (`jitter`) | at most 10 ps (stretch 8) | 6.06 ps | 7.42 ps | 6.11 ps | `model` | model estimate from simulated sensitivities and device noise, extracted ring |
| Phase margin (`phase_margin`) | at least 50 deg | 62.8 deg | 60.2 deg | 62.9 deg | `model` | model, extracted ring's measured gain |
| Bandwidth (`bandwidth`) | at most 12.5 MHz | 6.17 MHz | 5.65 MHz | 6.34 MHz | `model` | model, extracted ring's measured gain |
| Lock time (`lock_time`) | at most 3 us | 2.42 us | 2.59 us | 2.33 us | `model` | model, extracted ring's measured gain |
| Logic bench (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown bits | 0 of 387 checks failed, 0 unknown bits | | | `logic` | RTL in Icarus against a behavioural plant, with the C library's cases |
| Routing violations (`flow_violations`) | 0 | 0 | | | `flow` | routed `pll_control` |
| Setup slack, slow and fast corners, 5% derate (`setup_slack_slow`, `setup_slack_fast`) | at least 0 ns | | 0.174 ns (slow) | 1.412 ns (fast) | `flow` | routed `pll_control` with its extracted parasitics |
| Hold slack, slow and fast corners, 5% derate (`hold_slack_slow`, `hold_slack_fast`) | at least 0 ns | | 0.196 ns (slow) | 0.106 ns (fast) | `flow` | routed `pll_control` with its extracted parasitics |

Every row of the specification is built and met at tt, ss and ff. Three of
the project's own rows are missed and listed in `signoff/pending`: the DAC's
smallest step under mismatch (negative in 10 of 10 samples, worst -2.77
LSB), and the sampler-to-PFD gap at ss and at its 125 C end (+5.22 ps
against 5 ps, with the PFD's zero taken where the pump's net charge
vanishes). The same list holds the design targets of the plan that are not
met, each with its best figure and, where three recorded attempts show it
out of reach, the note that records them. The four planted faults are the
pump mirror, the sampler device and the wrapping accumulator in
`signoff/ovesta.toml`, and the ring layout slip in `signoff/ring.toml`.

The ring is drawn in Magic by `layout/ring.tcl` (2486 um², 64 devices), and
`signoff run signoff/ring.toml` passes its DRC, LVS and extraction, its row
`ring_differential_start` at tt, ss and ff, and catches the layout slip of
`tests/faults/ring_layout_slip.patch`. Extracted, the ring runs at 0.838 to
0.912 of the wire-loaded schematic over bands 0, 16 and 31, both DAC ends
and every range (`ring` bench, band 0 lowest at every corner). The plan had
allowed for 0.74. The table gives the least ratio of each band.

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 0.846 | 0.838 | 0.858 |
| 16 | 0.882 | 0.879 | 0.888 |
| 31 | 0.904 | 0.902 | 0.908 |

On the extracted ring 1000 MHz at ss first calibrated one band from the fast
end of the bank, so range 2 and range 3 of the bias were raised by 11% and
8% (`doc/failures/ring-extracted-fast-end.md`). At ss, 1000 MHz now
calibrates in band 4 of range 3 and the ring reaches 1248 MHz, and every
corner and both temperature ends at 1.14 V keep the chosen band at least
three bands inside the bank.

The closed loop starts from the range, band and DAC code that the model's
block runs give, corrected by a 40 ns ring run with the PFD resetting every
cycle, with `pll_control` in d_cosim in its tracking state at gear 5 and the
divided clock lagging by 1 ns at the detector inputs, and runs 128 reference
cycles. It is locked when, over the last 32 cycles, the phase error deviates
from its own mean by at most 10 ps, that mean is within 25 ps, `early` takes
both values and the DAC code moves by at most 1 LSB net. At tt the loop
started from range 2, band 12 and code 510, and its code moved by 0 LSB net
over the last 32 cycles, with 28 reversals of `early`. The lock transients
in `doc/lock_transient.png` (tt) and `doc/lock_transient_ss.png` (ss) come
from `signoff sim signoff/ovesta.toml loop` at those corners on the
extracted ring, run before the DAC's bit switches and the output buffer's
tail were last changed (spur -71.5 and -66.1 dBc there, against -71.9 and
-64.5 dBc in the CI run). The jitter figure is an estimate
from simulated sensitivities and device noise with the reference taken as
noiseless, never from a noisy transient (`doc/jitter.md`). The model's lock
time counts the whole gear schedule from calibration's worst residual and
from the 1 ns preset start, and gives the worse.

The spur is read from the `clk_out` edge times over the 32 locked cycles. Its
numerical floor on a free-running ring at the loop's step, -97.3 dBc, was
measured on the wire-loaded schematic (`loop_floor` at tt, band 16 of range
2 at 990.9 MHz) and has not been rerun on the extracted ring.

The loop deck has 784 elements, most of them the extracted ring's wiring
capacitors. In the same CI run the closed loop took 1949 s at tt, 1704 s at
ss and 1904 s at ff, and the whole bench 2426, 2102 and 2502 s, with the
machine shared by the other benches and, for its first 50 minutes, by a
second sign-off run. The specification check of that run took 4033 s, and
the whole of `.ci/run` 92.5 minutes of wall time on 8 cores, against the 30
minutes that CI aims at: the three closed-loop runs alone take about half an
hour each.

The second table gives the blocks at tt, each from its own bench, with the
documents that hold their corners and crossings.

| Block | Devices (budget) | Figures at tt | Corners and crossings |
|---|---|---|---|
| `bias` | 24 (24) | range steps 0.585, 0.896, 1.449 and 1.751 of the 10 uA unit, filter corner 58 kHz, settles to one DAC LSB in 24.1 us after `enable` (35.3 us at ss, -40 C, 1.14 V) | `doc/crossings/bias.md` |
| `current_dac` | 68 (70) | span 0.48 of the tail current, LSB 4.7e-4 of it (range 1), one-LSB settling 2.88 to 3.14 ns at 1.14 V and both temperature ends | `doc/crossings/current_dac.md` |
| `charge_pump` | 23 (24) | UP and DN within 1.22% over tail 0.5 to 0.85 V and the four ranges, I_cp/I_tail 0.31 | `doc/crossings/charge_pump.md` |
| `pfd` | 34 (40) | no dead zone, reset pulse 103 to 173 ps over the crossings | `doc/crossings/pfd.md` |
| `sampler` | 22 (24) | offset +1.25 ps at the detector inputs, within 6.6 ps over 10 mismatch samples | `doc/crossings/detector.md` |
| `ring` | 64 (72) | drawn, 2486 um², 254 fF of extracted wiring; 311 to 1655 MHz over ranges, bands and codes on the real bias and DAC, least overlap 33.6%, least band span 36.2% (`ring` in CI, extracted) | `doc/crossings/ring.md` |
| `divider` | 43 (60) | divides by 6, 7 and 8 from 400 MHz to 2.5 GHz, duty 50% (3/7 at N = 7) | `doc/crossings/divider.md` |
| `output_buffer` | 13 (16) | tail 182 mV above saturation at the ring's common mode, duty 49.3 to 50.0% on the extracted ring, 0.65 mW into 200 fF | `doc/crossings/output_buffer.md` |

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

`signoff run signoff/ring.toml --release` ended `SIGNOFF PASS`. `signoff run
signoff/ovesta.toml --release` was tried once, on the head of the CI run
above, on three cores beside that run. It was stopped after 51 minutes,
before it had finished, so it gave no verdict. Under `--release` every open
item fails, so the PLL's configuration can't be released while
`signoff/pending` holds one of its rows. In the CI run of the same head the
open items that failed were the own rows `dac_min_step_mismatch`,
`detector_gap` and `detector_gap_temperature_ends`. The other keys of the
list are design targets of the project, which `signoff` does not judge.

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
benches once at the four crossings of `bench/crossings.toml`, `make
ring-sweep` runs every band of every range, `make layout-plot` redraws
`doc/ring_layout.png` with KLayout's Python module (`$PYTHON_EXE`), and
`signoff sim signoff/ovesta.toml BENCH --corner tt` runs one bench.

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
