# Sampler-to-PFD gap moves with the pump's real bias

The detector bench first biased the charge pump that loads the PFD from one
unit device of each kind on an `rhigh` resistor, and the PFD's zero sat at
+0.9 to +1.7 ps at every corner and crossing, within 2 ps of the sampler.
With the pump biased from the `bias` block, as the core biases it, the zero
moves to +6.2 to +9.3 ps while the sampler's offset stays at -0.1 to +2.8 ps,
so the gap is -6.2 to -8.0 ps against its 5 ps budget (`signoff run
signoff/ovesta.toml`, the `detector` bench at tt, ss, ff and the temperature
ends, schematic).

A likely cause is that the pump's real currents change the load that its
switches put on the PFD's UP and DN outputs, which drive opposite device
types, but the cause was not isolated by a run.

Not fixed, and the rows `detector_gap` and `detector_gap_temperature_ends`
are listed. The closed loop holds its spur at -69.6, -59.3 and -45.8 dBc at
tt, ss and ff in the same run, inside the -35 dBc row.
