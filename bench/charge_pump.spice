Ovesta charge_pump testbench
* ============================================================================
* charge_pump.spice    Pump match, follower and charge on the bias lines
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vtail  = 0.7
.param upon   = 0
.param dnon   = 0
.param rng1   = 0
.param rng0   = 1
.param offset = 0
.param period = 8n
.param start  = 2n
.param kick   = 12n
.option method=trap
* Off stacks in the PFD leave nodes held by leakage alone, which is under
* 1e-15 S at -40 C. A 1 TOhm shunt on every node keeps the matrix regular.
.option rshunt=1e12

vdd    vdd    0  {vdd}
venab  enable 0  {vdd}
vrng1  range1 0  {vdd*rng1}
vrng0  range0 0  {vdd*rng0}

* ----------------------------------------------------------------------------
* Bias block shared by every copy, and the DC copy with tail held by a source
* ----------------------------------------------------------------------------

xbias  vdd 0 enable range1 range0 pbias nbias nbuffer bias

vtdc   taildc 0  dc {vtail} ac 0
vupdc  updc   0  dc {vdd*upon}      ac 0
vupbdc upbdc  0  dc {vdd*(1-upon)}  ac 0
vdndc  dndc   0  dc {vdd*dnon}      ac 0
vdnbdc dnbdc  0  dc {vdd*(1-dnon)}  ac 0
vcpdc  vdddc  0  {vdd}
xdc    vdddc 0 pbias nbias updc upbdc dndc dnbdc taildc charge_pump

* DAC at code 512 on the same lines gives the tail current that the pump acts on
vdac   taildac 0 {vtail}
vhi    codehi  0 {vdd}
xdac   vdd 0 pbias 0 0 0 0 0 0 0 codehi codehi codehi codehi codehi codehi codehi codehi
+      0 0 0 0 0 0 taildac current_dac

* ----------------------------------------------------------------------------
* Transient copy A, driven by the pfd into the ring load
* ----------------------------------------------------------------------------

* The ring as seen from tail is 1.5 kOhm to vss in parallel with 0.3 pF,
* fed with 464 uA.
vref   ref_in  0  pulse(0 {vdd} {start}        50p 50p {period/2-50p} {period})
vdiv   div_in  0  pulse(0 {vdd} {start+offset} 50p 50p {period/2-50p} {period})
xbref  ref     ref_in vdd 0 sg13g2_buf_2
xbdiv  div     div_in vdd 0 sg13g2_buf_2
* The DC sweeps see the PFD in reset, as pump_enable holds it in the core.
* Enabled with both clocks low, its dynamic nodes have no DC level but a
* leakage balance near mid-rail, at which Newton fails at -40 C. The
* transient runs it enabled from its .ic state.
vpfden pfden   0  dc 0 pwl(0 {vdd} 1 {vdd})
xpfd   vdd 0 pfden ref div up upb dn dnb pfd
.ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd}

vcpa   vdda    0    {vdd}
xpa    vdda 0 pbias nbias up upb dn dnb tpa charge_pump
vma    tpa     taila  0
rla    taila   0      1.5k
cla    taila   0      0.3p
ila    0       taila  464u

* ----------------------------------------------------------------------------
* Transient copy B, one 200 ps UP pulse from sources
* ----------------------------------------------------------------------------

* 50 ps edges through 1 kOhm, 200 ps wide at half swing
vupb   up_in   0  pulse(0 {vdd} {kick} 50p 50p 150p 1)
vupbb  upb_in  0  pulse({vdd} 0 {kick} 50p 50p 150p 1)
rupb   up_in   up_b   1k
rupbb  upb_in  upb_b  1k
vdnb   dn_b    0  0
vdnbb  dnb_b   0  {vdd}

vcpb   vddb    0    {vdd}
xpb    vddb 0 pbias nbias up_b upb_b dn_b dnb_b tpb charge_pump
vmb    tpb     tailb  0
rlb    tailb   0      1.5k
clb    tailb   0      0.3p
ilb    0       tailb  464u

