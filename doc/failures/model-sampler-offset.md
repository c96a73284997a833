# Model: sampler threshold taken at the PFD's zero

The loop model placed the sampler's threshold exactly at the PFD's zero, so
in the model the proportional and integral paths settled on the same phase.
The detector bench measures the two apart: with the pump on the bias block's
lines the PFD's zero lies 7.58 ps late and the sampler flips 1.37 ps late at
tt, a gap of -6.21 ps (`detector` deck, schematic).

## 1. Cause

The model's phase error is zero where the UP and DN pulses are equally wide,
and its sampler offset was a constant zero until the detector bench could
measure it. The loop then settles where the integral path holds the pump
against the gap, which the model did not see.

## 2. Fix

The model bench runs the detector bench's own deck at its corner and takes
the gap (the sampler's offset less the PFD's zero) as the model's sampler
offset. The table gives the model rows at tt with the offset taken as zero and with
the measured gap. Both columns were computed outside the bench with the
model's own functions on the parameters that
`signoff sim signoff/ovesta.toml model --corner tt` printed (extracted ring),
rounded as printed. The bench itself gave 65.4 deg, 6.14 MHz and 2.38 us.

| Row | Offset zero | Offset -6.21 ps |
|---|---|---|
| Phase margin | 64.8 deg | 66.9 deg |
| Bandwidth | 6.16 MHz | 6.09 MHz |
| Lock time | 2.07 us | 2.38 us |

The lock time grows because the starts with `div` leading, and the
calibration starts, now end with the integral path pulling the DAC code
against the pump's hold of the gap before `early` reverses often enough for
the lock detector. Every row stays within its limit. The loop bench still
compares the transistor loop with the model at a zero offset, because its
comparison was not changed here.
