# ============================================================================
# logic_plant.toml    Settings of the logic bench's behavioural plant
# ============================================================================

# The ring's tuning tables (ring_tuning_CORNER.csv) come from ring_tune with
# an ideal tail current. The plant scales that current as the bias would: by
# the range step and by the corner's bias current, taken from the tail
# current at code 0 with the core's own bias (314, 396 and 551 uA at ss, tt
# and ff, design review finding 15). The DAC is the current_dac bench's at tt
# (396.5 uA base, LSB 0.124 uA), scaled by the same factor. Frequencies
# outside the 400 to 528 uA of the tables are extrapolated with each band's
# end exponent.
#
# The range steps are the bias block's unit currents at tt after its last
# change of the range legs (0.585, 0.896, 1.449 and 1.751 of the unit, bias
# bench). The tables are the schematic's, so the plant runs about one range
# faster than the extracted ring in the ring bench.

range_scale = [0.585, 0.896, 1.449, 1.751]

[bias_factor]
tt = 1.0
ss = 0.793
ff = 1.391

[dac]
base_ua = 396.5
lsb_ua  = 0.124
