# Control logic under d_cosim hangs with a port wider than 32 bits

With the DAC's 63 segment and 4 binary lines, the wrapper `pll_control_cosim`
first passed its 76 lines in one output port. `bench/cosim/pll_control_check.spice`
then printed its operating point and never finished: a run cut to 40 ns of
transient was stopped after 300 s, where the 30-line wrapper had taken about
a second. The RTL alone ran the same 1610 ns in Icarus in well under a second
and reached the expected codes, so the fault lay in the coupling.

ngspice's Icarus shim keeps one 32-bit value pair for each port and walks an
output port's bits with a 32-bit mask, so a port wider than 32 bits is not
carried. A counter module with one output port hung the same way at 65 and 66
bits and finished at 64, 70, 74, 76 and 96 bits, so a wide port can also run
and deliver wrong upper bits without any message.

Every d_cosim wrapper now keeps each port at 32 bits or fewer, and d_cosim
joins the ports in the order they are declared:

| Wrapper | Output ports |
|---|---|
| `pll_control_cosim` | `outputs_high[31:0]`, `outputs_middle[31:0]`, `outputs_low[11:0]` |
| `settle_cosim` | `outputs_high[31:0]`, `outputs_middle[31:0]`, `outputs_low[9:0]` |
| `integral_cosim` | `therm_high[62:31]`, `therm_low[30:0]`, `bin[3:0]` |

The deck's line order is unchanged. `make rtl-cosim-check` now passes both
check decks (codes 949 and 700 before the first edge, the decision-to-code
latency of 2 edges, code 706 after 200 lagging edges in gear 5).
