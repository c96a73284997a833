# Sampler took 3 ns to resolve at its threshold

At the lead where `early` flips, `early` changed 3.1 ns after the `ref` edge, most of the 4 ns high phase of `ref` (schematic, `signoff sim` of the sampler bench at tt).

Near the threshold the inputs are still moving while the latch evaluates. The side that led at first (`reset_n`) lost its input device when `div_bar` fell, so its drain floated at 0.48 V and `reset_n` stopped at 0.53 V. `set_n` was then held at about 0.87 V by the cross-coupled PMOS, and the latch left this state only slowly, through devices near threshold.

An always-on NMOS (W = 0.3 um) now links `set_drain` and `reset_drain`, as in the usual sense-amplifier flip-flop. The side that leads keeps a path to `tail` whatever the inputs do afterwards, and the delay at the flip fell to 0.56 ns (final schematic, same bench).
