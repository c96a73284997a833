# output_buffer: bench runs over its CPU share

The `output_buffer` bench took 214 s of CPU at tt, 251 s at ss and 319 s at ff,
and the `pump_enable` bench 194 s at tt, against 60 s a run. Each output
buffer case ran two transients of 32 periods at 200 steps a period, although
the row reads only the mean level of the ring outputs. Every transient and
operating point of both benches also fell back to gmin stepping. On the whole
core with `pump_enable` low both kinds of gmin stepping failed before source
stepping found the point, at a cost of about 20 s a run.

Fix: the output buffer bench now times three cycles in an 11-period first run
and averages four cycles after 10 periods of settling in a 16-period second
run, both at 50 steps a period. It starts from the tail currents of the tt
operating points, changes sources with `alter` instead of reloading the
netlist, and skips gmin stepping. The circuit, loads, bands and frequencies
are unchanged. The pump enable bench times rising edges 4 to 12 in 22 ns runs
instead of 15 to 45 in 90 ns runs, and also skips gmin stepping. With
`pump_enable` low the PFD is held in reset, so the shorter run leaves nothing
out.

The table gives the least tail margin before and after, from
`signoff sim signoff/ovesta.toml output_buffer --corner C -j 1` on the
extracted ring, with CPU time (user and system) on a machine with a load of
3 to 6.

| Corner | Margin before (mV) | CPU before (s) | Margin after (mV) | CPU after (s) |
|---|---|---|---|---|
| tt | 182.2 | 214.1 | 182.6 | 47.4 |
| ss | 73.8 | 251.2 | 74.0 | 48.0 |
| ff | 287.0 | 318.8 | 287.1 | 50.5 |

The pump enable bench kept a disabled pull of 0% at tt and ss. Its enabled
pull, read over the shorter and earlier window, fell from 12.2% to 8.6% at tt
and is 13.6% at ss, against at least 1%. It took 60.9 s at tt and 58.3 s at ss.
