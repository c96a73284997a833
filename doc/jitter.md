# Ovesta integrated jitter

## 1. Method

The integrated jitter from 10 kHz to 62.5 MHz is an estimate from simulated
sensitivities and device noise. ngspice has no periodic noise analysis and
its devices are silent in transient, so no figure here comes from a noisy
transient. The reference is taken as noiseless.

The ring runs on its own bias, DAC and pump, loaded by both output buffers
and the divider, at the operating point of lock. One transient with a 5 ps
step (`trap`, 200 steps a cycle) injects 24 charge kicks of 2 fC into the
first stage's output, each at a different phase, and the edge times give the
phase step of each kick. This is the impulse sensitivity function of that
node. The ring's nodes are then held at 12 points along one cycle, and
`.noise` at each point gives every device's current noise into the node,
fitted as a white level and a flicker corner. The two are combined by the
impulse sensitivity function method (Hajimiri and Lee): white noise through
the rms of the sensitivity, flicker through its dc value, and each of the six
ring nodes taken to contribute as the measured one does.

The tail current noise of the bias (through its RC filter), the DAC and the
pump comes from `.noise` with `tail` held at its running level, and reaches
the output through kvco and the loop. The sampler's one-bit decision is the
bang-bang gain times the timing error plus a white quantization error of
variance 1 - 2/π, which the integral path adds at 2^-8 LSB a cycle. The
delta-sigma's fraction is a uniform error of one DAC LSB, shaped by
first-order noise shaping.

The buffers, the divider and the PFD add timing noise to their edges. The
output buffers' edges are timed in the same transient. The divider, with the
kit buffer on `div` and the PFD and sampler as its load, is run again over
the transient's last two reference periods from the recorded `clk_div`,
because those loads would add 14% to the long transient. The divider also
stays in the long transient as the load of its buffer. A second short
transient drives the kit buffer on `ref`, the PFD and the sampler from clock
sources of 1 kOhm with 50 ps edges, with `div` late by the sampler's
threshold, and the PFD driving the pump on the bias block's lines. In each
block the edge is timed from the input crossing that starts it to its output
crossing. Every net that drives a gate in that window is a timed node. A
charge q on the node during its ramp moves its crossing by q / I, where I is
the current that charges it. The block is then held with every switching
gate net at its voltage at the node's crossing, and an operating point gives
I while `.noise` gives the current noise into the node, fitted as a white
level W and a flicker coefficient K. Over a ramp of length w (1.25 times its
10 to 50% time) the edge takes a white variance of W w / 2 / I² and a
flicker density of (w / I)² K / f. Nets that drive no gate (the middle of a
stack) are left free, so that their devices' noise reaches the node above
them. The PFD's reset net is left out, because the reset ends UP and DN
together and its timing moves no net charge. Every other net that switches
in the window is counted as if it were on the edge's path, so the figure is
an upper bound.

The sampler's input noise is the differential current noise into its two
integrating nodes, held at the middle of the integration window (from the
`ref` edge until the drains reach mid-supply or the latch splits by half the
supply). It is averaged over that window and referred to the timing of `div`
through the transadmittance from `div` and the slope of `div`.

The edges of the output buffer that drives `clk_out` add to the output's
timing directly, as a white sequence at the output frequency. The edges on
the divided and reference paths and the sampler's input noise enter at the
detector, as a white sequence at the reference frequency, through the loop's
low-pass transfer. The sampler's noise reaches the output through its
integral path alone, so its share is an upper bound too.

Each source's output timing noise is the product of its density and the
loop's power transfer from its injection point (`model/jitter.py`,
`estimate`). The bang-bang gain, and with it the loop's transfers, depends on
the loop's own random jitter, so when the loop model is present the estimate
is repeated at the gain of its last total until the total moves by less than
0.5%.

## 2. Results

The estimate runs inside the `model` bench at tt alone, where the jitter rows
are read. It uses the noise transfers of the loop model (`model/loop.py`) at
the bang-bang gain of its own total, at the operating point that the model's
block runs choose. The phase margin and bandwidth rows of the same bench are
taken at the bang-bang gain of the noiseless loop instead, which is the
highest gain the loop can have and so the worst case for both. The table
gives the estimate by source from the `model` bench at tt in the CI run of
`signoff run signoff/ovesta.toml` (extracted ring, every other block
schematic, rebuilt DAC, 12-unit pump with its dump holder), with the design
target of each group.

| Source | tt (ps rms) | Target (ps rms) |
|---|---|---|
| Ring devices, white | 2.54 | 2.5 (both ring terms) |
| Ring devices, flicker | 3.96 | |
| Tail, bias | 1.97 | 1.5 (all tail terms) |
| Tail, DAC sources | 1.10 | |
| Tail, pump | 0.10 | |
| Output buffer to `clk_out` | 0.12 | 1 (pump, PFD, divider and buffers) |
| Output buffer to the divider | 0.13 | |
| Divider | 0.16 | |
| Kit buffers on `ref` and `div` | 0.04 | |
| PFD | 0.08 | |
| Sampler input | 0.01 | |
| Bang-bang quantization | 0.20 | 1.5 (both quantization terms) |
| Delta-sigma fraction | 0.92 | |
| Total, rss | 5.31 | 4 (limit 10, stretch 8) |

