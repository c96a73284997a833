Divider ratio, duty and start-up testbench
* ============================================================================
* divider.spice    Ratios, duty, current and start states of the divider
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param mhz  = 1000
.param edge = 40p

* ----------------------------------------------------------------------------
* Supplies and ratio levels
* ----------------------------------------------------------------------------

vbuf   vbuf      0  {vdd}
vr0    vdd_r0    0  {vdd}
vr1    vdd_r1    0  {vdd}
vr2    vdd_r2    0  {vdd}
vr3    vdd_r3    0  {vdd}
vrest  vdd_rest  0  {vdd}

vhigh  high  0  {vdd}
vlow   low   0  0

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* clk_late starts high and falls at a quarter period, so xkh starts with clk
* high.
vclk       clk_src       0  pulse(0 {vdd} {0.5u/mhz}  {edge} {edge} {0.5u/mhz-edge} {1u/mhz})
vclk_late  clk_late_src  0  pulse({vdd} 0 {0.25u/mhz} {edge} {edge} {0.5u/mhz-edge} {1u/mhz})

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

* one per ratio, started from the DC operating point
rclk_r0  clk_src  clk_r0  1k
rclk_r1  clk_src  clk_r1  1k
rclk_r2  clk_src  clk_r2  1k
rclk_r3  clk_src  clk_r3  1k
xr0  vdd_r0  0 clk_r0  low  low  div_r0  divider
xr1  vdd_r1  0 clk_r1  low  high div_r1  divider
xr2  vdd_r2  0 clk_r2  high low  div_r2  divider
xr3  vdd_r3  0 clk_r3  high high div_r3  divider

* started just after div rises (known start), clk low first, and clk high first
rclk_k0  clk_src       clk_k0  1k
rclk_k1  clk_src       clk_k1  1k
rclk_k2  clk_src       clk_k2  1k
rclk_kh  clk_late_src  clk_kh  1k
xk0  vdd_rest  0 clk_k0  low  low  div_k0  divider
xk1  vdd_rest  0 clk_k1  low  high div_k1  divider
xk2  vdd_rest  0 clk_k2  high low  div_k2  divider
xkh  vdd_rest  0 clk_kh  high low  div_kh  divider

* started from unreachable or arbitrary states
rclk_zero    clk_src  clk_zero    1k
rclk_one     clk_src  clk_one     1k
rclk_middle  clk_src  clk_middle  1k
rclk_unused  clk_src  clk_unused  1k
rclk_mixed   clk_src  clk_mixed   1k
xzero    vdd_rest  0 clk_zero    low  high div_zero    divider
xone     vdd_rest  0 clk_one     low  high div_one     divider
xmiddle  vdd_rest  0 clk_middle  low  high div_middle  divider
xunused  vdd_rest  0 clk_unused  low  high div_unused  divider
xmixed   vdd_rest  0 clk_mixed   high low  div_mixed   divider

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* clk: 30 um from the output buffer. div: 15 um to one sg13g2_buf_8, whose
* output carries the ref-side wire, PFD and sampler (10 fF, estimate).
.subckt divider_load clk div vbuf
xw_clk  clk  0 cparasitic c=3f
xw_div  div  0 cparasitic c=1.5f
xbuf    out  div vbuf 0 sg13g2_buf_8
cout    out  0 10f
.ends

xl_r0      clk_r0      div_r0      vbuf divider_load
xl_r1      clk_r1      div_r1      vbuf divider_load
xl_r2      clk_r2      div_r2      vbuf divider_load
xl_r3      clk_r3      div_r3      vbuf divider_load
xl_k0      clk_k0      div_k0      vbuf divider_load
xl_k1      clk_k1      div_k1      vbuf divider_load
xl_k2      clk_k2      div_k2      vbuf divider_load
xl_kh      clk_kh      div_kh      vbuf divider_load
xl_zero    clk_zero    div_zero    vbuf divider_load
xl_one     clk_one     div_one     vbuf divider_load
xl_middle  clk_middle  div_middle  vbuf divider_load
xl_unused  clk_unused  div_unused  vbuf divider_load
xl_mixed   clk_mixed   div_mixed   vbuf divider_load

