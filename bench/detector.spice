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
.param start  = 0.2n
.param tail   = 0.5
.csparam supply = {vdd}
.csparam begin  = {start}
.csparam edge   = {edge}
.csparam period = {period}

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

xbuf_ref  ref  ref_in  vdd 0 sg13g2_buf_8
xbuf_div  div  div_in  vdd 0 sg13g2_buf_8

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
xw_divlog div    0 cparasitic c=10f
xw_refdum ref    0 cparasitic c=10f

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
+        v(nbuffer)=0.41
* The pump's nodes that follow tail get none, because tail moves between
* the runs and a guess for one end sent ss into source stepping at the other.
.nodeset v(xpump.ns)=0.19 v(xpump.g)=0.39 v(xpump.nr)=0.18

* tail held by a source, as the ring's tail is stiff over one pulse
vtail  tail 0 {tail}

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
.tran 1p 2.6n 0 10p

.control
set num_threads=1
* Vectors that must outlive each run are made here, in the constant plot,
* because a vector first made after a tran belongs to that run's plot alone.
let half = supply / 2
let width = period / 2 - edge
let delay = 0
let failures = 0
let pin_low = 0
let pin_high = 0
let source_low = 0
let source_high = 0
let threshold = 0
let trials = vector(2)
let points = vector(2)
let pfd_trial = 0
let pfd_pin_lag = 0
let last_trial = 0
let last_charge = 0
let charge = 0
let slope = 0
let difference = 0
let offset_signed = 0
let offset_source = 0
let buffer_skew = 0
let set_level = 0
let reset_level = 0
let early_level = 0
let decided = 0
let widen = 0
let offset_ps = 0
let window = 0
let settle = 1.2e-9
let tail_ends = vector(2)
let tail_level = 0
let end = 0
let residual = 0
let pfd_zero = 0
let gap = 0
let pump_gain = 0
let width_difference = 0
let race = 0
let race_zero = 0
let converged = 0

* ============================================================================
* Sampler threshold: bisection on lag, decision at the first ref edge
* ============================================================================

* Six halvings of the first window, +-8 ps, leave a bracket of 0.25 ps. An
* end of the bracket that no trial has decided is then run on its own, and
* if it decides the wrong way the window opens by four, up to 512 ps, with
* two more halvings, so the bracket stays at that width.
let span  = 8e-12
let steps = 6
let phase = 0
let count = 0
let trial = 0
let low   = -span
let high  = span
let have_low  = 0
let have_high = 0

