# pump_enable: run too short for the extracted ring at ss

With the extracted ring, the `pump_enable` bench at ss
(`signoff sim signoff/ovesta.toml pump_enable --corner ss`) measured nothing.
Range 1, band 0 at mid-code now runs near 690 MHz at ss, against 959 MHz on
the wire-loaded schematic, so the 45th rising edge of `clk_out` fell after the
end of the 60 ns run.

Fix: each of the three runs lasts 90 ns, which holds 45 rising edges down to
520 MHz. At ss the ring then ran at 699 MHz open and with the pump disabled,
and at 787 MHz with it enabled (a pull of 0% and 12.5%, extracted ring).
