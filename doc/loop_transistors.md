# Closed transistor loop over 128 cycles

## 1. Design

The `loop` bench (`bench/loop.py`) runs the whole core on transistors, with
the extracted ring and every other block on its schematic, and `pll_control`
in d_cosim at gear 5. The run starts from the preset with `div` 1 ns late at
the detector inputs. Signoff runs it for 84 reference cycles, because 64
left ss unlocked (section 4). The same deck
over 128 cycles is kept outside CI as `make loop-transistors`, which runs the
`loop_transistors` bench of `bench/transistors.toml` once at each corner:

```
signoff sim bench/transistors.toml loop_transistors --corner C
```

That file includes `signoff/ovesta.toml` and triples its time-outs, so the
deck, the preset and the lock rule are those of the `loop` bench. The lock
window and the spur record are the last 32 cycles, and the model is compared
over the first 32.

## 2. Preset

The preset picks the range and band that calibration would pick for 1000 MHz
(N = 8), from idle-pump ring runs at mid-code. The range is searched from its
neighbours, and the band from a guess of 1.43% of the period a band and then
one band at a time, which gives the bisection's answer on a monotonic bank. A
second idle run 128 codes towards the target gives the DAC's slope, and one
40 ns run with the PFD resetting every cycle, at the code that the idle line
gives, sets the code of lock. The model's parameters come from the two idle
runs and the DAC and pump currents at their tail voltages. The preset takes
six or seven ring runs, against fifteen before.

## 3. Results

The table gives each corner's run. Every figure comes from the extracted ring
with the other blocks on their schematics. CPU time is that of the bench's
simulations (user and system), measured with a load average of 13 to 17 on
8 cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range and band | 2 and 12 | 3 and 4 | 1 and 10 |
| Code of lock estimate | 509.65 | 542.89 | 502.40 |
| Preset code | 510 | 543 | 502 |
| Final code | 509 | 542 | 502 |
| Locked | 1 | 1 | 1 |
| Mean phase error (ps) | 0.856 | 0.908 | 0.898 |
| Deviation (ps) | 1.737 | 2.471 | 1.807 |
| Code move (LSB) | -1 | 0 | 1 |
| Reversals of `early` | 27 | 15 | 11 |
| First cycle of the phase rule | 17 | 22 | 16 |
| Peak of `tail` in the first UP pulses (V) | 0.828 | 0.855 | 0.757 |
| Reference spur (dBc) | -71.12 | -65.02 | -53.57 |
| Model against transistors (%) | 4.44 | 4.04 | 6.81 |
| Power (mW) | 4.601 | 3.891 | 4.804 |
| Preset CPU time (s) | 183 | 185 | 192 |
| Closed-loop CPU time a cycle (s) | 11.11 | 9.36 | 12.16 |
| Whole run, GNU `time` user and system (s) | 1638 | 1415 | 1785 |

The loop locks at every corner within 128 cycles, and its final code lies
within 1 LSB of the preset.

## 4. The first 64 cycles

The first 64 cycles of each run are the `loop` bench's own deck, because the
deck's steps and breakpoints do not depend on its stop time. The bench's
lock rule was applied to them with

```
python3 -m model.lock_report --loop --vdd VDD --cycles 64 LOOP_TXT
```

on each run's `loop.txt`. The table gives the verdict.

| Figure | tt | ss | ff |
|---|---|---|---|
| Locked | 1 | 0 | 1 |
| Mean phase error (ps) | -1.585 | -6.018 | 0.329 |
| Deviation (ps) | 4.411 | 4.109 | 3.084 |
| Code move (LSB) | -1 | -1 | 0 |
| Reversals of `early` | 8 | 0 | 8 |
| Reference spur (dBc) | -61.84 | -53.32 | -53.30 |

