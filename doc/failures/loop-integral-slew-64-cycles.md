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
python3 bench/lock_report.py --loop --vdd 1.14 --cycles 64 \
    build/transistor_runs/loop_transistors.ss/spec/loop_transistors/ss/loop.txt
```

No fix is made in the bench. The preset meets its rule of 1 LSB, and a bench
that started nearer the lock code or ran more cycles would hide the slew
rather than remove it. The planned pump gain of 0.37 would decay the lag in
about 12 cycles and halve the wind-up, but it needs a change of the pump or
the ring, which the bench does not make. Until then `lock_transistors` at ss
is a listed miss.
