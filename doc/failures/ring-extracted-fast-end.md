# Extracted ring calibrated next to the fast end at ss

With the drawn ring in the `ring` bench, the extracted ring ran at 0.84 of
the wire-loaded schematic in band 0, 0.88 in band 16 and 0.90 in band 31 at
ss (1.14 V, 125 C, worst passives), and 0.86 to 0.91 at ff. The ring still
reached 1194 MHz at ss, so `range_high` held with 19% to spare, but
calibration put 1000 MHz in band 1 of range 3, one band from the fast end of
the bank. That left no room for the band search to move up if the ring ran
slower than the runs of the bench, and missed the two bands that the
frequency plan keeps at every corner. N = 6 and 7 sat in bands 18 and 8 of
the same range, and tt and ff kept 7 bands or more.

The loss came mostly from capacitance inside the drawn transistors (source,
drain and gate strips) and from the TopMetal1 rows over the bank, about
29 fF on each stage node and 18 fF on each output against the 4 and 6 fF that
the schematic had carried. Band 0 gains the most, because its fixed
capacitance is the smallest.

A first fix widened both switched legs of the bias, from 1.39 and 3.15 um to
1.57 and 3.54 um, which moved the unit steps from 0.585, 0.896, 1.31 and 1.62
to 0.585, 0.937, 1.405 and 1.749 of the 10 uA unit (`bias` at tt). At ss the
ring then reached 1249 MHz and 1000 MHz calibrated in band 4 of range 3, with
the tail at 0.798 V against the 0.85 V headroom row
(`signoff sim signoff/ovesta.toml ring --corner ss`, extracted ring). The CI
run on that change found the other end open: at ff, -40 C, 1.14 V the
stronger range 1 put its middle band nearest 750 MHz, and 750 MHz then
calibrated in band 31 of range 1 (row `ring_calibration_margin_crossings`).
Ranges 0 and 1 then sat 1.60 apart in current while a range covers about
1.5 in frequency over its bank at mid-scale, so a target between their
middle bands lands near the end of either bank.

Fix: the `range0` leg went back to 1.39 um and the `range1` leg alone was
widened to 3.72 um, which keeps range 3 at 1.75 of the unit and moves range 2
to 1.45, with ranges 0 and 1 as before (0.585, 0.896, 1.449 and 1.751 at tt).

On the first fix the model's lock time at tt also rose to 2.98 us against
the 3 us row, because lock from the preset took 1.8 us at range 2, band 10
where it takes about 1.0 us elsewhere. With the second fix tt calibrates in
range 2, band 12 and the model locks in 2.07 us
(`signoff sim signoff/ovesta.toml model --corner tt`, extracted ring). The
cause of the slow preset lock at that one operating point was not isolated.