* ----------------------------------------------------------------------------
* Start states
* ----------------------------------------------------------------------------

* known start: count_a=1 count_b=0 toggle=0, just after div rises
.ic v(xk0.count_a)={vdd} v(xk0.count_b)=0 v(xk0.count_a_n)=0 v(xk0.toggle)=0 v(div_k0)={vdd}
+   v(xk0.a_stage1)={vdd} v(xk0.a_stage2)=0 v(xk0.b_stage1)=0 v(xk0.b_stage2)={vdd}
+   v(xk0.toggle_stage1)=0 v(xk0.toggle_stage2)={vdd}
.ic v(xk1.count_a)={vdd} v(xk1.count_b)=0 v(xk1.count_a_n)=0 v(xk1.toggle)=0 v(div_k1)={vdd}
+   v(xk1.a_stage1)={vdd} v(xk1.a_stage2)=0 v(xk1.b_stage1)=0 v(xk1.b_stage2)={vdd}
+   v(xk1.toggle_stage1)=0 v(xk1.toggle_stage2)={vdd}
.ic v(xk2.count_a)={vdd} v(xk2.count_b)=0 v(xk2.count_a_n)=0 v(xk2.toggle)=0 v(div_k2)={vdd}
+   v(xk2.a_stage1)={vdd} v(xk2.a_stage2)=0 v(xk2.b_stage1)=0 v(xk2.b_stage2)={vdd}
+   v(xk2.toggle_stage1)=0 v(xk2.toggle_stage2)={vdd}
.ic v(xkh.count_a)={vdd} v(xkh.count_b)=0 v(xkh.count_a_n)=0 v(xkh.toggle)=0 v(div_kh)={vdd}
+   v(xkh.a_stage1)={vdd} v(xkh.a_stage2)=0 v(xkh.b_stage1)=0 v(xkh.b_stage2)={vdd}
+   v(xkh.toggle_stage1)=0 v(xkh.toggle_stage2)={vdd}

* every state net low, then every one high
.ic v(xzero.count_a)=0 v(xzero.count_b)=0 v(xzero.count_a_n)=0 v(xzero.toggle)=0
+   v(xzero.a_stage1)=0 v(xzero.a_stage2)=0 v(xzero.b_stage1)=0 v(xzero.b_stage2)=0
+   v(xzero.toggle_stage1)=0 v(xzero.toggle_stage2)=0
.ic v(xone.count_a)={vdd} v(xone.count_b)={vdd} v(xone.count_a_n)={vdd} v(xone.toggle)={vdd}
+   v(xone.a_stage1)={vdd} v(xone.a_stage2)={vdd} v(xone.b_stage1)={vdd} v(xone.b_stage2)={vdd}
+   v(xone.toggle_stage1)={vdd} v(xone.toggle_stage2)={vdd}

* every state net at mid-supply
.ic v(xmiddle.count_a)=0.6 v(xmiddle.count_b)=0.6 v(xmiddle.count_a_n)=0.6 v(xmiddle.toggle)=0.6
+   v(xmiddle.a_stage1)=0.6 v(xmiddle.a_stage2)=0.6 v(xmiddle.b_stage1)=0.6 v(xmiddle.b_stage2)=0.6
+   v(xmiddle.toggle_stage1)=0.6 v(xmiddle.toggle_stage2)=0.6

* count_a=0 count_b=0 toggle=0 never occurs when dividing by 7
.ic v(xunused.count_a)=0 v(xunused.count_b)=0 v(xunused.count_a_n)={vdd} v(xunused.toggle)=0
+   v(xunused.a_stage1)={vdd} v(xunused.a_stage2)=0 v(xunused.b_stage1)=0 v(xunused.b_stage2)={vdd}
+   v(xunused.toggle_stage1)={vdd} v(xunused.toggle_stage2)={vdd}

