# ring: drift after the start and a biased tail mean in short runs

## 1. Observation

The `ring` bench was cut from about 200 runs of 11 to 14 ns a corner to 33 to 40 runs that each end two to four periods after a 3 ns settling time. Before the cut, single runs of the bench's deck were extended to 60 ns at tt (extracted ring, `signoff sim` at tt), and the period of `clk_out` kept lengthening long after the tail current had settled. The table gives the period in ps of the cycle that starts near each time.

| Run (range, band, code) | 1 to 2 ns | 3.2 ns | 8 ns | 19 ns | 30 to 60 ns |
|---|---|---|---|---|---|
| 3, 0, 1023 | 597.5 | 602.0 | 604.7 | 605.9 | 606.1 |
| 1, 16, 512 | 1499.7 | 1505.0 | 1510.8 | 1513.8 | 1513.9 |

At range 0, band 31, code 0 the five periods from 3.2 to 19.2 ns lay within 1.3 ps of 3204 ps. The mean tail current was within 0.1% of its final value from 10 ns on. The floating nodes of the bank's switches were set to 0.3 V and to -0.1 V at the start in two more runs, and the period moved by less than 0.3 ps at every time, so those nodes are not the cause. The node that settles this slowly was not found.

## 2. Consequence

A frequency read over the first periods after 3 ns is high at the fast end of the bank and exact at the slow end. At range 3, band 0, code 1023 (tt) the bench now reads 1660.8 MHz against 1649.9 MHz settled (0.7% high), where the first bench, which measured from 3 to 11 ns, read 1656 MHz (0.4% high). Every figure is given as read, because the rows that it feeds keep 19% or more to their limits at tt, ss and ff, and a window long enough to settle would cost about 25 ns a run.

## 3. Tail mean

The first bench averaged `tail` and the tail current over the time points between the first and last edges after settling, and divided by the time between those edges. Up to one time step at each end was lost, which read up to 0.5% low over an 8 ns window and would read up to 1.6% low (12 mV at 0.76 V) over the new window of 2 to 3 ns. Both ends are now interpolated, and `tests/test_ring_bench.py` holds the mean over a window that falls between time points.

## 4. Time of the short form

The short form (`ring_short`) makes about 20 runs: band 16 at mid-scale in every range, calibration's bisection and neighbour comparison for N = 6, 7 and 8, the plan's two ends and the chosen band for N = 8 at codes 0 and 1023. A run costs about twice as much at 125 C and at ff as at tt or ss at -40 C, so the runs at 125 C and at ff took 124 to 203 s of CPU time against the 120 s aimed at, and the six runs 850 s against 720 s, on a machine running 5 to 14 processes on 8 cores. The table gives each run (`signoff sim signoff/ovesta.toml ring_short --corner C --at temp=T --at vdd=1.14`, extracted ring, user and system time from GNU `time`).

| Corner, temperature | CPU time (s) | Runs | fmin (MHz) | fmax (MHz) | Least distance to the bank's ends | Tail at 1000 MHz (V) |
|---|---|---|---|---|---|---|
| tt, -40 C | 87 | 20 | 294.7 | 1621.3 | 5 | 0.810 |
| tt, 125 C | 178 | 20 | 330.8 | 1557.8 | 9 | 0.773 |
| ss, -40 C | 86 | 20 | 211.7 | 1266.8 | 4 | 0.833 |
| ss, 125 C | 171 | 20 | 240.6 | 1250.6 | 4 | 0.802 |
| ff, -40 C | 203 | 19 | 417.5 | 2094.8 | 3 | 0.688 |
| ff, 125 C | 124 | 21 | 454.8 | 1920.2 | 7 | 0.635 |

The bisection is the control logic's own and was not shortened.

## 5. One measured period

The CI run of this stage took 10956 s of CPU time in all, over the 3 hours that a sign-off may take, so each run is now measured over one whole period after its 3 ns of settling instead of two. The runs of the short form then took 76 to 166 s of wall time against 83 to 205 s in that CI run (`signoff sim signoff/ovesta.toml ring_short --corner ss,ff`, four runs at -40 and 125 C, 1.14 V, extracted ring). Every row stayed met, and the figures moved by at most 0.1%: at ss, fmax 1250.6 to 1251.2 MHz and the least overlap 29.94 to 29.97%, and at ss, -40 C, 1.14 V the tail at 1000 MHz 0.8331 to 0.8327 V (`signoff sim signoff/ovesta.toml ring --corner tt,ss` and the short form above). The drift after the start (section 1) weighs a little more in one period than in two.
