# Ratio write during the bias wait skipped the rest of the wait

Design review finding 38 ran the RTL in Icarus with CONTROL written to
0x0005 and then to 0x0001 while the sequencer was still in WAIT. The first
count began 15 cycles after `enable`, against the 5008 cycles of a full bias
wait and guard, so calibration counted a ring whose bias had not settled.

A ratio write sends the sequencer through RESTART, and RESTART reloaded the
wait timer only when the start range differed from the range being driven.
After `enable` the search starts at range 2, which is also the reset value of
`range`, so a restart during the first wait took the branch meant for a
restart from tracking and loaded a wait of zero. Manual mode did the same
whenever the preset range was unchanged.

The sequencer now keeps a bias-settled flag. It is cleared by reset, by
clearing `enable` and by every change of range, and set when a wait runs to
its end. RESTART skips the wait only when the flag is set and the range
stays. Otherwise it loads the full SETTLE count.

The logic bench cases `ratio_write_in_wait_search` and
`ratio_write_in_wait_manual` write the ratio 12 cycles into the wait with the
plant's bias settling as at the worst corner (`python3 bench/logic.py`). On
the old RTL the first count started 12 cycles after the write, calibration
failed at range 2, band 31, and the manual loop closed 13 cycles after the
write and did not lock within 3000 cycles. With the flag the first count starts 5012 cycles
after the write, calibration picks the table's range and band, and a later
ratio write in manual mode, with the bias settled, still closes the loop
13 cycles after the write.