* inner nodes disagreeing with the flop outputs
.ic v(xmixed.count_a)=0 v(xmixed.count_b)={vdd} v(xmixed.count_a_n)=0 v(xmixed.toggle)={vdd}
+   v(xmixed.a_stage1)=0 v(xmixed.a_stage2)={vdd} v(xmixed.b_stage1)={vdd} v(xmixed.b_stage2)=0
+   v(xmixed.toggle_stage1)={vdd} v(xmixed.toggle_stage2)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* A shunt of 1 Tohm on every node lets the operating point converge at ss,
* -40 C with ratio1 high, where it otherwise goes to NaN.
.option method=trap rshunt=1e12

.control
foreach mhz 400 1000 2500
  alterparam mhz = $mhz
  reset
  let fclk  = $mhz * 1e6
  let tstop = 60.5 / fclk
  let tmax  = 1 / (50 * fclk)
  tran $&tmax $&tstop 0 $&tmax

  * period over edges 3 to 5, duty of the third cycle
  foreach dut r0 r1 r2 r3
    meas tran t3 when v(div_{$dut})=0.6 rise=3
    meas tran t4 when v(div_{$dut})=0.6 rise=4
    meas tran t5 when v(div_{$dut})=0.6 rise=5
    meas tran tf when v(div_{$dut})=0.6 fall=1 from=$&t3
    let period = (t5 - t3) * fclk / 2
    let spread = abs((t5 - t4) - (t4 - t3)) * fclk
    let duty   = 100 * (tf - t3) / (t4 - t3)
    echo "f{$mhz}_{$dut}_period_cycles = $&period"
    echo "f{$mhz}_{$dut}_spread_cycles = $&spread"
    echo "f{$mhz}_{$dut}_duty_pct = $&duty"
    if $mhz = 1000
      meas tran i_avg avg i(v{$dut}) from=$&t3 to=$&t5
      let current = -1e6 * i_avg
      echo "f{$mhz}_{$dut}_current_ua = $&current"
    end
  end

  * known start: clk edges up to the count_a edge that raises div, which must
  * equal N. count_a is used because clk to div can exceed a clk period.
  meas tran t_clk1 when v(clk_k2)=0.6 rise=1
  foreach dut k0 k1 k2 kh
    meas tran t_div when v(div_{$dut})=0.6 rise=1
    meas tran t_count when v(x{$dut}.count_a)=0.6 rise=last from=0 to=$&t_div
    meas tran t_first when v(clk_{$dut})=0.6 rise=1
    let edges   = floor((t_count - t_first) * fclk) + 1
    let latency = 1e12 * (t_div - t_first - (edges - 1) / fclk)
    echo "f{$mhz}_{$dut}_first_edge_cycles = $&edges"
    echo "f{$mhz}_{$dut}_clk_to_div_ps = $&latency"
  end

  * arbitrary starts: clk cycles until the periods stay right
  foreach dut zero one middle unused mixed
    meas tran t1 when v(div_{$dut})=0.6 rise=1
    meas tran t2 when v(div_{$dut})=0.6 rise=2
    meas tran t3 when v(div_{$dut})=0.6 rise=3
    meas tran t4 when v(div_{$dut})=0.6 rise=4
    meas tran t5 when v(div_{$dut})=0.6 rise=5
    let steady = floor((t5 - t4) * fclk + 0.5)
    let settle = t4
    if abs((t4 - t3) * fclk - steady) < 0.2
      let settle = t3
    end
    if abs((t3 - t2) * fclk - steady) < 0.2 & abs((t4 - t3) * fclk - steady) < 0.2
      let settle = t2
    end
    if abs((t2 - t1) * fclk - steady) < 0.2 & abs((t3 - t2) * fclk - steady) < 0.2 & abs((t4 - t3) * fclk - steady) < 0.2
      let settle = t1
    end
    let settle_cycles = floor((settle - t_clk1) * fclk + 0.5) + 1
    echo "f{$mhz}_{$dut}_steady_period_cycles = $&steady"
    echo "f{$mhz}_{$dut}_settle_cycles = $&settle_cycles"
  end
end
.endc

.end