The operating point was range 2, band 9 and DAC code 510 (lock code
510.31), where the ring ran on 613 uA with `tail` at 0.760 V. The loop had
kvco 1.28 MHz/uA, a DAC LSB of 0.281 uA (360 kHz), β of 0.224 (UP) and
0.225 (DN) from the pump's DC currents and 0.386 and 0.362 near lock from
its net-charge runs, and the sampler's threshold 2.75 ps earlier than the
PFD's zero at the detector bench's 0.85 V tail. The same run gave a phase
margin of 73.9 degrees, a bandwidth of 9.22 MHz and a lock time of 1.46 us
from the preset starts (1.77 us from calibration's worst residual with the
six-bit DAC search), each the worst over lock codes within 0.5 LSB of the
measured one. The estimate rose from 4.60 ps in the CI run of the stage
before, because calibration now puts 1000 MHz in band 9 of range 2, where
the ring's impulse sensitivity has a dc value of 0.44 against an rms of
0.81 (figure), and its two terms rose from 1.87 and 3.06 ps. The ring's
terms and the bias flicker hold the total above its 4 ps design target, but
within the specification's 10 ps and its 8 ps stretch
(`doc/failures/model-jitter-budget.md`). The figure
`doc/jitter_by_source.png` shows the output phase noise by source and the
measured sensitivity function (generated by `doc/plot_jitter.py` from the
run named in its caption).

## 3. Ring, tail and edge figures

The next table gives the measured inputs of the ring's estimate from the CI
run of the stage before, at range 2, band 12 on the first DAC; they were not
read again from this head's run. Noise densities are means over the cycle of the devices on one
node.

| Quantity | Value |
|---|---|
| Sensitivity function, rms (normalized to the node's charge swing) | 0.60 |
| Sensitivity function, dc (normalized to the node's charge swing) | 0.31 |
| Charge swing of the node | 94 fC |
| Residual of the edge fit | 0.13 ps |
| PMOS current noise, white | 3.6e-23 A²/Hz |
| PMOS flicker corner | 18.3 MHz |
| NMOS current noise, white | 2.4e-23 A²/Hz |
| NMOS flicker corner | 5.8 MHz |

The kicks are small enough to be linear, and the sampling fine enough. Both
were checked once outside the bench at the earlier point of range 2, band 19
and code 512 (before the range steps were widened, schematic ring). Kicks of
1 fC and 4 fC gave an rms and a dc sensitivity within 3% of those at 2 fC. A
run with 48 kicks and 24 held points put the ring's white and flicker terms
2.1% and 2.4% higher than the bench's 24 kicks and 12 points, and halving its
held points moved them by less than 0.3%. Fewer kicks move the total by more
than 0.1 ps, so the bench keeps 24. Three runs of the estimate outside the
bench, on the parameters and operating point printed by an earlier
`signoff sim signoff/ovesta.toml model --corner tt` run, gave 6.058 ps with
24 kicks four ring periods apart (6.057 ps in that run), 5.906 ps with 16
kicks and 5.895 ps with 24 kicks three periods apart.

The sensitivity is about +1 through the slow rising edge of the starved
stage and about -0.4 through its fast falling edge, which gives the large dc
value and lets flicker noise dominate the ring's share. At tt the tail
current noise is 1.18 nA/√Hz at 10 kHz and 0.21 nA/√Hz at 100 kHz, 99% of it
from the bias block. At 30 kHz the beta multiplier's PMOS pair (`xm1`, `xm2`)
gives 74% of it and the thermal noise of the gate line's filter resistor
(`xr2`) 13%. Both lie below or near the filter's corner and
so pass to every tail source.

The table gives the white timing noise of one edge of each block at tt from
the same run, with the timed nodes.

| Block | White noise of one edge (fs rms) | Timed nodes |
|---|---|---|
| Output buffer to `clk_out` | 190 | `x`, `y1`, `y2`, `clk_out` |
| Output buffer to the divider | 190 | `x`, `y1`, `y2`, `clk_div` |
| Divider | 279 | `a_stage2`, `count_a`, `count_a_n`, `toggle`, `div_raw` |
| Kit buffers on `ref` and `div` | 135 | both inner nets, `ref`, `div` |
| PFD | 188 | both flip-flops' nets but the reset, `up`, `upb`, `dn`, `dnb` |
| Sampler input | 64 | integration window 56 ps, 523 uS from `div` slewing at 11.3 mV/ps |

## 4. What the estimate leaves out

The reference is taken as noiseless. The sensitivity function is measured on
one node and applied to all six, although the third stage's outputs also
carry the buffer loads. The edges of the divided path are timed on one edge
of the divider, whose other edges may take other paths. The estimate runs at
one operating point. When band, code and range are not given it finds them
from eight short ring runs, which brought the bench at ff to 257 s (before
the range steps were widened). It stops if the ring's frequency there is more
than 10% from the output frequency that the loop parameters name.

The sensitivity's dc value, and with it the ring's flicker term, is not
settled in the start or the kick spacing of its transient. Starting `tail`
at the preset's level instead of 0.75 V gave a total of 5.93 ps, and a
refit that keeps the edges up to three periods after each kick gave
5.70 ps, against 6.07 ps, on the 14-unit pump with the pump's DC gain in the
model. The runs are listed in the note "Model bench over
its time" (section 3). The total therefore carries a method uncertainty of
several tenths of a picosecond.

The estimate is made at tt alone. The jitter rows are read there, and the
ss and ff corners, with the pump-mirror fault's reruns, take only the block
runs and the loop model.
