bias testbench
* ============================================================================
* bias.spice    Unit currents, range, start-up, settling and filters
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Block under enable and range control
* ----------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vload  vload  0  {vdd}
Ven    en_src 0  dc {vdd} pwl(0 0 5u 0 5.05u {vdd} 255u {vdd} 255.05u 0)
Ren    en_src enable 1k

* range 0 at enable, then 3, 0, 1 and 2, one step every 50 us
Vr1    r1_src 0  dc 0 pwl(0 0 55u 0 55.1u {vdd} 105u {vdd} 105.1u 0
+                         205u 0 205.1u {vdd})
Vr0    r0_src 0  dc 0 pwl(0 0 55u 0 55.1u {vdd} 105u {vdd} 105.1u 0 155u 0
+                         155.1u {vdd} 205u {vdd} 205.1u 0)
Rr1    r1_src range1 1k
Rr0    r0_src range0 1k

Xbias  vdd 0 enable range1 range0 pbias nbias nbuffer bias

* loads: the pump's 12 units and its replica's 4 on pbias, and the gates of
* the DAC in its own fingers (654 of the base, 1023 of the segments and bits),
* pump sinks on nbias, the two buffers' local mirrors (2 units each) on nbuffer
Vdp    drain_p 0 {vdd-0.6}
Vdn    drain_n 0 0.6
XLP    drain_p pbias vload vload sg13_lv_pmos w=4u l=1u ng=1 m=16
XLDB   drain_p pbias vload vload sg13_lv_pmos w=0.3u l=2u ng=1 m=654
XLDS   drain_p pbias vload vload sg13_lv_pmos w=0.3u l=5.2u ng=1 m=1023
XLB    drain_b nbuffer 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=4
Vdb    drain_b 0 0.6
XLN    drain_n nbias 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=12

* unit probes at |Vds| 0.6 V
Vup    unit_p 0 {vdd-0.6}
Vun    unit_n 0 0.6
Vub    unit_b 0 0.6
XUP    unit_p pbias   vload vload sg13_lv_pmos w=4u l=1u ng=1 m=1
XUN    unit_n nbias   0     0     sg13_lv_nmos w=2u l=1u ng=1 m=1
XUB    unit_b nbuffer 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=1

* AC probes into the unfiltered gate lines, for the filter corners
Iacp   0 xbias.pranged dc 0 ac 1
Iacn   0 xbias.nranged dc 0 ac 1

* ----------------------------------------------------------------------------
* Copy started by its own supply ramp, enable tied high, lowest range
* ----------------------------------------------------------------------------

Vramp  vramp 0 dc 0 pwl(0 0 10u {vdd})
Xramp  vramp 0 vramp 0 0 pbias_ramp nbias_ramp nbuffer_ramp bias
XLPR   drain_pr pbias_ramp vramp vramp sg13_lv_pmos w=4u l=1u ng=1 m=18
XLDBR  drain_pr pbias_ramp vramp vramp sg13_lv_pmos w=0.3u l=2u ng=1 m=654
XLDSR  drain_pr pbias_ramp vramp vramp sg13_lv_pmos w=0.3u l=5.2u ng=1 m=1023
XLNR   drain_n  nbias_ramp 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=12
Vdpr   drain_pr 0 {vdd-0.6}
Vupr   unit_pr 0 {vdd-0.6}
XUPR   unit_pr pbias_ramp vramp vramp sg13_lv_pmos w=4u l=1u ng=1 m=1

.control

* ----------------------------------------------------------------------------
* Operating point at each range
* ----------------------------------------------------------------------------

* Results live in the const plot, because every run's own plot is destroyed.
let level = vector(2)
let unit_p_range = vector(4)
let unit_n_range = vector(4)
let idd_ua = 0
let unit_b_ua = 0
op
let const.level[1] = v(vdd)
let const.idd_ua    = -i(vdd)*1e6
let const.unit_b_ua = -i(vub)*1e6
destroy all
setplot const
let power_uw = idd_ua*level[1]

let code = 0
while code < 4
  let bit1 = level[floor(code/2)]
  let bit0 = level[code - 2*floor(code/2)]
  alter vr1 dc=$&bit1
  alter vr0 dc=$&bit0
  op
  let const.unit_p_range[code] = i(vup)*1e6
  let const.unit_n_range[code] = -i(vun)*1e6
  destroy all
  setplot const
  let code = code + 1
end
alter vr1 dc=0
alter vr0 dc=0

let unit_p_ua_r0 = unit_p_range[0]
let unit_p_ua_r1 = unit_p_range[1]
let unit_p_ua_r2 = unit_p_range[2]
let unit_p_ua_r3 = unit_p_range[3]
let unit_n_ua_r0 = unit_n_range[0]
let unit_n_ua_r3 = unit_n_range[3]
let step_01 = unit_p_range[1]/unit_p_range[0]
let step_12 = unit_p_range[2]/unit_p_range[1]
let step_23 = unit_p_range[3]/unit_p_range[2]
let ratio = unit_n_range/unit_p_range
let pn_ratio_spread_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
print unit_p_ua_r0 unit_p_ua_r1 unit_p_ua_r2 unit_p_ua_r3 unit_n_ua_r0 unit_n_ua_r3
print step_01 step_12 step_23 pn_ratio_spread_pct
print idd_ua power_uw unit_b_ua

