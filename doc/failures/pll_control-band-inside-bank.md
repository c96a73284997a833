# Chosen band at the end of the bank in the logic plant

The rule that calibration's band lies at least two bands inside the bank was
only logged by the logic bench. Made a check, it failed in
`calibration_ff_n6`, where the plant's table put 750 MHz in band 31
(`python3 bench/logic.py`, before the change below).

The plant scales the schematic's tuning tables by the range steps, and those
steps were still the first plan's 0.7, 0.88, 1.1 and 1.4. The bias block has
since moved to 0.585, 0.896, 1.449 and 1.751 of its unit (bias bench at tt),
which lowers range 0 and spreads the upper ranges. The ring bench on the
extracted ring, which reads the real bias, keeps every chosen band three or
more bands inside the bank.

The plant now takes the measured steps. Its calibrations then lie in bands
7 to 26 over tt, ss and ff at N = 6, 7 and 8, and the check passes in every
case that calibrates. The tables remain the schematic's, so the plant runs
about one range faster than the extracted ring.