.control
set noaskquit

let failures = 0

* ----------------------------------------------------------------------------
* Match over tail 0.5 to 0.85 V at every range
* ----------------------------------------------------------------------------

* Match is read with both halves on, the state of every reset pulse, in which
* dump carries no current. UP and DN read alone set the scale. A half held on
* alone makes the follower absorb the other half for good, which moves dump
* and the replica with it, so its difference is not a figure of the pump.
let worst_pct    = 0
let worst_signed = 0
let ratio_min    = 100
let dump_mv      = 0
let icp_r1       = 0
let itail        = 0
let sweep_failed = 0
let up_sweep       = vector(8)
let dn_sweep       = vector(8)
let net_sweep      = vector(8)
let dump_sweep     = vector(8)
let follower_sweep = vector(8)

set codes1 = ( 0 0 1 1 )
set codes0 = ( 0 1 0 1 )
let code = 0
while code < 4
  let index = code + 1
  set bit1 = $codes1[$&index]
  set bit0 = $codes0[$&index]
  alterparam rng1 = $bit1
  alterparam rng0 = $bit0

  * results are copied point by point, because a whole vector can't be
  * assigned into the const plot
  alterparam upon = 1
  alterparam dnon = 0
  reset
  save i(vtdc)
  dc vtdc 0.5 0.85 0.05
  let point = 0
  while point < length(i(vtdc))
    let const.up_sweep[point] = i(vtdc)[point]
    let point = point + 1
  end
  let const.sweep_failed = const.sweep_failed + 8 - point
  destroy all

  alterparam upon = 0
  alterparam dnon = 1
  reset
  save i(vtdc)
  dc vtdc 0.5 0.85 0.05
  let point = 0
  while point < length(i(vtdc))
    let const.dn_sweep[point] = -i(vtdc)[point]
    let point = point + 1
  end
  let const.sweep_failed = const.sweep_failed + 8 - point
  destroy all

  alterparam upon = 1
  reset
  save i(vtdc)
  dc vtdc 0.5 0.85 0.05
  let point = 0
  while point < length(i(vtdc))
    let const.net_sweep[point] = i(vtdc)[point]
    let point = point + 1
  end
  let const.sweep_failed = const.sweep_failed + 8 - point
  destroy all

  alterparam upon = 0
  alterparam dnon = 0
  reset
  save i(vtdc) v(xdc.dump) v(taildc) @n.xdc.xm19.nsg13_lv_nmos[ids]
  dc vtdc 0.5 0.85 0.05
  let point = 0
  while point < length(i(vtdc))
    let const.dump_sweep[point] = v(xdc.dump)[point] - v(taildc)[point]
    let const.follower_sweep[point] = @n.xdc.xm19.nsg13_lv_nmos[ids][point]
    let point = point + 1
  end
  let const.sweep_failed = const.sweep_failed + 8 - point
  destroy all
  setplot const

  let up_ua  = up_sweep * 1e6
  let dn_ua  = dn_sweep * 1e6
  let net_ua = net_sweep * 1e6
  let mismatch = 200 * net_ua / (up_ua + dn_ua)
  let ratio    = follower_sweep * 1e6 / dn_ua
  let dump_err = dump_sweep * 1e3

  let high = vecmax(mismatch)
  let low  = vecmin(mismatch)
  let worst = high
  if -low > high
    let worst = -low
  end
  if worst > worst_pct
    let worst_pct = worst
    let worst_signed = high
    if -low > high
      let worst_signed = low
    end
  end
  let ratio_low = vecmin(ratio)
  if ratio_low < ratio_min
    let ratio_min = ratio_low
  end
  let dump_high = vecmax(dump_err)
  let dump_low  = vecmin(dump_err)
  let dump_worst = dump_high
  if -dump_low > dump_high
    let dump_worst = -dump_low
  end
  if dump_worst > dump_mv
    let dump_mv = dump_worst
  end

  * figures at tail 0.7 V, the fifth point
  let up_at = up_ua[4]
  let dn_at = dn_ua[4]
  echo "up_ua_r$&code = $&up_at"
  echo "dn_ua_r$&code = $&dn_at"
  echo "mismatch_pct_r$&code = $&worst"
  echo "mismatch_low_pct_r$&code = $&low"
  echo "mismatch_high_pct_r$&code = $&high"
  echo "follower_ratio_r$&code = $&ratio_low"
  echo "dump_error_mv_r$&code = $&dump_worst"

  * tail current of the DAC at code 512 and tail 0.7 V
  alterparam vtail = 0.7
  reset
  save i(vdac)
  op
  let const.itail = i(vdac) * 1e6
  destroy all
  setplot const
  let ratio_cp = (up_at + dn_at) / 2 / itail
  if code = 1
    let icp_r1 = (up_at + dn_at) / 2
  end
  echo "itail_ua_r$&code = $&itail"
  echo "cp_tail_ratio_r$&code = $&ratio_cp"

  let code = code + 1
