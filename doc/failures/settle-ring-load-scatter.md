# Settling bench: the ring's load fitted through scattered tail levels

The first form of the `settle` bench fitted the ring's current against the
tail voltage as a quadratic through three extracted ring runs of 18 ns at
band 12 of range 2, codes 492, 506 and 512 (tt). Their mean tail voltages
were 0.7680, 0.7695 and 0.7689 V, so the fit fell over part of its span and
the bench stopped with "ring current: the fit does not rise over its span".

## 1. Cause

Six codes move `tail` by about 0.5 mV, while the mean tail voltage of a short
run scatters by about as much. A run that starts a fraction of a millivolt
away from its running level kicks the filtered `pbias` line, which recovers
over microseconds, and 12 ns of settling and 12 ring periods of averaging
do not remove it. The tail currents come from operating points of the bias,
DAC and pump with `tail` held by a source, so they carry no such scatter.

## 2. Fix

The runs about the lock code are placed 24 codes below and 16 above the
secant's code, about 3 mV apart in `tail`. The ring's load is a straight
line found by regressing the tail voltage on the current, and only the
frequency against the current is a quadratic. The same runs then gave a
load of 4.98 mS and a frequency gain of 1.19 MHz/uA at 0.7694 V, and the
bench went on to lock (`signoff sim signoff/ovesta.toml settle --corner tt`,
extracted ring).

With the pump idle and the code held, the behavioural ring runs 0.14 to
0.15 MHz (0.4 LSB) below the extracted ring's runs at codes 482, 506 and 522,
and `tail` sits 0.6 mV lower at code 506. These figures come from transient
starts of the settling deck at each code, read after 20 ps.
