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

At ss, -40 C with best-case passives the shortened bench gave 5.5 mV in
52.0 s (`signoff sim bench/crossings.toml output_buffer --corner ss_cold_bcs`).
The duty and the buffer power, which no row reads, moved by less than 0.1%
and 0.003 mW at tt.

The pump enable bench is compared in the table below, from
`signoff sim signoff/ovesta.toml pump_enable --corner C -j 1`. The disabled
pull stays at 0% (open and held frequencies agree to ten digits). The enabled
pull is read over an earlier and shorter window, so it is smaller, most at ff.

| Corner | Enabled pull before (%) | CPU before (s) | Enabled pull after (%) | CPU after (s) |
|---|---|---|---|---|
| tt | 12.2 | 194.0 | 8.6 | 60.9 |
| ss | 13.9 | 172.6 | 13.6 | 58.3 |
| ff | 5.9 | 219.5 | 2.4 | 58.8 |
