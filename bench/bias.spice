bias testbench
* ============================================================================
* bias.spice    Unit currents, temperature, start-up and filters
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Block under enable control
* ----------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vload  vload  0  {vdd}
Ven    en_src 0  dc {vdd} pwl(0 0 5u 0 5.05u {vdd} 45u {vdd} 45.05u 0)
Ren    en_src enable 1k
Xbias  vdd 0 enable pbias nbias nbuffer bias

* loads: base 40, DAC 2 and pump 14 units on pbias, pump sinks on nbias,
* the two buffers' local mirrors (2 units each) on nbuffer
Vdp    drain_p 0 {vdd-0.6}
Vdn    drain_n 0 0.6
XLP    drain_p pbias vload vload sg13_lv_pmos w=4u l=1u ng=1 m=56
XLB    drain_b nbuffer 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=4
Vdb    drain_b 0 0.6
XLN    drain_n nbias 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=14

* unit probes at |Vds| 0.6 V
Vup    unit_p 0 {vdd-0.6}
Vun    unit_n 0 0.6
XUP    unit_p pbias vload vload sg13_lv_pmos w=4u l=1u ng=1 m=1
XUN    unit_n nbias 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=1

* AC probes into the raw gate lines, for the filter corners
Iacp   0 xbias.p1   dc 0 ac 1
Iacn   0 nbuffer    dc 0 ac 1

* ----------------------------------------------------------------------------
* Copy started by its own supply ramp, enable tied high
* ----------------------------------------------------------------------------

Vramp  vramp 0 dc 0 pwl(0 0 10u {vdd})
Xramp  vramp 0 vramp pbias_ramp nbias_ramp nbuffer_ramp bias
XLPR   drain_pr pbias_ramp vramp vramp sg13_lv_pmos w=4u l=1u ng=1 m=58
XLNR   drain_n  nbias_ramp 0     0     sg13_lv_nmos w=2u l=1u ng=1 m=14
Vdpr   drain_pr 0 {vdd-0.6}
Vupr   unit_pr 0 {vdd-0.6}
XUPR   unit_pr pbias_ramp vramp vramp sg13_lv_pmos w=4u l=1u ng=1 m=1

.control

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let unit_p_ua  = i(vup)*1e6
let unit_n_ua  = -i(vun)*1e6
let idd_ua     = -i(vdd)*1e6
let power_uw   = idd_ua*v(vdd)
print unit_p_ua unit_n_ua idd_ua power_uw

* ----------------------------------------------------------------------------
* Filter corners, load gates included
* ----------------------------------------------------------------------------

ac dec 50 100 10meg
let hp = abs(v(pbias)/v(xbias.p1))
let hn = abs(v(nbias)/v(nbuffer))
meas ac pbias_corner_hz when hp=0.7071 fall=1
meas ac nbias_corner_hz when hn=0.7071 fall=1
let pbias_corner_khz = pbias_corner_hz/1000
let nbias_corner_khz = nbias_corner_hz/1000
print pbias_corner_khz nbias_corner_khz

* ----------------------------------------------------------------------------
* Temperature sweep at the corner supply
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

* ----------------------------------------------------------------------------
* Start-up: enable high from 5 to 45 us, supply ramp from 0 to 10 us
* ----------------------------------------------------------------------------

tran 10n 60u 0 20n
let ip  = i(vup)
let in  = -i(vun)
let ipr = i(vupr)
meas tran idd_off find i(vdd) at=4u
let idd_off_na = -idd_off*1e9
meas tran ip_end  find ip  at=44.9u
meas tran in_end  find in  at=44.9u
meas tran ipr_end find ipr at=59.9u

* last sample outside the 0.2 % band around the final current
let tp = time*(time lt 45u)*(abs(ip/ip_end-1) gt 0.002)
let tn = time*(time lt 45u)*(abs(in/in_end-1) gt 0.002)
let tr = time*(abs(ipr/ipr_end-1) gt 0.002)
let enable_settle_us   = (vecmax(tp)-5.025u)*1e6
let enable_settle_n_us = (vecmax(tn)-5.025u)*1e6
let ramp_settle_us     = (vecmax(tr)-10u)*1e6
print idd_off_na enable_settle_us enable_settle_n_us ramp_settle_us

* disabled again after running
meas tran idd_again find i(vdd) at=59.9u
meas tran pbias_again find v(pbias) at=59.9u
meas tran nbias_again find v(nbias) at=59.9u
let idd_again_na    = -idd_again*1e9
let pbias_below_mv  = (v(vdd)[0] - pbias_again)*1e3
let nbias_above_mv  = nbias_again*1e3
print idd_again_na pbias_below_mv nbias_above_mv

.endc

.end
