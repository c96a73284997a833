# ring: outputs left open by the band bus pin

## 1. Observation

With `band` drawn as one bus pin (`lab=band[4:0]`), the netlist line read `.subckt ring vdd vss tail band[4],band[3],band[2],band[1],band[0] outp outn`. In `ring_tune` the ring oscillated inside the cell while `outp` sat still near 0.74 V, every frequency measure failed, and the expanded netlist showed `xring.band[0]` as a node of its own instead of the bench's `band0`.

## 2. Cause

ngspice does not map a comma list on a `.subckt` line port by port, and the ports after it are left unconnected without an error or a warning. In the ring, `band[0]`, `outp` and `outn` were lost. A small test deck with `.subckt foo a b[2],b[1],b[0] c` lost `c`, which became the internal node `x1.c`.

## 3. Fix

Each band bit has its own pin, in the order `band[4]` to `band[0]`, so the `.subckt` line lists the ports with spaces. The port order is unchanged. Any cell with a bus pin followed by further pins meets the same fault.
