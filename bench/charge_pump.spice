Ovesta charge_pump testbench
* ============================================================================
* charge_pump.spice    Pump match, follower and charge on the bias lines
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vtail  = 0.7
.param offset = 0
.param period = 8n
.param start  = 2n
.param kick   = 12n
.param dumpfs = 0.3m
.option method=trap
* Nodes between off devices are held by leakage alone at -40 C. A 1 TOhm
* shunt on every node keeps the matrix regular.
.option rshunt=1e12

vdd    vdd    0  {vdd}
venab  enable 0  {vdd}

* ----------------------------------------------------------------------------
* Bias block shared by every copy, and the DC copy with tail held by a source
* ----------------------------------------------------------------------------

xbias  vdd 0 enable range1 range0 pbias nbias nbuffer bias

* One DC sweep of path takes the bias through the four ranges and the DC
* copy through its four states, so that every point starts from its
* neighbour. Only the first point starts cold, because ngspice restarts every
* analysis from its initial junction voltages. A state changes over 16 steps,
* because 4 steps left Newton to fall back at every change at -40 C.
*
*   step   0    4    20   28   34   50   58   64   80   88   94   110  118  120  136
*   tail   0.7  0.5  0.5  0.9  0.5  0.5  0.9  0.5  0.5  0.9  0.5  0.5  0.9  0.7  0.7
*   UP     0    0    1    1    1    0    0    0    1    1    1    0    0    0    0
*   DN     0    0    0    0    0    1    1    1    1    1    1    0    0    0    0
*
* Each range takes 136 steps of path, in the order 1, 0, 2, 3, and moves on to
* the next range in its last 16. The readings are UP alone at steps 20 to 28,
* DN alone at 50 to 58, both at 80 to 88, neither at 110 to 118, and the tail
* current of the DAC at 120. The last point of each reading, a tail of 0.9 V,
* lies above the 0.85 V of the rows and covers the tail peaks of the loop's
* first UP pulses. The transient sees path at 0, range 1 with the
* DC copy idle. Every level is a fixed source at that state plus a B-source
* that is zero at path 0, so that source stepping and the transient's
* operating point see fixed sources only.
vpath  path   0       dc 0
bstep  step   0       v = v(path) - 136 * floor(v(path) / 136)

brng1  range1 0       v = {vdd} * pwl(v(path), 0,0, 256,0, 272,1, 544,1)
vrng0  range0 move0   {vdd}
brng0  move0  0       v = {vdd} * pwl(v(path), 0,0, 120,0, 136,-1, 392,-1, 408,0, 544,0)

vtdc   taildc movet   dc {vtail}
btdc   movet  0       v = pwl(v(step), 0,0, 4,{0.5-vtail}, 20,{0.5-vtail}, 28,{0.9-vtail},
+                         34,{0.5-vtail}, 50,{0.5-vtail}, 58,{0.9-vtail}, 64,{0.5-vtail},
+                         80,{0.5-vtail}, 88,{0.9-vtail}, 94,{0.5-vtail}, 110,{0.5-vtail},
+                         118,{0.9-vtail}, 120,0, 136,0)
bupdc  updc   0       v = {vdd} * pwl(v(step), 0,0, 4,0, 20,1, 34,1, 50,0, 64,0, 80,1, 94,1, 110,0, 136,0)
vupbdc upbdc  moveu   {vdd}
bupbdc moveu  0       v = -v(updc)
bdndc  dndc   0       v = {vdd} * pwl(v(step), 0,0, 34,0, 50,1, 94,1, 110,0, 136,0)
vdnbdc dnbdc  moved   {vdd}
bdnbdc moved  0       v = -v(dndc)

vcpdc  vdddc  0  {vdd}
xdc    vdddc 0 pbias nbias updc upbdc dndc dnbdc dumpdc taildc charge_pump

* The DAC's off segments dump up to its full scale (0.17 to 0.28 mA over the
* corners and ranges) into dump. The DC copy takes 0.3 mA with both halves on
* and none in the other states.
bdacdump vdddc dumpdc i = {dumpfs} * pwl(v(step), 0,0, 64,0, 80,1, 94,1, 110,0, 136,0)