while phase < 3
  if phase = 1 and have_low = 1
    let phase = 2
  end
  if phase = 2 and have_high = 1
    let phase = 3
  end
  if phase = 0
    let trial = (low + high) / 2
  end
  if phase = 1
    let trial = low
  end
  if phase = 2
    let trial = high
  end

  if phase < 3
    * A measure that fails leaves its name on the constant plot, so -1 there
    * marks it and ends the run.
    setplot const
    let ref_pin  = -1
    let div_pin  = -1
    let ref_edge = -1
    let div_edge = -1

    * A lead is made by delaying ref, so that neither edge comes before the
    * start.
    *
    * Each run stops once one side of the latch has fallen to 0.15 V with
    * both clocks past 0.9 V, and the lower side is the decision. Near the
    * threshold the latch at ss, -40 C took 1 ns to resolve, so the run is
    * allowed 2.2 ns after the later edge.
    let stop = begin + 2.2e-9 + abs(trial)
    let delay = begin + (abs(trial) - trial) / 2
    alter @vref[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
    let delay = begin + (abs(trial) + trial) / 2
    alter @vdiv[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
    delete all
    stop when v(xsampler.set_n) < 0.15 when v(ref) > 0.9 when v(div) > 0.9
    stop when v(xsampler.reset_n) < 0.15 when v(ref) > 0.9 when v(div) > 0.9
    tran 1p $&stop 0 10p
    let set_level   = v(xsampler.set_n)[length(time) - 1]
    let reset_level = v(xsampler.reset_n)[length(time) - 1]

    meas tran ref_pin  when v(ref)=$&half    rise=1
    meas tran div_pin  when v(div)=$&half    rise=1
    meas tran ref_edge when v(ref_in)=$&half rise=1
    meas tran div_edge when v(div_in)=$&half rise=1
    if ref_pin < 0 or div_pin < 0 or ref_edge < 0 or div_edge < 0
      let failures = failures + 1
      echo "detector_failures = $&failures"
      quit 1
    end

    * set_n falls when div led, which sets early
    let early_level = 0
    if set_level < reset_level
      let early_level = 1
    end
    let decided = 0

    if phase = 0
      if early_level > 0.5
        let low = trial
        let pin_low = div_pin - ref_pin
        let source_low = div_edge - ref_edge
        let have_low = 1
      else
        let high = trial
        let pin_high = div_pin - ref_pin
        let source_high = div_edge - ref_edge
        let have_high = 1
      end
      let count = count + 1
      if count = steps
        let phase = 1
      end
      let decided = 1
    end

    * an end decided the wrong way opens the window
    if decided = 0
      let widen = 0
      if phase = 1
        if early_level > 0.5
          let pin_low = div_pin - ref_pin
          let source_low = div_edge - ref_edge
          let have_low = 1
          let phase = 2
        else
          let widen = 1
        end
      else
        if early_level < 0.5
          let pin_high = div_pin - ref_pin
          let source_high = div_edge - ref_edge
          let have_high = 1
          let phase = 3
        else
          let widen = 1
        end
      end
      if widen = 1
        let span  = 4 * span
        let steps = steps + 2
        let low   = -span
        let high  = span
        let have_low  = 0
        let have_high = 0
        let count = 0
        let phase = 0
      end
      if span > 0.6e-9
        let failures = failures + 1
        echo "detector_failures = $&failures"
        quit 1
      end
    end
  end
end
delete all

let offset_signed = 1e12 * (pin_low + pin_high) / 2
let offset_source = 1e12 * (source_low + source_high) / 2
let buffer_skew   = offset_signed - offset_source
let threshold     = (low + high) / 2
let offset_ps     = abs(offset_signed)

* The rows hold the magnitude to their max, so the signed figure is printed
* under its own name.
echo "offset_ps = $&offset_ps"
echo "offset_signed_ps = $&offset_signed"
echo "source_offset_ps = $&offset_source"
echo "buffer_skew_ps = $&buffer_skew"

* ============================================================================
* PFD zero: lag of zero net pump charge into tail, at both tail ends
* ============================================================================

* The zero is where the pump's net charge over one period vanishes, because
* that charge is what the loop integrates. Equal widths of up and dn at
* mid-supply are not the same point, since the UP half switches mainly on
* upb and the two outputs carry unequal switch loads. Each run integrates
* until 1.2 ns after the ref edge, when the pump has recovered from the
* reset (1.6 ns moved the zero by under 0.1 ps at tt).
*
* The zero moves by several picoseconds with the tail voltage, so it is
* found at both ends of the pump's tail range, 0.5 and 0.85 V, and every
* lock tail lies between them. At the first end two runs 20 ps apart give
* the slope, then Newton steps follow until the remaining charge is worth
* less than 0.5 ps, which the last run's charge then corrects. The second
* end starts from the first end's zero and slope, and takes a new slope from
* its own runs once they lie more than 2 ps apart. A secant through nearby
* points would divide time-step noise by a tiny lag.

setplot const
let tail_ends[0] = 0.5
let tail_ends[1] = 0.85
* The search starts at the sampler's threshold, held within 20 ps of
* aligned edges, so that a sampler far from its zero leaves the PFD's zero
* to be found within the search's five runs.
let start = threshold
if start > 20e-12
  let start = 20e-12
end
if start < -20e-12
  let start = -20e-12
end
let trials[0] = start - 10e-12
let trials[1] = start + 10e-12
let pfd_trial = trials[0]
let end = 0

while end < 2
  let tail_level = tail_ends[end]
  alter vtail dc = $&tail_level
  let count = 0
  let converged = 0

  while count < 5
    if end = 0 and count < 2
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

    let delay = begin + (abs(pfd_trial) - pfd_trial) / 2
    alter @vref[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
    let delay = begin + (abs(pfd_trial) + pfd_trial) / 2
    alter @vdiv[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&period ]
    let window = begin + abs(pfd_trial) + settle
    tran 1p $&window 0 5p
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
    * lag at which up and dn rise together
    let race = pfd_pin_lag - (dn_rise - up_rise)

    if end = 0 and count < 2
      let points[count] = charge
    end

    * The charge grows with lag, so a slope that is not positive means that
    * the pump does not follow the PFD.
    if end = 0 and count = 1
      let slope = (points[1] - points[0]) / (trials[1] - trials[0])
    end
    if end = 1 and count > 0 and abs(pfd_trial - last_trial) > 2e-12
      let slope = (charge - last_charge) / (pfd_trial - last_trial)
    end
    if slope <= 0 and (end = 1 or count > 0)
      let failures = failures + 1
      echo "detector_failures = $&failures"
      quit 1
    end
    let last_trial  = pfd_trial
    let last_charge = charge
    if end = 1 or count > 0
      let pfd_trial = pfd_trial - charge / slope
    end

    let count = count + 1

    * A remaining charge worth less than 0.5 ps is corrected below, and at
    * the second end less than 1 ps once its own slope is known.
    if end = 1 or count > 2
      if abs(charge / slope) < 0.5e-12
        let converged = 1
        break
      end
    end
    if end = 1 and count > 1
      if abs(charge / slope) < 1e-12
        let converged = 1
        break
      end
    end
  end

  * a zero not reached in five runs fails the bench
  let residual = 1e12 * charge / slope
  if converged = 0
    let failures = failures + 1
    echo "detector_failures = $&failures"
    quit 1
  end

  * pin lag at the last point, moved by the remaining charge
  let pfd_zero = 1e12 * (pfd_pin_lag - charge / slope)
  let gap = offset_signed - pfd_zero
  let pump_gain = slope * 1e6
  let width_difference = 1e12 * difference
  let race_zero = 1e12 * race
  if end = 0
    echo "pfd_zero_low_tail_ps = $&pfd_zero"
    echo "gap_low_tail_ps = $&gap"
    echo "pump_gain_low_tail_ua = $&pump_gain"
    echo "pfd_width_difference_low_tail_ps = $&width_difference"
    echo "pfd_race_low_tail_ps = $&race_zero"
    echo "pfd_residual_low_tail_ps = $&residual"
  else
    echo "pfd_zero_high_tail_ps = $&pfd_zero"
    echo "gap_high_tail_ps = $&gap"
    echo "pump_gain_high_tail_ua = $&pump_gain"
    echo "pfd_width_difference_high_tail_ps = $&width_difference"
    echo "pfd_race_high_tail_ps = $&race_zero"
    echo "pfd_residual_high_tail_ps = $&residual"
  end

  * The rows read gap_ps, so it is printed at each end. A reader that keeps
  * one value takes the high end with its zero.
  echo "pfd_zero_ps = $&pfd_zero"
  echo "gap_ps = $&gap"
  let end = end + 1
end

echo "detector_failures = $&failures"
.endc

.end