At ss the integral path is still unwinding the lag's wind-up in cycles 33 to
64, so `early` never reverses there (see "Integral path still slewing at the
end of 64 cycles at ss").

## 5. Time of the loop bench

A bench of 88 cycles took 976, 837 and 1140 s at tt, ss and ff
(`signoff sim signoff/ovesta.toml loop --corner tt,ss,ff -j 3`, load about
5), before the bench was set to 84. The figures below are those of the
64-cycle form that preceded both.

The 64-cycle bench costs the preset, an open-loop run of 12 ns that places
the lag (about 1.5 cycles of the closed-loop deck) and 64 cycles. The table
adds these up from the CPU times of section 3.

| Corner | Preset (s) | Open-loop run (s) | 64 cycles (s) | Total (min) |
|---|---|---|---|---|
| tt | 183 | 17 | 711 | 15.2 |
| ss | 185 | 14 | 599 | 13.3 |
| ff | 192 | 18 | 778 | 16.5 |

The 64-cycle bench itself ran once at tt (`signoff sim
bench/transistors.toml loop --corner tt`, with a load average of 14). It gave
the same figures as the first 64 cycles of the 128-cycle run, to the last
digit printed, and took 838 s of CPU time under GNU `time` (14.0 minutes),
of which 184 s were the preset and 634 s the 64 cycles (9.91 s a cycle). The
earlier preset of fifteen ring runs took 438 s of CPU time at tt under the
same load, with its open-loop run.

## 6. Step of the decks

Every run above used the earlier form of the bench, with a 20 ps maximum
step and a preset of whole codes. The bench now runs every deck, the
preset's ring runs included, at a 10 ps maximum step and starts the integral
path at the code of lock with its fraction (see "Loop equilibrium moved with
the time step"). Its 84-cycle figures at tt, ss and ff are given in
"Reference spur: convergence and floor", sections 2, 4 and 5. Section 7
repeats the 128-cycle runs with the new decks.

## 7. The present deck and the 12-unit pump

`make -j 3 loop-transistors` ran once at each corner on the present deck
(10 ps in every deck, the integral path started at the code of lock with
its fraction) and the charge pump of 12 units, with the extracted ring and
the other blocks on their schematics, on an otherwise idle machine. The
table gives each corner's run, over the last 32 of its 128 cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range and band | 2 and 12 | 3 and 4 | 1 and 10 |
| Code of lock estimate | 508.14 | 541.26 | 501.44 |
| Preset code and fraction | 508 + 36/256 | 541 + 65/256 | 501 + 112/256 |
| Final code | 509 | 542 | 501 |
| Locked | 1 | 1 | 1 |
| Mean phase error (ps) | 0.647 | 1.044 | 1.035 |
| Deviation (ps) | 0.212 | 1.952 | 1.834 |
| Code move (LSB) | 1 | 1 | 1 |
| Reversals of `early` | 31 | 27 | 11 |
| First cycle of the phase rule | 20 | 24 | 17 |
| Peak of `tail` in the first UP pulses (V) | 0.822 | 0.849 | 0.751 |
| Reference spur (dBc) | -59.08 | -56.13 | -51.00 |
| Tone at f_ref / 2 (dBc) | -52.34 | -65.19 | -61.24 |
| Delta-sigma fraction and its tone (dBc) | 0.50, -52.34 | 0.47, -59.90 | 0.81, -47.24 |
| Model against transistors (%) | 1.82 | 2.39 | 5.88 |
| Power (mW) | 4.565 | 3.861 | 4.770 |
| Preset CPU time (s) | 120 | 133 | 128 |
| Closed-loop CPU time a cycle (s) | 6.05 | 5.30 | 6.63 |
| Whole run, GNU `time` user and system (s) | 911 | 826 | 993 |

The loop locks at every corner and holds lock over cycles 97 to 128, with
its final code within 1 LSB of the preset. The spur over the last 32 of 128
cycles lies within 0.2 dB of the 84-cycle bench's at every corner (-58.89,
-56.32 and -50.83 dBc in the CI run). The delta-sigma's fraction tone lies
above the reference spur at tt and ff, and at tt, where the fraction is
0.50, it is the tone at f_ref / 2 (`dsm_fraction_tone` in the open list).

## 8. Lock held through the bias lines' settling

The `loop_hold` bench of `bench/transistors.toml` (`python3 bench/loop.py
--mode hold`) closes the loop at calibration's code with the gear schedule
free to gear 8, a pull-in of 32 edges and `div` leading the reference by
1 ns at the detector inputs. pbias and nbias start with `.ic` at the level
where neither drifts with the ring running open-loop, found from two free
300 ns runs 5 mV either side of the bias block's operating point, and the
run lasts 400 reference cycles. The table gives the figures of `make -j3
loop-hold` at commit ed22695, on the schematic with the extracted ring,
over the last 128 cycles where not stated.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range, band and calibration's code | 2, 9, 504 | 3, 1, 488 | 1, 14, 504 |
| First rise of `locked` after pump_enable (us) | 2.054 | 2.054 | 2.053 |
| `locked` at the end, and its drops | 1, 0 | 0, 1 | 1, 0 |
| Reversals of `early` | 119 | 0 | 43 |
| Mean phase error, last 64 cycles (ps) | -3.06 | +5.03 | -1.66 |
| Error drift (ps per 48 cycles) | -0.01 | +2.20 | +0.04 |
| Code span | 505 to 506 | 463 to 466 | 498 to 499 |
| pbias drift over the last 1 us (mV/us) | 0.0004 | 0.232 | 0.0012 |

At ss the start level lay 1.80 mV (pbias) and 2.20 mV (nbias) below the
operating point, where the open-loop lines drifted by 0.017 and 0.007
mV/us. Closed, pbias rose by 1.09 mV and nbias by 1.48 mV over the run and
were still rising, the code walked 22 to 25 LSB down from 488, and `early`
stopped reversing, so `locked` fell after its first rise and the rows
`lock_hold`, `lock_hold_drops` and `lock_hold_reversals` miss at ss. At tt
and ff the lines stayed within 0.002 mV/us and lock held for 2 us after it
first rose. An earlier run (commit e6dda26) that took the start level from
sources holding each line started ss about 3 mV off and is not counted.
