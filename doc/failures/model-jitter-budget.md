# Jitter estimate above its 5 ps design target

The architecture budgets 5 ps rms of integrated jitter (10 kHz to 62.5 MHz)
at tt, split as 2.5 ps for the ring's devices, 2.5 ps for the tail current,
2 ps for quantization and 1.5 ps for the pump, PFD, divider and buffers. The
`model` bench estimates 6.56 ps at tt on the extracted ring
(`signoff sim signoff/ovesta.toml model --corner tt`, every source of
`doc/jitter.md` included). The specification's 10 ps and its 8 ps stretch
are met.

## 1. Cause

Two terms exceed their share. The ring's devices give 2.43 ps white and
4.74 ps flicker, 5.33 ps together, against 2.5 ps. The bias block gives
3.25 ps through the tail, against 2.5 ps for every tail term. At 30 kHz the
beta multiplier's PMOS pair (`xm1`, `xm2`, 4 um by 1 um, m = 4)
gives 74% of the tail current noise and the thermal noise of the `pbias`
filter resistor (`xr2`, `rhigh`, 78 um) 13%. The filter's corner is 58 kHz,
but the loop suppresses tail noise strongly below about 100 kHz, so 63% of
the bias term collects between 100 kHz and 1 MHz, on the filter's skirt.

In that run the ring's own terms exceeded 5 ps, and with the bias term at
zero the ring and the DAC sources (1.80 ps) alone gave 5.63 ps. Later runs
put the ring's terms under 5 ps (section 3).

## 2. Attempts on the bias

The bias block is not changed here. Each attempt altered the bias netlist in
a copy of the project (`build/scratch`) and ran the whole `model` bench there
at tt, `signoff sim signoff/ovesta.toml model --corner tt`. The predicted bias
term comes from the tail noise of the run above, scaled by each change
(filter transfer, or flicker over the gate area), through the loop model's
tail transfer.

| Attempt | Change | Predicted bias term | Bias term | Total |
|---|---|---|---|---|
| 1 | `xr2` from 78 um to 312 um, filter corner from 58 kHz to about 15 kHz | 1.78 ps | 1.55 ps | 5.77 ps |
| 2 | `xm1`, `xm2` (and `xm6`, which mirrors them) from 4 um by 1 um to 8 um by 2 um, four times the gate area at the same W/L | 2.59 ps | 2.67 ps | 6.24 ps |
| 3 | Both | 1.64 ps | 1.43 ps | 5.70 ps |

Every model row stayed met in each attempt (phase margin 67.0, 66.0 and
67.6 deg, bandwidth 5.95, 6.15 and 5.96 MHz, lock time 2.06, 2.46 and
2.18 us). Attempt 2 kept the operating point of the unchanged run (range 2,
band 12). The slower filter of attempts 1 and 3 moved it to range 3,
band 20, because the bench's 30 ns ring runs then read about 2% low (921
against 943 MHz at range 2, band 16 and mid-code): the kick that the
starting `tail` gives `pbias` recovers four times more slowly. That moved
the ring's white term to 2.24 ps and the DAC's to 1.63 ps, so the totals of
attempts 1 and 3 are not a like-for-like comparison, while their bias terms
are.

## 3. Conclusion

Not met, and not shown out of reach. The best figure is 5.70 ps at tt
(attempt 3), against the 5 ps target. The ring's own terms were 5.19 ps in
that run and 5.33 ps in the first, but the model bench of the CI run of the
first release gave 4.23 ps of ring flicker and 2.24 ps of ring white noise,
4.79 ps together, and the model bench at tt after the reset mismatch was
counted once gave 4.25 and 2.24 ps, 4.81 ps together
(`signoff sim signoff/ovesta.toml model --corner tt`, extracted ring). The
ring's terms alone therefore stay under 5 ps, and the attempts aimed at the
bias only. The wider bandwidth and the matched edges of the ring, which act
on the ring's terms, are not built yet.

The change of attempt 3 is worth making in the bias block. It
costs a filter four times as slow, so the sequencer's wait for the bias lines
after `enable` and after a change of `range` grows about fourfold, and the
ring runs of the benches that start from an operating point need longer to
settle. The larger pair adds about 110 um² of gate area.
