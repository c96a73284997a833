# Reset test left an output port out

Design review finding 40 found that the logic bench's reset test read a
fixed list of outputs that missed `dac_msb`, so its fifteen bits could stay
unknown while `reset_unknown_bits` read 0.

The list is now read from the port list of `pll_control` in the RTL source
that the bench compiles. A declaration that the parser can't read stops the
test, which the bench counts as a failure, and each port's width is compared
with the simulator's handle. The reset test covered eleven output ports and
55 bits, `dac_msb` among them (`python3 bench/logic.py`).

The DAC's rebuild replaced `dac_msb` with the segment lines `therm[62:0]` and
the binary lines `bin[3:0]`. The reset test now also checks that `dac`,
`therm` and `bin` are in the list it reads, and it covers twelve output ports
and 107 bits with none unknown in or after reset (`signoff sim
signoff/ovesta.toml logic --samples 0 -j 1`, RTL in Icarus).
