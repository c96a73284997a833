Ovesta pfd testbench
* ============================================================================
* pfd.spice    Phase-frequency detector transfer, reset and skew
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param offset = 0
.param period = 8n
.param start  = 2n
.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vpfd  vddp  0  {vdd}

* ----------------------------------------------------------------------------
* Reference and divided clock through the kit buffers
* ----------------------------------------------------------------------------

vref  ref_in  0  pulse(0 {vdd} {start}        50p 50p {period/2-50p} {period})
vdiv  div_in  0  pulse(0 {vdd} {start+offset} 50p 50p {period/2-50p} {period})
xbref ref ref_in vdd 0 sg13g2_buf_8
xbdiv div div_in vdd 0 sg13g2_buf_8

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

xdut vddp 0 vddp ref div up upb dn dnb pfd

* Start neutral. The flip-flop outputs are dynamic, so the operating point
* alone may leave one of them set and put a 1 ns lead on the 7 ns branch.
.ic v(xdut.br)={vdd} v(xdut.bd)={vdd}

* ----------------------------------------------------------------------------
* Charge pump as load, tail held at mid-range
* ----------------------------------------------------------------------------

ipbias  pbias 0     10u
xpunit  pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
inbias  vdd   nbias 10u
xnunit  nbias nbias 0   0   sg13_lv_nmos w=2u l=1u ng=1 m=1
vtail   tail  0     0.7
xpump   vdd 0 pbias nbias up upb dn dnb dump tail charge_pump

.control

* offsets of div against ref
set offsets = ( -1n -100p -10p 0 10p 100p 1n )
set tags    = ( m1000 m100 m10 0 p10 p100 p1000 )
let failures = 0
let count = 1

while count <= 7
  set shift = $offsets[$&count]
  set tag   = $tags[$&count]
  alterparam offset = $shift
  reset
  tran 1p 14n 0 5p

  * second pulse pair, clear of the start-up state
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  let ubr = -1
  let ubf = -1
  let dbr = -1
  let dbf = -1
  let ivdd = 1
  meas tran upr  when v(up)=0.6  rise=last
  meas tran upf  when v(up)=0.6  fall=last
  meas tran dnr  when v(dn)=0.6  rise=last
  meas tran dnf  when v(dn)=0.6  fall=last
  meas tran ubf  when v(upb)=0.6 fall=last
  meas tran ubr  when v(upb)=0.6 rise=last
  meas tran dbf  when v(dnb)=0.6 fall=last
  meas tran dbr  when v(dnb)=0.6 rise=last
  meas tran ivdd avg i(vpfd) from=5.5n to=13.5n
  if upr < 0 or upf < 0 or dnr < 0 or dnf < 0 or ubr < 0 or ubf < 0 or dbr < 0 or dbf < 0 or ivdd > 0
    let failures = failures + 1
  end

  let up_width   = (upf - upr) * 1e12
  let dn_width   = (dnf - dnr) * 1e12
  let difference = up_width - dn_width
  let overlap    = ((upf + dnf - abs(upf - dnf)) / 2 - (upr + dnr + abs(upr - dnr)) / 2) * 1e12
  echo "up_width_ps_$tag = $&up_width"
  echo "dn_width_ps_$tag = $&dn_width"
  echo "difference_ps_$tag = $&difference"
  echo "reset_ps_$tag = $&overlap"
  set kept_$tag = $&difference

  * skews and supply current at zero offset
  if count = 4
    let skew_up_rise = (ubf - upr) * 1e12
    let skew_up_fall = (ubr - upf) * 1e12
    let skew_dn_rise = (dbf - dnr) * 1e12
    let skew_dn_fall = (dbr - dnf) * 1e12
    let current = -ivdd * 1e6
    let power   = current * v(vdd)[0]
    echo "reset_ps = $&overlap"
    echo "skew_upb_rise_ps = $&skew_up_rise"
    echo "skew_upb_fall_ps = $&skew_up_fall"
    echo "skew_dnb_rise_ps = $&skew_dn_rise"
    echo "skew_dnb_fall_ps = $&skew_dn_fall"
    echo "supply_ua = $&current"
    echo "power_uw = $&power"
  end

  let count = count + 1
end

* slope of the width difference against the offset
let gain_10   = ($kept_p10 - $kept_m10) / 20
let gain_100  = ($kept_p100 - $kept_m100) / 200
let gain_1000 = ($kept_p1000 - $kept_m1000) / 2000
echo "gain_10 = $&gain_10"
echo "gain_100 = $&gain_100"
echo "gain_1000 = $&gain_1000"
echo "measure_failures = $&failures"
.endc

.end
