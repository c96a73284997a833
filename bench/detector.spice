Ovesta detector testbench
* ============================================================================
* detector.spice    Sampler threshold and PFD zero on the core's buffers
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* lag is the delay of the div source against the ref source. Every timing
* printed here is the lag of div behind ref, so a positive offset_ps means
* that the loop settles with div lagging ref.
.param lag    = 0
.param period = 8n
.param edge   = 50p
.param start  = 1.2n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Clock sources and the kit buffers on ref and div
* ----------------------------------------------------------------------------

vref  ref_src  0  pulse(0 {vdd} {start}     {edge} {edge} {period/2-edge} {period})
vdiv  div_src  0  pulse(0 {vdd} {start+lag} {edge} {edge} {period/2-edge} {period})
rref  ref_src  ref_in  1k
rdiv  div_src  div_in  1k

xbuf_ref  ref  ref_in  vdd 0 sg13g2_buf_2
xbuf_div  div  div_in  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Detectors
* ----------------------------------------------------------------------------

xpfd      vdd 0 vdd ref div up upb dn dnb pfd
xsampler  vdd 0 ref div early sampler

* The PFD outputs are dynamic, so start them in the neutral state. The
* sampler's latch holds its state while ref is low, so the operating point
* alone leaves it anywhere: high at tt, balanced at mid-supply at ss, -40 C.
* It is started high.
.ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd} v(early)={vdd} v(xsampler.late)=0

* ----------------------------------------------------------------------------
* Wire loads, as in the core
* ----------------------------------------------------------------------------

xw_ref    ref    0 cparasitic c=6f
xw_div    div    0 cparasitic c=6f
xw_refin  ref_in 0 cparasitic c=2f
xw_up     up     0 cparasitic c=3f
xw_upb    upb    0 cparasitic c=3f
xw_dn     dn     0 cparasitic c=3f
xw_dnb    dnb    0 cparasitic c=3f
xw_early  early  0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Next stages: charge pump and a logic input
* ----------------------------------------------------------------------------

* pump bias from the core's own bias block at range 2
xbias    vdd 0 vdd vdd 0 pbias nbias nbuffer bias
xw_pbias pbias 0 cparasitic c=15f
xw_nbias nbias 0 cparasitic c=8f

* Starting guesses from the operating point at tt. Without them every run
* spends most of its operating point in gmin stepping.
.nodeset v(xbias.p1)=0.61 v(xbias.n1)=0.68 v(xbias.degeneration)=0.21
+        v(xbias.pranged)=0.55 v(xbias.nranged)=0.45 v(pbias)=0.55 v(nbias)=0.45
+        v(nbuffer)=0.41 v(tail)=0.70
.nodeset v(xpump.ps)=0.74 v(xpump.nc)=0.58 v(xpump.ns)=0.19 v(xpump.g)=0.39
+        v(xpump.nr)=0.18 v(xpump.x)=0.76 v(xpump.w)=0.15 v(dump)=0.69
+        v(xpump.da)=0.70 v(xpump.ot)=0.32

* tail held near 0.7 V as the ring holds it, by a divider and a MIM capacitor
xrtail_up    vdd  tail 0 rhigh w=0.5e-6 l=10e-6 m=1 b=0
xrtail_down  tail 0    0 rhigh w=0.5e-6 l=14e-6 m=1 b=0
xctail       tail 0 cap_cmim w=30e-6 l=30e-6 m=1

* vsense reads the pump's current into tail, which the PFD's zero balances
vsense tail pump_tail 0
xpump  vdd 0 pbias nbias up upb dn dnb dump pump_tail charge_pump

* early goes to a logic input
xlogic  early_n early vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The off-period pulse trains need minbreak, as in the sampler bench.
.option method=trap minbreak=1e-14
.tran 1p 3.4n 0 10p

.control
set num_threads=1
* Vectors that must outlive each run are made here, in the constant plot,
* because a vector first made after a tran belongs to that run's plot alone.
let half = 0
let failures = 0
let pin_lag = 0
let source_lag = 0
let pin_low = 0
let pin_high = 0
let source_low = 0
let source_high = 0
let threshold = 0
let trials = vector(2)
let points = vector(2)
let pfd_trial = 0
let pfd_pin_lag = 0
let charge = 0
let slope = 0
let window = 5e-9
let difference = 0
let offset_signed = 0
let offset_source = 0
let buffer_skew = 0
let pfd_zero = 0
let residual = 0

* ============================================================================
* Sampler threshold: bisection on lag, decision at the first ref edge
* ============================================================================

* The window opens by four at a time until its ends are decided opposite
* ways, up to 0.96 ns, which keeps div high at the ref edge for any lead.
* Seven halvings of the first window leave a bracket of 0.23 ps, and each
* widening adds two, so the bracket stays at that width.
let span  = 15e-12
let steps = 7
let stage = 0
let count = 0
let trial = 0
let low   = 0
let high  = 0
let decision_low = 0

