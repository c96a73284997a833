# Reference spur at ff from the skew of the pump's halves

## 1. Observation

The `loop` bench reads a reference spur of -53.1 dBc at ff in CI, against
-71.9 dBc at tt and -64.5 dBc at ss. The sampler-to-PFD gap of +0.72 ps at
ff, times β, accounts for about -75 dBc. A spur of -53 dBc is 0.7 ps of
periodic deviation at f_ref, which a sawtooth gives when the output timing
steps by about 2 ps once in each reference cycle.

## 2. Runs

Every run below is at ff (-40 C, 1.26 V, best-case passives) with the
extracted ring and the schematics of the other blocks, at range 1, band 10
and code 502, which is where the CI run started at ff. The decks are copies
of the `loop` bench's own decks with more nodes saved, run with ngspice on
the corner header that `signoff sim signoff/ovesta.toml loop_floor --corner
ff` writes. They were not committed.

- The closed loop is the bench's closed-loop deck, started as the bench
  starts it, for 96 reference cycles.
- The ring runs are the bench's ring deck, free-running for 40 reference
  cycles with the DAC lines static. Either the pump is idle, or the PFD is
  fed `div` on both inputs, so that the pump sees the reset pulse of every
  cycle at zero lag and nothing else.

Each spur is read by `spur_levels` from the last 32 divided cycles. The step
is the lengthening of the output interval that holds the reset pulse, taken
from the mean deviation pattern within a divided cycle. A positive step
delays every later edge. The next table gives the runs.

| Run | Deck | Change | Step (ps) | Spur at f_ref, 2 f_ref, 3 f_ref (dBc) |
|---|---|---|---|---|
| 1 | closed loop | none | +1.57 | -53.24, -59.49, -63.28 |
| 2 | ring, pump idle | no reset pulse | none | -94.58, -85.17, -80.90 |
| 3 | ring, PFD on `div` | reset pulse every cycle | +1.07 | -56.07, -60.46, -65.05 |
| 4 | as 3 | 0 V source in series with the pump's `tail` pin | +1.12 | -56.09, -61.46, -66.16 |
| 5 | as 4 | PFD inputs through six kit buffers, so that the pulse comes 273 ps later in the ring's cycle | +0.93 | -62.22, -66.20, -67.07 |
| 6 | as 4 | 30 fF on `dn` and on `dnb` | -6.76 | -41.49, -47.07, -50.09 |
| 7 | as 6 | ideal sink of 64 uA from `tail` while `dn` is high | -1.03 | -57.14, -65.39, -67.05 |
| 8 | as 6 | ideal sink of 75.5 uA from `tail` while `dn` is high | none | -71.07, -77.35, -84.48 |
| 3h | as 3 | maximum step 10 ps, truncation tolerance 0.875 | +1.74 | -53.19, -58.87, -61.96 |
| 8h | as 8 | as 3h | +0.85 | -60.84, -64.15, -67.50 |
| 9 | closed loop | as 8 | +1.04 | -56.57, -62.23, -67.17 |
| 10 | closed loop | logic's outputs 2 ns later, so that the DAC's code changes come mid-cycle | +1.42 | -54.79, -60.98, -62.71 |

Run 1 reproduces the CI figure within 0.2 dB, and its lock window meets
the lock rule (mean phase error +0.93 ps, deviation 2.41 ps, no net code
move, 15 reversals of `early`). Runs 9 and 10 lock as well. In run 10 the
lines of `pll_control` are held at the preset until 2.07 ns, so that the
later outputs do not start the DAC from code 0.

The ring deck steps at its 20 ps maximum (19.3 ps on average over the
record), while the closed loop's steps are set by the truncation error and
average 12.3 ps. With the step at the edges halved (run 3h, 8.9 ps on
average) the ring deck reads 2.9 dB higher than run 3, within 0.1 dB of the
closed loop, and the deviation falls as an even ramp after the step where
run 3 alternated by ±0.3 ps from one interval to the next. The ring runs at
the bench's step therefore compare with one another, but read about 3 dB
low.

The switching of the pump's halves is read at half the supply on the lines
from the PFD, after the rising edge of `div`. The next table gives it with
the charge through the pump's `tail` pin, averaged over 32 cycles.

| Run | `dn` on, off (ps) | `up` on, off (ps) | Charge while only DN is on (fC) |
|---|---|---|---|
| 4 | 89.8, 194.2 | 104.1, 200.7 | -5.5 |
| 6 | 103.6, 198.9 | 104.8, 199.7 | -1.3 |
| 8 | 103.5, 199.0 | 104.8, 199.7 | -0.8 |

## 3. Cause

