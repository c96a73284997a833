# pll_control through the stock OpenROAD flow

## 1. Configuration

The control logic `pll_control` (`rtl/pll_control.sv`, `rtl/divided_count.sv`,
`rtl/integral_path.sv`) is taken from SystemVerilog to a detailed route on
IHP SG13G2 by the OpenROAD flow scripts installed with the kit, unchanged.
The design's own files are in `flow/`, and `flow/run.sh` runs the flow's
Makefile with `flow/config.mk` as its design configuration. Every file that
the flow writes lands in `build/flow` (or the folder given to `run.sh`), and
OpenROAD runs on two threads. `FLOW_HOME` defaults to `/opt/orfs/flow`, and
the script stops with a message when no flow is found there.

The flow reads the RTL with the `slang` front end of Yosys and runs up to its
final report, which holds the OpenRCX extraction and the power. The GDS is
not streamed. The table gives the settings that differ from the platform's.

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | `slow fast typ` | Timing repair sees the slow and fast corners together, and `typ` serves the power report |
| `HOLD_SLACK_MARGIN` | 0.1 ns | Hold margin over the flow's own timing, which loads all three corners at once |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30%, 0.50 | At 40% detailed routing took 5.9 to 8.3 min on the shared machine, at 30% 3.0 to 5.1 min |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | The Liberty fanout limit of 8 binds the clock nets too |
| `VERILOG_DEFINES` | `-D OPENROAD_CLKGATE` | Without it the platform's `OPENROAD_CLKGATE` passes the clock through instead of mapping to `sg13g2_lgcp_1` |
| `CTS_BUF_LIST` | `sg13g2_buf_4 sg13g2_buf_8` | With the stock choice of `sg13g2_buf_16` the trees drew 3.0 of 7.3 mW |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | Port budgets are set against the built tree before timing repair |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | Tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, the cells' own grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | Layer adjustment 0.3 on Metal2 to Metal5 |
| `FILL_CELLS` | `sg13g2_fill_1` to `sg13g2_fill_8` | No decap cells |
| `PRE_FINAL_REPORT_TCL` | `flow/activity.tcl` | Switching activity of the power report |

## 2. Constraints

`flow/constraint.sdc` holds two clocks. The table lists them.

| Clock | Port | Period | Domain |
|---|---|---|---|
| `clk` | `clk` | 8.0 ns (125 MHz) | Sequencer, calibration, integral path, lock detector, APB registers |
| `div` | `div` | 2.4 ns (417 MHz) | Binary and Gray count of the divided clock |

The divided clock is 125 MHz at lock, but during band search the ring can run
at up to 2.3 GHz (ff), so the counter is timed at the divider's own limit of
2.5 GHz / 6. Both clocks carry an uncertainty of 0.10 ns for setup and
0.05 ns for hold.