while count < steps
  if stage = 0
    let trial = -span
  end
  if stage = 1
    let trial = span
  end
  if stage = 2
    let trial = (low + high) / 2
  end

  * A measure that fails leaves its name on the constant plot, so -1 there
  * marks it and ends the run.
  setplot const
  let early_level = -1
  let ref_pin  = -1
  let div_pin  = -1
  let ref_edge = -1
  let div_edge = -1

  * early is read 2.1 ns after the later of the two edges, ref's being at
  * 1.2 ns, because near the threshold the latch at ss, -40 C was still
  * resolving 1 ns after the edge
  let stop = 3.4e-9 + abs(trial)
  let read = stop - 0.1e-9
  alterparam lag = $&trial
  reset
  tran 1p $&stop 0 10p
  let half = v(vdd)[0] / 2

  meas tran early_level find v(early) at=$&read
  meas tran ref_pin  when v(ref)=$&half    rise=1
  meas tran div_pin  when v(div)=$&half    rise=1
  meas tran ref_edge when v(ref_in)=$&half rise=1
  meas tran div_edge when v(div_in)=$&half rise=1
  if early_level < -0.5 or ref_pin < 0 or div_pin < 0 or ref_edge < 0 or div_edge < 0
    let failures = failures + 1
    echo "detector_failures = $&failures"
    quit 1
  end
  let pin_lag    = div_pin - ref_pin
  let source_lag = div_edge - ref_edge

  * early high means that div led
  if stage = 2
    if early_level > half
      let low = trial
      let pin_low = pin_lag
      let source_low = source_lag
    else
      let high = trial
      let pin_high = pin_lag
      let source_high = source_lag
    end
    let count = count + 1
  end

  if stage = 1
    let high = trial
    let pin_high = pin_lag
    let source_high = source_lag
    let stage = 2
    if decision_low < half or early_level > half
      let span  = 4 * span
      let steps = steps + 2
      let stage = 0
    end
    if span > 1e-9
      let failures = failures + 1
      echo "detector_failures = $&failures"
      quit 1
    end
  end

  if stage = 0
    if trial < 0
      let decision_low = early_level
      let low = trial
      let pin_low = pin_lag
      let source_low = source_lag
      let stage = 1
    end
  end
end

let offset_signed = 1e12 * (pin_low + pin_high) / 2
let offset_source = 1e12 * (source_low + source_high) / 2
let buffer_skew   = offset_signed - offset_source
let threshold     = (low + high) / 2

* ============================================================================
* PFD zero: lag of zero net pump charge into tail
* ============================================================================

* The zero is where the pump's net charge over one period vanishes, because
* that charge is what the loop integrates. Equal widths of up and dn at
* mid-supply are not the same point, since the UP half switches mainly on
* upb and the two outputs carry unequal switch loads. Each run integrates
* until 3.8 ns after the ref edge, by which time the pump has recovered from
* the reset, and the rest of the period moved the zero by less than 0.01 ps
* at tt.

* Two runs 20 ps apart give the slope, then Newton steps on that slope until
* the remaining charge is worth less than 0.1 ps, which the last run's charge
* then corrects (one step at every corner run so far). A secant through
* nearby points would divide time-step noise by a tiny lag.
let trials[0] = threshold - 10e-12
let trials[1] = threshold + 10e-12
let count = 0
let pfd_trial = trials[0]

while count < 5
  if count < 2
    let pfd_trial = trials[count]
  end

  setplot const
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let ref_pin = -1
  let div_pin = -1
  let pump_charge = 1

  alterparam lag = $&pfd_trial
  reset
  tran 1p $&window 0 5p
  let half = v(vdd)[0] / 2
  let idle = i(vsense)[0]

  meas tran up_rise when v(up)=$&half rise=1
  meas tran up_fall when v(up)=$&half fall=1
  meas tran dn_rise when v(dn)=$&half rise=1
  meas tran dn_fall when v(dn)=$&half fall=1
  meas tran ref_pin when v(ref)=$&half rise=1
  meas tran div_pin when v(div)=$&half rise=1
  meas tran pump_charge integ i(vsense) from=0 to=$&window
  if up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0 or ref_pin < 0 or div_pin < 0 or abs(pump_charge) > 1e-9
    let failures = failures + 1
    echo "detector_failures = $&failures"
    quit 1
  end

  * current into the pump counts as DN, so UP charge is negative here
  let charge = idle * window - pump_charge
  let difference = (up_fall - up_rise) - (dn_fall - dn_rise)
  let pfd_pin_lag = div_pin - ref_pin

  if count < 2
    let points[count] = charge
  end

  * The charge grows with lag, so a slope that is not positive means that
  * the pump does not follow the PFD.
  if count = 1
    let slope = (points[1] - points[0]) / (trials[1] - trials[0])
    if slope <= 0
      let failures = failures + 1
      echo "detector_failures = $&failures"
      quit 1
    end
  end
  if count > 0
    let pfd_trial = pfd_trial - charge / slope
  end

  let count = count + 1

  * a remaining charge worth less than 0.1 ps is corrected below
  if count > 2
    if abs(charge / slope) < 0.1e-12
      break
    end
  end
end

* pin lag at the last point, moved by the remaining charge
let pfd_zero = 1e12 * (pfd_pin_lag - charge / slope)
let residual = 1e12 * charge / slope
let pump_gain = slope * 1e6
let width_difference = 1e12 * difference

* ============================================================================
* Figures
* ============================================================================

* The rows hold the magnitude to their max, so the signed figure is printed
* under its own name.
let offset_ps = abs(offset_signed)
let gap_ps    = offset_signed - pfd_zero
echo "offset_ps = $&offset_ps"
echo "offset_signed_ps = $&offset_signed"
echo "source_offset_ps = $&offset_source"
echo "buffer_skew_ps = $&buffer_skew"
echo "pfd_zero_ps = $&pfd_zero"
echo "pfd_residual_ps = $&residual"
echo "pump_gain_ua = $&pump_gain"
echo "pfd_width_difference_ps = $&width_difference"
echo "gap_ps = $&gap_ps"
echo "detector_failures = $&failures"
.endc

.end
