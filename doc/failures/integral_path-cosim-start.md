# Integral path under d_cosim starts at code 0

The wrapper `integral_cosim` writes the preset into the core's registers at time 0, yet the DAC lines of a deck read code 0 at the operating point. With preset 950 and `delay=10p` the lines reached the preset at 10.8 ps and settled after the 50 ps bridge ramp, so the loop's operating point saw a DAC code of 0.

d_cosim sets every output to 0 when it is initialised and runs the Icarus simulation for the first time only after the first time step, so no Verilog value can reach the operating point.

The deck now passes each line through an XSPICE `d_dlatch` whose `ic` is that line's preset bit and whose enable rises at 50 ps, after d_cosim has reported the preset. `bench/cosim_check.spice` reads code 949 at t = 0 and at 3 ns with the latches, and code 0 at t = 0 without them.