* DAC at code 512 on the same lines gives the tail current that the pump acts
* on. Its dump sits on the tail source.
vdac   taildac 0 {vtail}
vhi    codehi  0 {vdd}
xdac   vdd 0 pbias
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      codehi codehi codehi codehi codehi codehi codehi codehi
+      codehi codehi codehi codehi codehi codehi codehi codehi
+      codehi codehi codehi codehi codehi codehi codehi codehi
+      codehi codehi codehi codehi codehi codehi codehi codehi
+      0 0 0 0 taildac taildac current_dac

* Starting guesses for range 1 with every copy idle at tail 0.7 V, the state
* at path 0 and at the transient's start, where both analyses start cold.
* Each value lies midway between the converged points at tt and at ss, -40 C,
* 1.14 V, within 0.06 V of both. Without them the cold starts went through
* gmin and source stepping, and at some corners on to the transient start.
.nodeset v(xbias.p1)=0.56  v(xbias.n1)=0.66  v(xbias.degeneration)=0.18
+        v(xbias.pranged)=0.58  v(xbias.nranged)=0.43  v(pbias)=0.58  v(nbias)=0.43
+        v(nbuffer)=0.44  v(xdac.reference)=0.41  v(xdac.gate_line)=0.59
.nodeset v(xdc.ps)=0.72  v(xdc.nc)=0.58  v(xdc.ns)=0.15  v(xdc.g)=0.38  v(xdc.x)=0.74
+        v(xdc.w)=0.17  v(xdc.nr)=0.14  v(dumpdc)=0.69  v(xdc.da)=0.68  v(xdc.ot)=0.32
.nodeset v(xpa.ps)=0.71  v(xpa.nc)=0.57  v(xpa.ns)=0.15  v(xpa.g)=0.38  v(xpa.x)=0.74
+        v(xpa.w)=0.17  v(xpa.nr)=0.14  v(dumpa)=0.69  v(xpa.da)=0.68  v(xpa.ot)=0.31
+        v(taila)=0.70
.nodeset v(xpb.ps)=0.71  v(xpb.nc)=0.57  v(xpb.ns)=0.15  v(xpb.g)=0.38  v(xpb.x)=0.74
+        v(xpb.w)=0.17  v(xpb.nr)=0.14  v(dumpb)=0.69  v(xpb.da)=0.68  v(xpb.ot)=0.31
+        v(tailb)=0.70

* ----------------------------------------------------------------------------
* Transient copy A, driven by the pfd into the ring load
* ----------------------------------------------------------------------------

* The ring as seen from tail is 1.5 kOhm to vss in parallel with 0.3 pF,
* fed with 464 uA.
vref   ref_in  0  pulse(0 {vdd} {start}        50p 50p {period/2-50p} {period})
vdiv   div_in  0  pulse(0 {vdd} {start+offset} 50p 50p {period/2-50p} {period})
xbref  ref     ref_in vdd 0 sg13g2_buf_8
xbdiv  div     div_in vdd 0 sg13g2_buf_8

* The DC sweeps see the PFD in reset, as pump_enable holds it in the core.
* Enabled with both clocks low, its dynamic nodes have no DC level but a
* leakage balance near mid-rail, at which Newton fails at -40 C. The
* transient runs it enabled from its .ic state.
vpfden pfden   0  dc 0 pwl(0 {vdd} 1 {vdd})
xpfd   vdd 0 pfden ref div up upb dn dnb pfd
.ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd}

vcpa   vdda    0    {vdd}
xpa    vdda 0 pbias nbias up upb dn dnb dumpa tpa charge_pump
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
xpb    vddb 0 pbias nbias up_b upb_b dn_b dnb_b dumpb tpb charge_pump
vmb    tpb     tailb  0
rlb    tailb   0      1.5k
clb    tailb   0      0.3p
ilb    0       tailb  464u

.control
set noaskquit

let failures = 0

* ----------------------------------------------------------------------------
* Match over tail 0.5 to 0.9 V at every range
* ----------------------------------------------------------------------------

* Match is read with both halves on, the state of every reset pulse, in which
* dump carries none of the pump's current but the DAC's full scale. UP and DN
* read alone set the scale. A half held on alone makes the follower absorb the
* other half for good, which moves dump and the replica with it, so its
* difference is not a figure of the pump. dump is read against tail with both
* halves on and with neither, so with and without the DAC's current.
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
let full_sweep     = vector(8)
let follower_sweep = vector(8)
let up_all         = vector(36)
let dn_all         = vector(36)
let net_all        = vector(36)
let dump_all       = vector(36)
let full_all       = vector(36)
let follower_all   = vector(36)
let itail_all      = vector(4)
let peak_pct       = 0
let peak_up_ratio  = 100
let peak_dump_mv   = 0

