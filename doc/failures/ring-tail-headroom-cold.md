# ring: tail above 0.85 V at 1000 MHz at ss, -40 C with best-case passives

## 1. Observation

At ss, -40 C, 1.14 V with best-case passives, calibration puts 1000 MHz in
band 15 of range 2, and the tail sits at 0.867 V with 747 uA at 1000 MHz
against the 0.85 V headroom target (`signoff sim bench/crossings.toml
ring_short --corner ss_cold_bcs`, extracted ring). The same run holds it at
0.837 V at 125 C, and every CI corner and the other crossings hold it.

## 2. Cause

The tail voltage follows the ring's current and hardly the band. In range 2
of the run above it is 0.824 V at 577 uA, 0.863 V at 727 uA and 0.897 V at
868 uA in bands 0 to 31 alike, and it reaches 0.85 V near 680 uA. Calibration
picks the band whose mid-scale frequency is nearest the target, so the current
at 1000 MHz is the mid-scale current of the chosen range within half a band
step (1.4% in range 2). Range 2's mid-scale current is 727 uA at this
crossing, so the tail is over the target whatever loads the ring. The bias
current that sets it is about 45% higher with best-case passives than with
worst-case ones, while the ring's threshold voltages are at their highest.

The two switched legs of the bias give range 2 the current of range 3 less
that of range 1 plus that of range 0. Range 3 must keep 1.75 of the unit so
that 1000 MHz stays off the fast end of the bank at ss, and range 1 must keep
0.896 so that 750 MHz stays off its slow end at ff, -40 C (note "Extracted
ring calibrated next to the fast end at ss"). With both held, range 2 can only
fall by as much current as range 0 loses.

## 3. Attempts

The attempts ran the `ring_short` bench at ss_cold_bcs and -40 C on scratch
copies of the netlist. The table gives the calibrated band for N = 8, the
tail current and voltage at 1000 MHz and the least distance to the ends of
the bank.

| Attempt | Change | Band (N = 8) | Tail at 1000 MHz | Least distance to the ends |
|---|---|---|---|---|
| before | none | 2/15 | 747 uA, 0.867 V | 6 |
| 1 | each output buffer's pair 8 um instead of 16 um and its tail 70 uA, so each ring output carries half the gate load | 2/20 | 744 uA, 0.866 V | 6 |
| 2 | bias base leg 2.05 um instead of 2.44 um and `range0` leg 1.81 um instead of 1.39 um, so range 2 falls by 6% with ranges 1 and 3 held | 2/11 | 701 uA, 0.855 V | 10 |

Attempt 1 made the ring about 9% faster (1769 against 1620 MHz at the top)
and calibration took a slower band, so the tail stayed where it was. Attempt
2 lowered range 0 by 17% (203 against 244 uA at code 0). Range 0 carries
750 MHz in band 7 at ff, 125 C with best-case passives. At an alpha near 0.8
a 17% loss there costs about 14% in frequency, which is more than the seven
faster bands can give back, so that target would leave range 0's bank. That
estimate was not run. Neither was taken. A third
attempt, calibration at DAC code 256 instead of 512, was prepared but not run
in the time available.

Attempt 3 set range 2 apart from the others with a third switched leg in
the bias: the `range1` leg falls from 0.86 to 0.69 of the base unit, and a
leg of 0.18 (M22) conducts only when `range0` and `range1` are both high,
through two series switches (M23, M24), so range 3 keeps 1.75 while range 2
falls from 1.45 to 1.27 (bias bench at tt: 5.85, 8.96, 12.68 and 17.40 uA a
unit, steps 1.53, 1.41 and 1.37). Range 0 and range 1 are untouched.

| Attempt | Change | Band (N = 8) | Tail at 1000 MHz | Least distance to the ends |
|---|---|---|---|---|
| 3a | range 2 at 1.29 | 2/9 | 671.9 uA, 0.8500 V | 9 |
| 3b | range 2 at 1.27 | 2/9 | 0.8499 V | 9 |

(`signoff sim bench/crossings.toml ring_short --corner ss_cold_bcs`,
extracted ring, schematic bias and DAC before the DAC's rebuild.) The tail
current at 1000 MHz is set by the band that calibration picks, because
calibration places the target near mid-scale in whichever band is nearest,
so lowering range 2 helps only as far as it moves that band: 3a and 3b both
chose band 9. Range 2 can't fall much further, because calibration would
then take range 3 at this crossing, whose mid-scale current (849 uA) puts
the tail well over 0.85 V. The ring bench at tt and ss kept its rows with
attempt 3b (calibration margin 8 and 4 bands, tail 0.807 and 0.802 V at
1000 MHz), and 3b is the design.

The rebuilt DAC (63 steered segments, its base in the DAC's own fingers)
gives about 7% less current at mid-scale than the first DAC. With range 2 at
1.27, calibration then took range 3 at this crossing, whose mid-scale current
put the tail at 0.884 V (`ring_short` at ss_cold_bcs, rebuilt DAC). At the
CI corner ss the same loss put 1000 MHz off the fast end of range 3's bank
(951 MHz at band 1 and mid-scale at 125 C), so the ring bench could not
finish there. Attempt 3 was therefore not kept. The bias now leaves range 2 at
1.45 and adds the third leg (M22, 0.17 of the unit, through M23 and M24) to
range 3 alone, which gives range 3 1.92 of the unit (bias bench at tt:
5.85, 8.97, 14.50 and 19.14 uA a unit). That leg serves the reach at ss, not
this target.

## 4. Conclusion

The target is not met with the rebuilt DAC. The best figure of the three
attempts is 0.8499 V (attempt 3b on the first DAC). The fix left is
calibration preferring the faster of two bands that both hold the target,
or a range choice that takes the lowest range able to reach the target two
bands inside the bank, either of which lowers the current at lock.