The APB bus, `early` and the release of `rst_n` run on `clk`. Every input has
2.0 ns (maximum) and 0.2 ns (minimum) of delay outside the block, and every
output 2.0 ns and 0 ns, so the combinational read path from `paddr` to
`prdata` gets half the period. The delays count from the mean clock arrival
at the registers (`at_mean_arrival` of the sign-off tool's SDC helper). The
constraints are therefore read a second time once the tree is built, and the
flow's timing repair runs after that. Inputs are driven by `sg13g2_buf_4`,
and outputs are loaded with 10 fF.

The Gray count is the one crossing from `div` to `clk`. Its paths into the
first synchroniser stage are bounded by one divided period (`set_max_delay
-ignore_clock_latency`, 2.4 ns), so that the skew between the bits stays
below one count, and carry no hold check. The reset reaches the `div`
registers at any phase of `div` and is bounded by one reference period
(`doc/failures/flow-reset-crossing-bound.md`).

## 3. Corners and derate

Timing is judged on the final netlist (`6_final.v`) with the flow's extracted
parasitics (`6_final.spef`) by OpenSTA, in one session for each corner, with
only that corner's Liberty loaded and all clocks propagated. Both sessions
apply a derate of 0.95 early and 1.05 late to cells and nets. The corners are
the kit's `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`,
whose supplies lie outside the core's 1.14 to 1.26 V. The same derate is part of the SDC, so the flow repairs against it. Each
session also runs `check_setup`, and the bench fails on any untimed register
or port that it lists.

Eleven integrated clock gates (`sg13g2_lgcp_1`) clock the registers that
hold still in tracking: the APB configuration registers, the sequencer with
the pull-in timer, the lock detector's window start and result, and the
DAC's 63 segment lines in eight groups. A group's gate opens only on an edge
where one of its lines changes. Their enables are timed by the Liberty's
gating checks, and the clocks pass through them without generated clocks.

Power is given twice, both at the typical corner
(`sg13g2_stdcell_typ_1p20V_25C`). The flow's own report (`power_mw`) toggles
every data input on one reference cycle in ten and runs the clocks at their
constraint periods, so the divided-clock counter is counted at 417 MHz as in
a band search. The lock figure (`power_lock_mw`) comes from a separate
OpenSTA session of the bench on the same routed netlist and parasitics. In
that session only, `div` is redefined at 8 ns (125 MHz), the APB inputs and
`rst_n` are held still, and `early` keeps one toggle in ten cycles. The
enables of the sequencer and register gates are held low and the window gate
is open one cycle in 128, as in tracking. The segment gates are set for the
worst lock code, one on a segment boundary, where one group is clocked on
nearly every cycle (504 of 512 cycles in the logic bench's case
`dac_lines_at_segment_boundary`). That open group is spread over the eight
gates as a duty of 1/8 each. All other nets follow by propagation.

## 4. Results

The table gives the figures of `signoff sim signoff/ovesta.toml flow
--samples 0 -j 1` (the `flow` bench, `python3 bench/flow.py`) on the head
that drives the DAC's 63 segment and 4 binary lines and bisects six DAC bits.
They come from the routed layout of the flow with its extracted parasitics.
The column before is the same bench on the RTL before that change, run from
a clean copy in the same session.

| Figure | Before | Now |
|---|---|---|
| Standard cells (without fill) | 3038 | 3505 |
| Flip-flops, clock gates, clock buffers | 364, 3, 110 | 414, 11, 120 |
| Cell area | 44847 um² | 51395 um² |
| Core utilisation | 32% | 32% |
| Detailed routing violations (`route_violations`) | 0 | 0 |
| Setup slack, slow corner (`setup_slack_slow_ns`) | 0.216 ns | 0.234 ns |
| Hold slack, slow corner (`hold_slack_slow_ns`) | 0.223 ns | 0.170 ns |
| Setup slack, fast corner (`setup_slack_fast_ns`) | 1.441 ns | 1.438 ns |
| Hold slack, fast corner (`hold_slack_fast_ns`) | 0.098 ns | 0.102 ns |
| Power at the fastest divided clock, typical corner (`power_mw`) | 5.16 mW | 3.60 mW |
| Power in lock, typical corner (`power_lock_mw`) | 1.775 mW | 1.708 mW |

The run took 7.4 min of wall time and 12.8 min of CPU time (user and system,
GNU `time`) on the shared machine. The flip-flops grow by 50, of which 48 are
segment lines (63 against the first DAC's 15 thermometer lines) and 2 the
sixth bit of the search. In lock the clock group draws 0.74 mW and the
flip-flops 0.95 mW. The bench's lock session, run again by hand with every
segment gate held shut, as for a lock code away from a segment boundary,
gives 1.56 mW. A first version with one gate for all 63 lines gave 1.44 mW
in that session with the gate shut but 2.10 mW with it open on every cycle,
so the lines were split into eight groups, of which a lock on a boundary
keeps one clocked. The flow's own
figure falls because its propagated activity keeps the segment gates almost
shut, and it rests on propagation, so the lock figure is the one that the
power budget reads.

Both power figures are well above the 0.5 mW that the plan budgets for the
logic. In an earlier run, in lock, the flip-flops drew 0.87 mW and the clock
trees 0.57 mW. Each flip-flop that stays clocked in tracking takes 21 to
32 fJ a cycle at its clock pin (`sg13g2_dfrbpq_1`, typical corner), about
3 to 4 uW at 125 MHz before any data moves. The attempts to come nearer the
budget are recorded in `doc/failures/flow-clock-tree-power.md`.

## 5. Limits

The flow's `make lvs` fails as installed and is not used, so the routed
block has no LVS. No GDS is streamed, and no DRC is run on the layout beyond
the detailed router's own checks.
