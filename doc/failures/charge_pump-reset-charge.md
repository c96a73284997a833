# Charge pump net charge per reset pulse

The first pump steered the UP source with a PMOS pair and the DN sink with an NMOS pair, and the PFD then drove `upb` and `dnb` through pass gates. With the ring load on `tail`, every reset pulse left -3.6 fC, the charge of 26 ps of DN current. This was a tt transient of that netlist, not of the current schematic.

With `tail` held at 0.7 V, UP delivered the charge of 122 ps for a 138 ps pulse and DN that of 153 ps for a 139 ps pulse. A PMOS switch conducts only while its gate is below about 0.4 V and an NMOS switch only while its gate is above about 0.95 V, so the slow pass-gate edges of `upb` and `dnb` shortened the UP window and lengthened the DN window.

Both outputs of each PFD half now come from equal inverters, and every switch has a complementary device beside it (12u NMOS at the UP pair, 8u PMOS at the DN pair), so each pair also conducts near mid-swing. The NMOS width was set where the reset charge crosses zero. With the wider switches of the current schematic that width is 20u, and a reset leaves +0.48 fC at tt, +0.49 fC at ss and +0.26 fC at ff on the bias block's lines (`signoff sim signoff/ovesta.toml charge_pump`, schematic).

## Held dump

With `dump` held at `tail` by the dump holder, the charge left by each reset pulse at tt rose from -0.10 to +0.24 fC, and from -0.18 to +0.75 fC at -40 C and 1.14 V (`signoff sim signoff/ovesta.toml charge_pump --corner tt -j 1`, schematic, heads 9dad22f and e483f41). The detector bench then put the PFD's zero 4.3 to 4.5 ps from where it was, and its gap reached 4.01, 5.84 and 4.05 ps at tt, at -40 C and at 125 C (`signoff sim signoff/ovesta.toml detector --corner tt --samples 0 -j 1`, against -0.26, 1.39 and -0.45 ps at head 9dad22f).

The cause is the offset of `dump` from `tail`. Both source nodes of the pump, `ps` of UP and `nc` of DN, move by that offset at every switching, and `nc`, which carries the drains of the 12 cascode units, has the larger capacitance. The transient part of the pump bench, run as one ngspice process on the deck that `signoff sim` writes with its DC sweep removed, gives -2.97 fC with the holder set 17 mV below `tail` and +3.30 fC with it 17 mV above, about 0.19 fC, or 1.8 ps of the PFD's zero, per mV. The first release's follower held `dump` 11 to 22 mV from `tail`, and its switch widths had been set with that offset in place.

The UP side's NMOS switches M4 and M5 are now 26u in three fingers. The detector bench's gap is -0.66, 1.54 and -1.28 ps at tt, -40 C and 125 C with that width, from the same command on a copy of the cell (22u in two fingers gave 1.73, 3.81 and 1.48 ps, and 24u in three fingers 1.44, 3.41 and 1.08 ps).
