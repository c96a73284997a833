# Sampler hysteresis of 3.5 ps from the SR latch load

With the drain link in place, the sweep upward flipped at +9.75 ps and the sweep downward at +6.25 ps, so the sampler kept 3.5 ps of hysteresis towards its last decision (schematic, `signoff sim` of the sampler bench at tt).

In each NAND of the SR latch, the device gated by `set_n` (or `reset_n`) sat at the output, above the device gated by the other latch output. Its source then floated or was grounded depending on the stored state, so its gate capacitance, and the load on that latch output, changed with the previous decision.

The two NMOS devices of each NAND were swapped so that the device gated by `set_n` or `reset_n` sits at `vss`. Its channel is then on in both stored states, the loads on `set_n` and `reset_n` no longer depend on the last decision, and the hysteresis fell to zero at the 0.5 ps step of the sweep.