* ----------------------------------------------------------------------------
* Filter corners, load gates included
* ----------------------------------------------------------------------------

ac dec 50 100 10meg
let hp = abs(v(pbias)/v(xbias.pranged))
let hn = abs(v(nbias)/v(xbias.nranged))
meas ac pbias_corner_hz when hp=0.7071 fall=1
meas ac nbias_corner_hz when hn=0.7071 fall=1
let pbias_corner_khz = pbias_corner_hz/1000
let nbias_corner_khz = nbias_corner_hz/1000
print pbias_corner_khz nbias_corner_khz
destroy all

* ----------------------------------------------------------------------------
* Temperature sweep at the corner supply, range 0
* ----------------------------------------------------------------------------

dc temp -40 125 5
let up = i(vup)*1e6
let un = -i(vun)*1e6
meas dc p_min min up
meas dc p_max max up
meas dc n_min min un
meas dc n_max max un
let unit_p_spread_pct = 200*(p_max-p_min)/(p_max+p_min)
let unit_n_spread_pct = 200*(n_max-n_min)/(n_max+n_min)
print unit_p_spread_pct unit_n_spread_pct
destroy all

* ----------------------------------------------------------------------------
* Start-up and range steps
* ----------------------------------------------------------------------------

* Enable at 5 us in range 0, range steps at 55, 105, 155 and 205 us, enable
* low at 255 us. The supply-ramp copy starts from 0 to 10 us.
tran 10n 270u 0 20n
let ip  = i(vup)
let in  = -i(vun)
let ipr = i(vupr)
meas tran idd_off find i(vdd) at=4u
let idd_off_na = -idd_off*1e9
meas tran ipr_end find ipr at=269.9u

* Settling is the last sample outside a band around the value at the end of
* its window. The 5e-4 band of current bounds the ring's frequency to one
* DAC LSB, because the frequency moves by less than the current (alpha < 1).
let starts = vector(5)
let starts[0] = 5.025u
let starts[1] = 55.05u
let starts[2] = 105.05u
let starts[3] = 155.05u
let starts[4] = 205.05u
let settle_p = vector(5)
let settle_n = vector(5)
let settle_p_fine = vector(5)
let settle_n_fine = vector(5)
let window = 0
while window < 5
  let t0 = starts[window]
  let t1 = t0 + 49.9u
  meas tran p_end find ip at=$&t1
  meas tran n_end find in at=$&t1
  let inside = (time gt t0)*(time lt t1)
  let settle_p[window] = vecmax(time*inside*(abs(ip/p_end-1) gt 0.002)) - t0
  let settle_n[window] = vecmax(time*inside*(abs(in/n_end-1) gt 0.002)) - t0
  let settle_p_fine[window] = vecmax(time*inside*(abs(ip/p_end-1) gt 5e-4)) - t0
  let settle_n_fine[window] = vecmax(time*inside*(abs(in/n_end-1) gt 5e-4)) - t0
  let window = window + 1
end

let enable_settle_us      = settle_p[0]*1e6
let enable_settle_n_us    = settle_n[0]*1e6
let settle_both = settle_p*(settle_p ge settle_n) + settle_n*(settle_n gt settle_p)
let settle_fine = settle_p_fine*(settle_p_fine ge settle_n_fine)
let settle_fine = settle_fine + settle_n_fine*(settle_n_fine gt settle_p_fine)
let enable_settle_fine_us = settle_fine[0]*1e6
let range_settle_us       = vecmax(settle_p[1,4])*1e6
let range_settle_n_us     = vecmax(settle_n[1,4])*1e6
let range_settle_fine_us  = vecmax(settle_fine[1,4])*1e6
let settle_worst_us       = vecmax(settle_both)*1e6
let settle_fine_worst_us  = vecmax(settle_fine)*1e6
let ramp_settle_us = (vecmax(time*(abs(ipr/ipr_end-1) gt 0.002)) - 10u)*1e6
print idd_off_na enable_settle_us enable_settle_n_us enable_settle_fine_us
print range_settle_us range_settle_n_us range_settle_fine_us
print settle_worst_us settle_fine_worst_us ramp_settle_us

* disabled again after running
meas tran idd_again find i(vdd) at=269.9u
meas tran pbias_again find v(pbias) at=269.9u
meas tran nbias_again find v(nbias) at=269.9u
meas tran unit_again find ip at=269.9u
let idd_again_na    = -idd_again*1e9
let unit_again_na   = unit_again*1e9
let pbias_below_mv  = (const.level[1] - pbias_again)*1e3
let nbias_above_mv  = nbias_again*1e3
print idd_again_na unit_again_na pbias_below_mv nbias_above_mv

.endc

.end
