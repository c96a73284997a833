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
| Lock on transistors (`lock_transistors`, `lock_transistors_typical`) | locked | locked, mean 0.93 ps, deviation 2.1 ps | locked, mean 0.67 ps, deviation 2.1 ps | locked, mean -0.01 ps, deviation 3.6 ps | `loop` | schematic |
| Power (`power`) | at most 20 mW | 4.30 mW | 3.70 mW | 4.80 mW | `loop` | schematic |
| Reference spur (`reference_spur`) | at most -35 dBc | -69.6 dBc | -59.3 dBc | -45.8 dBc | `loop` | schematic |
| Model agreement (`model_agreement`) | at most 20% | 7.6% | 2.5% | 7.2% | `loop` | model against schematic |
| Static phase error (`static_phase_error`) | at most 25 ps | 1.25 ps | 2.21 ps | 0.08 ps | `detector` | schematic |
| Static phase error, 10 mismatch samples | at most 25 ps | -3.8 to +6.6 ps | | | `detector` | schematic |
| Output range, low (`range_low`) | at most 750 MHz | 344 MHz | 266 MHz | 493 MHz | `ring` | schematic |
| Output range, high (`range_high`) | at least 1000 MHz | 1841 MHz | 1417 MHz | 2492 MHz | `ring` | schematic, not extracted |
| Band overlap (`band_overlap`) | at least 5% | 34.3% | 30.7% | 38.2% | `ring` | schematic |
| Integrated jitter, 10 kHz to 62.5 MHz (`jitter`) | at most 10 ps (stretch 8) | 6.88 ps | 7.26 ps | 6.94 ps | `model` | model estimate from simulated sensitivities and device noise |
| Phase margin (`phase_margin`) | at least 50 deg | 65.0 deg | 62.9 deg | 63.9 deg | `model` | model |
| Bandwidth (`bandwidth`) | at most 12.5 MHz | 6.13 MHz | 5.71 MHz | 6.33 MHz | `model` | model |
| Lock time (`lock_time`) | at most 3 us | 2.19 us | 2.41 us | 2.19 us | `model` | model |
| Logic bench (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown bits | 0 of 237 checks failed, 0 unknown bits | | | `logic` | RTL in Icarus against a behavioural plant |
| Flow rows (routing and slack) | | not built | | | | |

Every specification row that is built is met at tt, ss and ff. Four of the
project's own rows are missed and listed in `signoff/pending`: the DAC's
smallest step under mismatch (negative in 10 of 10 samples, worst -2.77
LSB), its one-LSB settling at ss (4.14 ns against 4 ns), and the
sampler-to-PFD gap at the corners and at the temperature ends (-6.2 to
-8.0 ps against 5 ps), all in the same run. The three planted faults (pump
mirror, sampler device, wrapping accumulator) each fail their row.

The closed loop starts from the range, band and DAC code that the model's
block runs give, corrected by a 40 ns ring run with the PFD resetting every
cycle, with `pll_control` in d_cosim in its tracking state at gear 5 and the
divided clock lagging by 1 ns at the detector inputs, and runs 128 reference
cycles. It is locked when, over the last 32 cycles, the phase error deviates
from its own mean by at most 10 ps, that mean is within 25 ps, `early` takes
both values and the DAC code moves by at most 1 LSB net. The lock transients
are in `doc/lock_transient.png` (tt) and `doc/lock_transient_ss.png` (ss).
The jitter figure is an estimate from simulated sensitivities and device
noise with the reference taken as noiseless, never from a noisy transient
(`doc/jitter.md`). At tt the loop started from range 2, band 16 and code
530, and its code moved by 0 LSB net over the last 32 cycles, with 11
reversals of `early`. The model's lock time counts the whole gear schedule
from calibration's worst residual and from the 1 ns preset start, and gives
the worse.

The spur is read from the `clk_out` edge times over the 32 locked cycles, and
its numerical floor on a free-running ring at the loop's step is -97.3 dBc
(`loop_floor` at tt, band 16 of range 2 at 990.9 MHz, schematic).

The loop deck has 312 devices. In the same CI run the closed loop took 898 s
at tt, 809 s at ss and 883 s at ff, and the whole bench 1180, 1061 and 1196 s,
with the machine shared by the other benches. The whole of `.ci/run`, with
both configurations and the three faults, took 48 minutes of wall time on 8
cores.

The second table gives the blocks at tt, each from its own bench, with the
documents that hold their corners and crossings.

| Block | Devices (budget) | Figures at tt | Corners and crossings |
|---|---|---|---|
| `bias` | 24 (24) | range steps 0.585, 0.896, 1.31 and 1.62 of the 10 uA unit, filter corner 58 kHz, settles to one DAC LSB in 24.1 us after `enable` (35.3 us at ss, -40 C, 1.14 V) | `doc/crossings/bias.md` |
| `current_dac` | 68 (70) | span 0.48 of the tail current, LSB 4.7e-4 of it (range 1), one-LSB settling 3.12 ns | `doc/crossings/current_dac.md` |
| `charge_pump` | 23 (24) | UP and DN within 1.22% over tail 0.5 to 0.85 V and the four ranges, I_cp/I_tail 0.31 | `doc/crossings/charge_pump.md` |
| `pfd` | 34 (40) | no dead zone, reset pulse 103 to 173 ps over the crossings | `doc/crossings/pfd.md` |
| `sampler` | 22 (24) | offset +1.25 ps at the detector inputs, within 6.6 ps over 10 mismatch samples | `doc/crossings/detector.md` |
| `ring` | 64 (72) | 344 to 1841 MHz over ranges, bands and codes on the real bias and DAC, least overlap 34.3%, least band span 36.6% (`ring` in CI) | `doc/crossings/ring.md` |
| `divider` | 43 (60) | divides by 6, 7 and 8 from 400 MHz to 2.5 GHz, duty 50% (3/7 at N = 7) | `doc/crossings/divider.md` |
| `output_buffer` | 13 (16) | tail 155 mV above saturation at the ring's common mode, duty 49.6 to 51.1%, 0.65 mW into 200 fF | `doc/crossings/output_buffer.md` |

The control logic `pll_control` and its registers are described in
`doc/registers.md`, the jitter estimate and its table by source in
`doc/jitter.md`, and the frequency plan's tuning curves in
`doc/tuning_curves.png`. What is not yet built or met is listed, with its
reason, in `signoff/pending`, which CI prints. The design review and its
coverage are in `doc/design_review.rst`, and each design failure met on the
way has a note in `doc/failures/`.

## 3. Set-up and test

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with
XSPICE and d_cosim, xschem, Magic 8.3 and netgen (the ring's layout, its
LVS and extraction), KLayout (its DRC), Icarus Verilog, Python 3 with `venv`, and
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
writes `build/layout/ring.gds`). Other targets: `make behavioural` closes the loop on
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
| `model/` | the loop model, the block measurements that feed it, the jitter estimate and the spur measurement |
| `bench/` | ngspice decks, the bench scripts that `signoff` calls, and the crossings configuration |
| `tests/` | unit tests, the Icarus and cocotb logic benches, the planted faults, `cases/` and `fixtures/` |
| `signoff/` | `ovesta.toml`, `ring.toml`, the locked limits and `pending` |
| `doc/` | design review, registers, jitter, crossings, failure notes and plots |