end

echo "mismatch_max_pct = $&worst_pct"
echo "mismatch_worst_signed_pct = $&worst_signed"
echo "follower_ratio_min = $&ratio_min"
echo "dump_error_max_mv = $&dump_mv"
let failures = failures + sweep_failed

* ----------------------------------------------------------------------------
* Charge per reset pulse, and around it, with the ring load, at range 1
* ----------------------------------------------------------------------------

alterparam rng1 = 0
alterparam rng0 = 1
alterparam upon = 0
alterparam dnon = 0
alterparam vtail = 0.7

set offsets = ( 0 100p )
set tags    = ( 0 p100 )
let count = 1
while count <= 2
  set shift = $offsets[$&count]
  set tag   = $tags[$&count]
  alterparam offset = $shift
  * A 5 ps maximum step moved the reset charge by 0.01 fC at tt against 2 ps,
  * at half the run time.
  reset
  save i(vma) i(vmb) i(vcpa) v(taila) v(xpa.dump) v(vdd)
  tran 1p 26n 0 5p

  * third reference cycle, after the dump node has settled
  let charge = 1
  meas tran charge integ i(vma) from=17n to=25n
  let supply = 1
  meas tran supply avg i(vcpa) from=17n to=25n
  let tail_mean = -1
  meas tran tail_mean avg v(taila) from=17n to=25n
  if charge = 1 or supply > 0 or tail_mean < 0
    let const.failures = const.failures + 1
  end
  let charge_fc = charge * 1e15
  let charge_ps = charge / const.icp_r1 * 1e18
  echo "charge_fc_$tag = $&charge_fc"
  echo "charge_ps_$tag = $&charge_ps"

  if count = 1
    let supply_ua = -supply * 1e6
    let power_uw  = supply_ua * v(vdd)[0]
    echo "reset_charge_fc = $&charge_fc"
    echo "reset_charge_ps = $&charge_ps"
    echo "supply_ua = $&supply_ua"
    echo "power_uw = $&power_uw"
    echo "tail_v = $&tail_mean"

    * single UP pulse of copy B, integrated until tail has settled
    let pulse_charge = 1
    meas tran pulse_charge integ i(vmb) from=11.5n to=19.5n
    if pulse_charge = 1
      let const.failures = const.failures + 1
    end
    let pulse_fc = pulse_charge * 1e15
    let pulse_ratio = pulse_charge / (const.icp_r1 * 1e-6 * 200p)
    echo "up_pulse_fc = $&pulse_fc"
    echo "up_pulse_ratio = $&pulse_ratio"
  end

  destroy all
  setplot const
  let count = count + 1
end

echo "measure_failures = $&failures"
.endc

.end
