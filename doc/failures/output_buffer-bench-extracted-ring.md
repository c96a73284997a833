# output_buffer: bench lost its ring on the extracted netlist

With the extracted ring in the `output_buffer` bench, the run at ss
(`signoff sim signoff/ovesta.toml output_buffer --corner ss`) found 759 MHz
for its 750 MHz case and then stopped with no measurement at 1000 MHz. The
first guess of the tail current left the extracted ring near 700 MHz in band
14, and 22 periods of the target held too few rising edges after the 10
periods of settling. The 1350 MHz case, which the wire-loaded schematic had
reached in band 6, lies above the extracted ring's reach at ss (1249 MHz on
the real bias and DAC).

Fix: the cases are now 750, 1000 and 1100 MHz in bands 20, 8 and 2, which the
extracted ring reaches at every corner with margin, the first guesses are 450,
560 and 600 uA, and each run lasts 32 periods of its target. At ss the bench
then found 756, 1003 and 1101 MHz with the buffer tail 59 mV inside
saturation, and at ff 753, 1001 and 1093 MHz with 271 mV (extracted ring).

In the CI run that followed, the third static operating point at ff (the
tail source read at the 1100 MHz case's common mode) failed gmin and source
stepping and sat in ngspice's transient fallback for over 20 minutes, with
the ring's tail current still applied. The static copy needs only the bias
block and its own input level, so the ring's tail source is now set to zero
for those operating points. At ff the bench then ran in 4.5 minutes and gave
the same margins as before, 284, 271 and 272 mV
(`signoff sim signoff/ovesta.toml output_buffer --corner ff`, extracted ring).
