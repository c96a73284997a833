# Logic power far over its budget

The first clean run of the flow bench (`make flow`, routed `pll_control`,
power report of the stock flow at the typical corner) gave 7.33 mW for the
control logic, against the 0.5 mW that the plan's power budget allows it.
The clock trees alone drew 3.00 mW.

The tree builder had chosen `sg13g2_buf_16` for every one of its buffers,
because nothing limited its list. The trees are now built from
`sg13g2_buf_4` and `sg13g2_buf_8` (`CTS_BUF_LIST`), and in the next run
(`signoff sim signoff/ovesta.toml flow --corner tt`) they drew 1.78 mW and
the block 6.11 mW, with every slack still positive.

The rest is not fixed. The flip-flops drew 3.21 mW, because all 361 of them
were clocked on every reference cycle. Three more attempts followed. Each was
run through the whole flow (`flow/run.sh`, then the timing and power
sessions of `bench/flow.py` on the routed netlist and its extracted
parasitics), and the logic bench (`python3 bench/logic.py`) passed after
each RTL change with 387 checks, 0 failures and 0 unknown bits after reset.

## Power in lock

The flow's report runs the divided clock at its 2.4 ns constraint and
toggles the APB inputs on one reference cycle in ten, which is the load of a
band search with a busy bus. In lock the divided clock runs at 125 MHz and
the bus is idle. The bench now prints a second figure (`power_lock_mw`) from
its own OpenSTA session on the same routed design, with `div` redefined at
8 ns in that session only and the bus and reset held still. The flow's
figure is kept as `power_mw`. On the routed design of 6.11 mW the lock
figure was 4.06 mW. The slower divided clock alone gave 5.38 mW and the idle
bus alone 4.63 mW. The layout and its slacks are unchanged.

## Clock gating

Three gates of the kit (`sg13g2_lgcp_1`, through the platform's
`OPENROAD_CLKGATE` map) now clock the registers that hold still in
tracking. The APB configuration registers (56) are clocked only on a legal
write. The sequencer with its calibration registers and the pull-in timer
(138) are clocked until the sequencer rests in tracking, in a failed
calibration or in S_OFF. The lock detector's window start and result (24)
are clocked while the loop is open and once in 128 cycles of tracking. The
flow times the gates' enables against the tree with the Liberty's own gating
checks, and the SDC is unchanged.

Propagated activity can't tell that the state register holds S_TRACK, so
the lock session sets the gates' enables to their tracking values (the
sequencer and register gates shut, the window gate open one cycle in 128).
With propagated enables the lock figure was 1.96 mW instead of 1.72 mW.

## Fewer flip-flops

The divided count was decoded from Gray code into a register of 12 bits
after the synchroniser. That register delayed both ends of every count
window by the same cycle, so it only added clocked bits. The decode now
feeds the window subtractors directly, and the block holds 349 flip-flops.
No register of the register map changed. The other registers were kept,
because each is read over the bus or is needed by a logic case (the
accumulator and the DAC register are the one glitch-free path to the DAC).

## Results

The table gives the figures of each routed run at the typical corner for
power and at the slow and fast corners for timing.

| Run | `power_mw` | `power_lock_mw` | Setup slow | Hold slow | Setup fast | Hold fast | Violations |
|---|---|---|---|---|---|---|---|
| Clock buffers limited | 6.11 | 4.06 | 0.213 ns | 0.259 ns | 1.435 ns | 0.100 ns | 0 |
| Clock gating | 3.41 | 1.72 | 0.208 ns | 0.198 ns | 1.432 ns | 0.108 ns | 0 |
| Count register removed | 3.17 | 1.46 | 0.214 ns | 0.200 ns | 1.432 ns | 0.106 ns | 0 |

Both changes are kept. The lock figure is still three times the budget. In
tracking 131 flip-flops must be clocked (the integral path, the gear
schedule, the lock detector's cycle and reversal counters, the synchroniser
and the divided counter), and at 21 to 32 fJ a cycle their clock pins alone
draw 0.34 to 0.52 mW at 125 MHz before the tree that drives them. In the
last run the flip-flops drew 0.87 mW and the trees 0.57 mW in lock. The
budget is therefore out of reach with the kit's `sg13g2_dfrbpq_1` at the
reference rate, and the plan's logic budget needs to be raised or the
tracking logic rethought.

The DAC's 15 thermometer lines were then brought out of `pll_control`,
registered in the integral path, because the DAC takes them and the chip's
top must not decode them. The next run (`signoff sim signoff/ovesta.toml
flow --corner tt`) gave 3.39 mW in the flow's report and 1.71 mW in lock,
with 146 flip-flops clocked in tracking, every slack positive and no
routing violation.

The rebuilt DAC takes 63 segment lines and 4 binary lines. Clocked on every
cycle as the 15 thermometer lines were, the 63 segment flip-flops would
have raised the tracking count to 194. The binary lines are taken from the
code register itself, and the segment lines sit behind clock gates that open
only on an edge where a line changes. With one gate for all 63 the lock
figure was 1.44 mW when the gate stays shut (a lock code away from a segment
boundary) and 2.10 mW when it opens on every cycle (a lock code on a
boundary). With the lines in eight gated groups a lock on a boundary keeps
one group clocked, and the bench, which now sets the segment gates for that
worst case, gives 1.708 mW in lock and 3.60 mW in the flow's report, against
1.775 mW and 5.16 mW for the RTL before the change in the same session, with
every slack positive and no routing violation (`signoff sim
signoff/ovesta.toml flow --samples 0 -j 1`, and `python3 bench/flow.py` on a
clean copy of the earlier RTL; figures in `doc/flow.md`, section 4). The
lock figure with every segment gate shut is 1.56 mW. The budget stays out of
reach for the reasons above.
