# Charge pump net charge per reset pulse

The first pump steered the UP source with a PMOS pair and the DN sink with an NMOS pair, and the PFD then drove `upb` and `dnb` through pass gates. With the ring load on `tail`, every reset pulse left -3.6 fC, the charge of 26 ps of DN current. This was a tt transient of that netlist, not of the current schematic.

With `tail` held at 0.7 V, UP delivered the charge of 122 ps for a 138 ps pulse and DN that of 153 ps for a 139 ps pulse. A PMOS switch conducts only while its gate is below about 0.4 V and an NMOS switch only while its gate is above about 0.95 V, so the slow pass-gate edges of `upb` and `dnb` shortened the UP window and lengthened the DN window.

Both outputs of each PFD half now come from equal inverters, and every switch has a complementary device beside it (12u NMOS at the UP pair, 8u PMOS at the DN pair), so each pair also conducts near mid-swing. The NMOS width was set where the reset charge crosses zero. With the wider switches of the current schematic that width is 20u, and a reset leaves +0.48 fC at tt, +0.49 fC at ss and +0.26 fC at ff on the bias block's lines (`signoff sim signoff/ovesta.toml charge_pump`, schematic).
