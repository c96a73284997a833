# Logic power far over its budget

The first clean run of the flow bench (`make flow`, routed `pll_control`,
power report of the stock flow at the typical corner) gave 7.33 mW for the
control logic, against the 0.5 mW that the plan's power budget allows it.
The clock trees alone drew 3.00 mW.

The tree builder had chosen `sg13g2_buf_16` for every one of its buffers,
because nothing limited its list. The trees are now built from
`sg13g2_buf_4` and `sg13g2_buf_8` (`CTS_BUF_LIST`), and in the next run
(`signoff sim signoff/ovesta.toml flow --corner tt`) they drew 1.78 mW and
the block 6.11 mW, with every slack still positive.

The rest is not fixed. The flip-flops draw 3.21 mW, because all 361 of them
are clocked on every reference cycle and the clock pin of `sg13g2_dfrbpq_1`
alone takes 21 to 32 fJ a cycle. Coming near 0.5 mW would need clock gating
of the registers that hold still during tracking, which is a change to the
RTL and has not been tried.
