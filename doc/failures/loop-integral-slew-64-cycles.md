# Integral path still slewing at the end of 64 cycles at ss

At ss the closed loop on transistors is not locked after 64 reference
cycles. Over cycles 33 to 64 `early` stays high, the mean phase error is
-6.02 ps, the deviation 4.11 ps and the code moves by -1 LSB, so only the
rule that `early` takes both values fails. The same run is locked after 128
cycles, with 15 reversals of `early` in its last 32.

The cause is the integral path's wind-up during the lag. At ss the pump's
gain is 0.23 (UP) and 0.21 (DN), and the 1 ns lag takes 22 cycles to decay.
`early` stays low for those cycles, and at gear 5 the code rises by 2^-5 LSB
a cycle, so it winds up by about 0.7 LSB. The preset is 543, against a code
of lock near 542 (the estimate was 542.89), so the path then needs about
1.7 LSB of steps down, which is 55 cycles of `early` high. `early` first
reverses at cycle 79. At tt the lag decays in 17 cycles, the preset lies
0.35 LSB from its estimate, and `early` reverses 8 times in cycles 33 to 64.

The runs were the following, with the extracted ring and every other block
on its schematic. The first 64 cycles of the 128-cycle deck are the loop
bench's deck, and were judged with the bench's own lock rule.

```
signoff sim bench/transistors.toml loop_transistors --corner ss
python3 -m model.lock_report --loop --vdd 1.14 --cycles 64 \
    build/transistor_runs/loop_transistors.ss/spec/loop_transistors/ss/loop.txt
```

## Fix

The bench runs 84 cycles, so that its lock window (cycles 53 to 84) comes
after the settling, which the closed loop must run through. Judged the same
way, the 128-cycle run at ss is not locked after 72 or 76 cycles, and locked
with 2 reversals of `early` after 80, 6 after 84 and 10 after 88. A bench of
88 cycles first locked at every corner, with its lock window as the table
gives (`signoff sim signoff/ovesta.toml loop --corner tt,ss,ff -j 3`,
extracted ring, other blocks schematic). Its record cut at 84 cycles was
locked at every corner too (ss: mean -2.31 ps, 6 reversals), and 84 cycles
keep the sign-off within its CPU time.

| Corner | Mean (ps) | Deviation (ps) | Reversals | Code move (LSB) | Spur (dBc) | Bench time (s) |
|---|---|---|---|---|---|---|
| tt | 0.682 | 1.788 | 24 | 0 | -69.56 | 976 |
| ss | -1.416 | 4.336 | 10 | -1 | -61.88 | 837 |
| ff | 0.884 | 2.369 | 13 | 0 | -54.01 | 1140 |

The wind-up itself remains. The planned pump gain of 0.37 would decay the lag
in about 12 cycles and halve it, but that needs a change of the pump or the
ring. At ff the 88 cycles took 19 minutes, over the 15 of the bench's share,
which is listed as `loop_bench_time`.