* results are copied point by point, because a whole vector can't be
* assigned into the const plot
save i(vtdc) i(vdac) v(dumpdc) v(taildc) @n.xdc.xm19.nsg13_lv_nmos[ids]
dc vpath 0 528 1
let steps = length(i(vtdc))
set segments = ( 1 0 2 3 )
let code = 0
while code < 4
  let index = code + 1
  let base = 136 * $segments[$&index]
  let point = 0
  while point < 9
    let slot = 9 * code + point
    if base + point + 110 < steps
      let const.up_all[slot]       = i(vtdc)[base + point + 20]
      let const.dn_all[slot]       = -i(vtdc)[base + point + 50]
      let const.net_all[slot]      = i(vtdc)[base + point + 80]
      let const.dump_all[slot]     = v(dumpdc)[base + point + 110] - v(taildc)[base + point + 110]
      let const.full_all[slot]     = v(dumpdc)[base + point + 80] - v(taildc)[base + point + 80]
      let const.follower_all[slot] = @n.xdc.xm19.nsg13_lv_nmos[ids][base + point + 110]
    else
      let const.sweep_failed = const.sweep_failed + 1
    end
    let point = point + 1
  end
  if base + 120 < steps
    let const.itail_all[code] = i(vdac)[base + 120] * 1e6
  else
    let const.sweep_failed = const.sweep_failed + 1
  end
  let code = code + 1
end
destroy all
setplot const

let code = 0
while code < 4
  let point = 0
  while point < 8
    let slot = 9 * code + point
    let up_sweep[point]       = up_all[slot]
    let dn_sweep[point]       = dn_all[slot]
    let net_sweep[point]      = net_all[slot]
    let dump_sweep[point]     = dump_all[slot]
    let full_sweep[point]     = full_all[slot]
    let follower_sweep[point] = follower_all[slot]
    let point = point + 1
  end
  let itail = itail_all[code]

  * tail at 0.9 V, above the rows' range
  let slot = 9 * code + 8
  let peak = 200 * net_all[slot] / (up_all[slot] + dn_all[slot])
  if abs(peak) > peak_pct
    let peak_pct = abs(peak)
  end
  let up_drop = up_all[slot] / up_all[9 * code + 7]
  if up_drop < peak_up_ratio
    let peak_up_ratio = up_drop
  end
  let peak_dump = 1e3 * abs(dump_all[slot])
  if 1e3 * abs(full_all[slot]) > peak_dump
    let peak_dump = 1e3 * abs(full_all[slot])
  end
  if peak_dump > peak_dump_mv
    let peak_dump_mv = peak_dump
  end

  let up_ua  = up_sweep * 1e6
  let dn_ua  = dn_sweep * 1e6
  let net_ua = net_sweep * 1e6
  let mismatch = 200 * net_ua / (up_ua + dn_ua)
  let ratio    = follower_sweep * 1e6 / dn_ua
  let dump_err = dump_sweep * 1e3
  let full_err = full_sweep * 1e3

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
  let full_high = vecmax(full_err)
  let full_low  = vecmin(full_err)
  let full_worst = full_high
  if -full_low > full_high
    let full_worst = -full_low
  end
  echo "dump_error_idle_mv_r$&code = $&dump_worst"
  echo "dump_error_full_mv_r$&code = $&full_worst"
  if full_worst > dump_worst
    let dump_worst = full_worst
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

  * pump current against the tail current of the DAC at code 512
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
echo "mismatch_peak_pct = $&peak_pct"
echo "up_peak_ratio = $&peak_up_ratio"
echo "dump_error_peak_mv = $&peak_dump_mv"
let failures = failures + sweep_failed

* ----------------------------------------------------------------------------
* Charge per reset pulse, and around it, with the ring load, at range 1
* ----------------------------------------------------------------------------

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
  save i(vma) i(vmb) i(vcpa) v(taila) v(dumpa) v(vdd)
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