The divider's kickback and the DAC are not the source. With the pump idle
(run 2) the first harmonic reads -94.6 dBc, below the second and third,
which are the deck's own floor. The DAC lines are static in every ring run,
and the reset pulse alone (run 3h) gives the closed loop's spur. In the
closed loop, moving the DAC's code changes 2 ns away from the reset pulse
(run 10) leaves the step at the pulse (1.42 ps) and the spur within 1.6 dB.
The DAC's updates follow the delta-sigma's pattern, so they land at its
fraction of f_ref (section 5) and not at f_ref.

The reset pulse makes the step. The `dn` line switches on 14.3 ps before
`up` and off 6.5 ps before it, because `up` and `upb` each carry 52 um of
switch gate against 24 um on `dn` and `dnb`. The note "Sampler-to-PFD gap
moves with the pump's real bias" (section 2) found the same skew at tt. The
7.8 ps of extra DN width offsets the DN half's lower charge, so the net
charge of a pulse through the pump's pin is near zero at zero lag, and the
PFD's zero, which the detector bench takes at zero net charge, lies within
1 ps of zero lag at ff. The charge arrives as a doublet, though: about
-5.5 fC while DN is on alone, returned by the UP half over the next 100 ps.
The ring's sensitivity to charge on `tail` changes over its own cycle, so
the two halves of the doublet are not weighted alike, and a step is left in
every cycle. Run 5 shows the weighting: the same pulse placed 273 ps later
in the ring's cycle reads 6 dB lower.

Runs 6 to 8 show the mechanism. Loading `dn` and `dnb` with 30 fF aligns the
two halves to within 1.3 ps and removes the doublet, but then nothing
offsets the DN half's lower charge, and a net charge of about 6 fC a pulse
steps the output by -6.76 ps (-41.5 dBc). An ideal sink while `dn` is high
moves the step linearly, by about 0.94 ps per fC, and at 75.5 uA the step is
gone and the spur reads -71.1 dBc, 15 dB below run 4. Neither alignment nor
balance is enough alone: both halves must switch together and carry the
same charge.

The trim that nulls the step depends on the deck's step. At the halved step
(run 8h) the same 75.5 uA leaves a step of +0.85 ps and reads -60.8 dBc,
7.6 dB below run 3h. In the closed loop (run 9) the fix as trimmed on the
ring deck lowers the spur by 3.3 dB to -56.6 dBc and leaves a step of
1.04 ps, of the size that run 8h leaves. The closed loop with a trim set on
a converged deck was not run.

At tt the same pulse (run 4's deck at the bench's step on the tt header, at
range 2, band 12 and code 510) displaces only the first edge after it, by
0.63 ps, and the next edges return, so it leaves no step and reads -64 dBc
with three equal harmonics. Why ff leaves a step where tt does not was not isolated. The
pump's current is highest at ff (424 uA against 296 uA at tt), and the pulse
falls at a different place in the ring's cycle.

## 4. Fix

No cell was changed. The fix for the next stage of work is to make the two
halves switch together and carry the same charge:

1. Give `dn` and `dnb` the same gate load as `up` and `upb`, by sizing the
   DN switches to the UP switches or by dummy gates on the DN lines, and
   check at every corner that the halves switch within 2 ps of each other.
2. Trim the DN half's current to the UP half's with the edges aligned, on a
   deck whose step at the edges is converged. In run 8 an ideal 75.5 uA did
   this at ff, about 18% of the pump's current, so the mismatch of the
   halves with aligned switching must be measured on the pump bench before
   it is sized.
3. Take the detector's PFD zero again, because the net charge at zero lag
   moves by about 6 fC with the alignment alone (run 6), and run the `loop`
   bench at tt, ss and ff.

## 5. Tones below the reference

In run 1 the DAC code repeats 502, 502, 502, 501 through the lock window,
so `dsm_fraction` reads 0.75 and the delta-sigma's tone sits at a quarter of
f_ref (31.25 MHz). The phase error carries the same pattern, about 2.7 ps
from peak to peak. The fraction is wherever the accumulator comes to rest,
so it differs from run to run. The next table gives the tones of the three
closed loops, read as the bench now prints them.

| Run | `spur_dbc` (dBc) | `tone_half_ref_dbc` (dBc) | `dsm_fraction` | `tone_fraction_dbc` (dBc) |
|---|---|---|---|---|
| 1 | -53.24 | -61.99 | 0.7500 | -47.56 |
| 9 | -56.57 | -58.66 | 0.5313 | -56.71 |
| 10 | -54.79 | -68.77 | 0.7813 | -50.22 |

In run 1 the delta-sigma's tone is 5.7 dB above the reference spur. No row
reads it, and the plan's spur budget does not count it.

## 6. Not run

- The closed loop with the DAC frozen. A frozen integer code leaves a
  fraction of an LSB for the pump to hold as a standing pulse, which would
  set the spur by itself, so the ring runs hold the DAC static instead.
- The fix of section 4 in the closed loop at tt and ss, or with a trim set
  at the halved step, and the ring runs at ss.
- The closed loop with the step at the edges halved. The spur's convergence
  is shown by its own make target.
