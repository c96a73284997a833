# Ovesta

Ovesta is a 1 GHz hybrid proportional ring PLL for the forwarded clock of a
die-to-die link, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 C). It
multiplies a 125 MHz reference by N = 6, 7 or 8. A bang-bang sampler feeds a
digital integral path that steers a current DAC into the ring's tail, and a
tri-state PFD drives a differential charge pump on the same tail current. The
pump is the proportional path: it needs no clock, so it bypasses the two
reference cycles of latency of the digital path.

## 1. Block diagram

The figure shows the blocks of the core and the signals between them.

```
ref_in ─► buf ─► ref ──┬─────────────► pfd ─ up, dn ─► charge_pump ──┐
                       │                ▲                            ▼
                       ├─► sampler ─ early ─► integral_path ─► current_dac ─► tail ─► ring ─┬─► output_buffer ─► clk_out
                       │      ▲               (RTL, D = 2)                                 │
                       │      │                                                            └─► output_buffer ─► divider ─┐
                       └──────┴──── div ◄─ buf ◄────────────────────────────────────────────────────────────────────────┘
bias ─► pbias, nbias (RC-filtered gate lines of every tail source)
```

## 2. Results

The first closed loop on transistors locks at the typical corner. Every
figure below comes from the schematic netlists with estimated wire loads (no
block is drawn yet, so nothing is extracted) and names its run. A run named
`signoff sim signoff/ovesta.toml BENCH --corner tt` is the bench `BENCH` of
`signoff/ovesta.toml`; the sign-off itself runs the rows' benches at tt, ss
and ff.

The table gives the specification's rows.

| Row | Limit | Result | Run | Source |
|---|---|---|---|---|
| Lock on transistors, typical | locked | locked from cycle 18 of 128, mean phase error -9.7 ps, deviation 3.1 ps over the last 32 cycles | `loop` at tt | schematic |
| Power, typical | at most 20 mW | 2.22 mW | `loop` at tt | schematic |
| Lock on transistors, every corner | locked | ff locks (mean +0.06 ps, deviation 4.3 ps, preset band 31); ss ends at a mean of -47 ps with the integral path still slewing (preset band 2) | `loop` at ss and ff in `signoff run` | schematic |
| Output range and band overlap | 750 to 1000 MHz, 5% | the row's ring bench is not built; the block bench gives 669 to 1506 MHz at tt, 614 to 1427 MHz at ss and 735 to 1573 MHz at ff, least overlap 17.0% (ss) | `ring_tune` at each corner | schematic, not extracted |
| Static phase error | at most 25 ps | the detector bench is not built; the sampler alone is at -0.25 ps at tt and within 2.8 ps over 10 mismatch samples | `sampler` at tt | schematic |
| Jitter, phase margin, bandwidth, lock time, model agreement, reference spur | | not built yet (the loop model and the spur measurement) | | |
| Logic bench, reset test, flow slack | | not built yet (only the integral path of the logic exists) | | |

The loop bench also prints the numbers that set its cost: 305 devices, 757 s
for the closed loop of 1.02 us (2.4 ms a device and simulated nanosecond at a
20 ps step) and 871 s for the whole bench at tt, against the 20 minutes
allowed. Its preset was band 12 and DAC code 481, from seven ring runs. The lock
transient is in `doc/lock_transient.png`: the 1 ns lag decays by about 0.8 a
cycle through the proportional path, which puts beta near 0.23, then the
integral path moves the code from 481 to 478 in gear 5. At the end of the run
the code is still stepping down by a fraction of an LSB a cycle, so the mean
sits 10 ps from the sampler's threshold; a longer run would bring it closer.

The second table gives the blocks at tt, each from its own bench.

| Block | Devices (budget) | Figures at tt |
|---|---|---|
| `bias` | 16 (16) | unit 9.99 uA, spread 4.0% over -40 to 125 C, filter corner 55.9 kHz, settles in 20.0 us after `enable` |
| `current_dac` | 70 (70) | 396.5 uA base, LSB 0.124 uA, every step positive at tail 0.5, 0.7 and 0.85 V, switching glitch within 0.35 fC on the carry steps |
| `charge_pump` | 20 (24) | 138.5 uA up and 138.0 uA down at tail 0.7 V, mismatch within 2.5% over 0.5 to 0.85 V |
| `pfd` | 34 (40) | reset pulse 136 ps, no dead zone, enable holds both flip-flops clear |
| `sampler` | 24 (24) | offset -0.25 ps, no hysteresis |
| `ring` | 64 (72) | 1000 MHz in band 14 at 464 uA, alpha 0.736, 1.58 MHz/uA, least band span 20.8% (20.0% at ss), tail 0.734 V at 528 uA |
| `divider` | 43 (60) | divides by 6, 7 and 8 from 400 MHz to 2.5 GHz, duty 50% (3/7 at N = 7) |
| `output_buffer` | 13 (16) | duty 49.1 to 50.4% from 750 to 1350 MHz, 0.64 mW into 200 fF at 1 GHz |

The runs are `signoff sim signoff/ovesta.toml BLOCK --corner tt`, with
`ring_tune` for the ring. With the pump disabled, a ring at band 0 (1309.6 MHz
open loop at tt) keeps its frequency exactly while the reference runs, and with
it enabled it is pulled by 4.3% (`signoff sim signoff/ovesta.toml pump_enable
--corner tt`; 6.1% at ss and 12.2% at ff). The same loop on behavioural blocks with the RTL integral path
(`make behavioural`) locks from cycle 17.

What is not yet built or met is listed, with its reason, in `signoff/pending`,
which CI prints. The design review and its coverage are in
`doc/design_review.rst`, and each design failure met on the way has a note in
`doc/failures/`.

## 3. Set-up and test

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with
XSPICE and d_cosim, xschem, Icarus Verilog, Python 3 with `venv`, and
`signoff`, the sign-off tool that judges every row of the specification. The
last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the open list in
`signoff/pending`.

Set-up, from the project's root:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
```

Test (netlists, RTL and unit tests, then the whole sign-off, which ends in
`signoff run signoff/ovesta.toml`):

```
. build/venv/bin/activate && make check
```

`.ci/run` runs both. Other targets: `make behavioural` closes the loop on
behavioural blocks with the RTL integral path, and
`signoff sim signoff/ovesta.toml BENCH --corner tt` runs one bench.

## 4. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf blocks |
| `spice/` | `pll_core.spice`, the level above the leaves |
| `rtl/` | SystemVerilog of the integral path |
| `bench/` | ngspice decks and the bench scripts that `signoff` calls |
| `tests/` | unit tests, the Icarus test, `cases/` and `fixtures/` |
| `signoff/` | `ovesta.toml`, the locked limits and `pending` |
| `doc/` | design review, failure notes and plots |
