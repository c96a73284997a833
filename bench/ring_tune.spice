Ovesta ring tuning bench
* ==========================================================================
* ring_tune.spice    Ring frequency over band and tail current
* ==========================================================================

* --------------------------------------------------------------------------
* Supply, tail and band lines
* --------------------------------------------------------------------------

vvdd vdd 0 {vdd}

* itail stands in for the base current and the current DAC, with the pump
* idle. It is stepped from .control, and its ac term gives the tail impedance.
itail 0 tail dc 464u ac 1

vband4 band4_drive 0 0
vband3 band3_drive 0 0
vband2 band2_drive 0 0
vband1 band1_drive 0 0
vband0 band0_drive 0 0
rband4 band4_drive band4 1k
rband3 band3_drive band3 1k
rband2 band2_drive band2 1k
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k

* --------------------------------------------------------------------------
* Ring and its loads
* --------------------------------------------------------------------------

xring vdd 0 tail band4 band3 band2 band1 band0 outp outn ring

* nbias unit for the buffers' local mirrors
ibias vdd nbias 10u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

xclk_out vdd 0 nbias outp outn clk_out output_buffer
xclk_div vdd 0 nbias outp outn clk_div output_buffer
cclk_out clk_out 0 200f
cclk_div clk_div 0 15f

* --------------------------------------------------------------------------
* Start-up kick
* --------------------------------------------------------------------------

* The sweep starts each run from a differential state. The start-up runs at
* the end set start_a=10m and the rest to zero, so the ring begins almost in
* the common mode and has to find the differential mode by itself.
.param start_a=0.6 start_b=0.6 start_tail=0.7
.ic v(xring.ap)={start_a} v(xring.an)=0 v(xring.bp)=0 v(xring.bn)={start_b}
+ v(outp)={start_b} v(outn)=0 v(tail)={start_tail}

.option method=trap

.control
set noaskquit

* ------------------------------------------------------------------------
* Sweep settings
* ------------------------------------------------------------------------

* 1.7 GHz at most, so a 10 ps step gives more than 50 points a cycle
let settle   = 5e-9
let cycles   = 4
let bands    = 32
let reach    = 1.5e-9
let slowest  = 1.5e-9
compose currents values 400e-6 464e-6 528e-6
compose near values 450e-6 478e-6
compose start_band values 0 15 31 0 15 31
compose start_current values 400e-6 400e-6 400e-6 528e-6 528e-6 528e-6

let freq        = vector(96)
let vtail       = vector(96)
let phase       = vector(96)
let swing       = vector(96)
let common      = vector(96)
let fnear       = vector(2)
let start_phase = vector(6)
let supply      = 0
let ctail       = 0
let op_tail     = 0

* Results live in the const plot, because every run's own plot is destroyed.
op
let const.supply = v(vdd)
destroy all
setplot const

save outp outn tail

* ------------------------------------------------------------------------
* Band and current sweep
* ------------------------------------------------------------------------

let band = 0
while band < bands
  let bit4 = floor(band/16)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  let level4 = bit4*const.supply
  let level3 = bit3*const.supply
  let level2 = bit2*const.supply
  let level1 = bit1*const.supply
  let level0 = bit0*const.supply
  alter vband4 dc=$&level4
  alter vband3 dc=$&level3
  alter vband2 dc=$&level2
  alter vband1 dc=$&level1
  alter vband0 dc=$&level0

  * Each run lasts the settling time and seven periods, which hold the two
  * rises skipped and the four periods measured. The period is taken 10%
  * longer than the last band's at 400 uA, or as this band's own at 400 uA
  * for the higher currents.
  let step = 0
  while step < 3
    let current = currents[step]
    alter itail dc=$&current
    let tstop = settle + (cycles + 3)*reach
    tran 5p $&tstop 0 10p uic

    meas tran mid_p avg v(outp) from=$&settle to=$&tstop
    meas tran mid_n avg v(outn) from=$&settle to=$&tstop
    meas tran tail_avg avg v(tail) from=$&settle to=$&tstop
    meas tran high max v(outp) from=$&settle to=$&tstop
    meas tran low min v(outp) from=$&settle to=$&tstop
    meas tran rise_first when v(outp)=$&mid_p rise=2 td=$&settle
    meas tran rise_last when v(outp)=$&mid_p rise=6 td=$&settle
    meas tran rise_n when v(outn)=$&mid_n rise=1 td=$&rise_first

    let period = (rise_last - rise_first)/cycles
    if step < 1
      let const.reach = 1.1*period
      let const.slowest = period
    else
      let const.reach = const.slowest
    end
    let index = band*3 + step
    let const.freq[index]   = 1e-6/period
    let const.vtail[index]  = tail_avg
    let const.phase[index]  = 360*(rise_n - rise_first)/period
    let const.swing[index]  = high - low
    let const.common[index] = (mid_p + mid_n)/2
    destroy all
    let step = step + 1
  end
  let band = band + 1
end

setplot const

* ------------------------------------------------------------------------
* Band table
* ------------------------------------------------------------------------

echo
echo "band   f at 400 / 464 / 528 uA (MHz)   tail at 528 uA (V)   phase (deg)"
let band = 0
while band < bands
  let index = band*3
  let f400 = floor(freq[index]*10 + 0.5)/10
  let f464 = floor(freq[index+1]*10 + 0.5)/10
  let f528 = floor(freq[index+2]*10 + 0.5)/10
  let v528 = floor(vtail[index+2]*1000 + 0.5)/1000
  let p400 = floor(phase[index] + 0.5)
  let p464 = floor(phase[index+1] + 0.5)
  let p528 = floor(phase[index+2] + 0.5)
  echo "$&band     $&f400  $&f464  $&f528     $&v528     $&p400 $&p464 $&p528"
  let band = band + 1
end
echo

* ------------------------------------------------------------------------
* Range, span, overlap and monotonicity
* ------------------------------------------------------------------------

let fmax_mhz = freq[2]
let fmin_mhz = freq[93]
let span_min = 100
let overlap_min = 100
let step_max = 0
let monotonic = 1
let antiphase_error_max = 0
let band_1000 = 0
let distance = 1e9

let band = 0
while band < bands
  let index = band*3
  let span = 100*(freq[index+2] - freq[index])/freq[index+1]
  if span < span_min
    let span_min = span
  end
  if abs(freq[index+1] - 1000) < distance
    let distance = abs(freq[index+1] - 1000)
    let band_1000 = band
  end
  let step = 0
  while step < 3
    let error = abs(phase[index+step] - 180)
    if error > antiphase_error_max
      let antiphase_error_max = error
    end
    let step = step + 1
  end
  if band < bands - 1
    let next = index + 3
    let centre = sqrt(freq[index+1]*freq[next+1])
    let overlap = 100*(freq[next+2] - freq[index])/centre
    if overlap < overlap_min
      let overlap_min = overlap
    end
    let ratio = 100*(freq[index+1]/freq[next+1] - 1)
    if ratio > step_max
      let step_max = ratio
    end
    let step = 0
    while step < 3
      if freq[next+step] >= freq[index+step]
        let monotonic = 0
      end
      let step = step + 1
    end
  end
  let band = band + 1
end

let index = band_1000*3
let vtail_1000 = vtail[index+2]
let swing_1000 = swing[index+1]
let common_1000 = common[index+1]

* ------------------------------------------------------------------------
* Gain around 1000 MHz
* ------------------------------------------------------------------------

let bit4 = floor(band_1000/16)
let bit3 = floor(band_1000/8) - 2*floor(band_1000/16)
let bit2 = floor(band_1000/4) - 2*floor(band_1000/8)
let bit1 = floor(band_1000/2) - 2*floor(band_1000/4)
let bit0 = band_1000 - 2*floor(band_1000/2)
let level4 = bit4*supply
let level3 = bit3*supply
let level2 = bit2*supply
let level1 = bit1*supply
let level0 = bit0*supply
alter vband4 dc=$&level4
alter vband3 dc=$&level3
alter vband2 dc=$&level2
alter vband1 dc=$&level1
alter vband0 dc=$&level0

let tstop = settle + (cycles + 3)*1.1e-6/freq[band_1000*3 + 1]
let step = 0
while step < 2
  let current = const.near[step]
  alter itail dc=$&current
  tran 5p $&tstop 0 10p uic
  meas tran mid_p avg v(outp) from=$&settle to=$&tstop
  meas tran rise_first when v(outp)=$&mid_p rise=2 td=$&settle
  meas tran rise_last when v(outp)=$&mid_p rise=6 td=$&settle
  let const.fnear[step] = 1e-6*cycles/(rise_last - rise_first)
  destroy all
  let step = step + 1
end
setplot const
let alpha = ln(fnear[1]/fnear[0])/ln(near[1]/near[0])
let gain_mhz_per_ua = (fnear[1] - fnear[0])/((near[1] - near[0])*1e6)

* ------------------------------------------------------------------------
* Tail capacitance
* ------------------------------------------------------------------------

* The operating point holds every stage at its trip point, which needs more
* tail voltage than the running ring. The current is searched so that this
* point sits at the mean tail voltage of the running ring at 464 uA, and
* the tail admittance is taken there.
let target = vtail[band_1000*3 + 1]
let lower = 0
let upper = 464e-6
let iteration = 0
while iteration < 16
  let current = (lower + upper)/2
  alter itail dc=$&current
  op
  let op_tail = v(tail)
  destroy all
  if op_tail > target
    let upper = current
  else
    let lower = current
  end
  let iteration = iteration + 1
end
ac lin 1 100e6 100e6
let const.ctail = imag(1/v(tail))/(2*pi*100e6)
destroy all
setplot const
let vtail_ac = op_tail

* ------------------------------------------------------------------------
* Start-up from the common mode
* ------------------------------------------------------------------------

alterparam start_a=10m
alterparam start_b=0
alterparam start_tail=0
reset
save outp outn tail
let startup_tstop = 40e-9
let startup_from = 30e-9
let run = 0
while run < 6
  let code = const.start_band[run]
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level4 = bit4*const.supply
  let level3 = bit3*const.supply
  let level2 = bit2*const.supply
  let level1 = bit1*const.supply
  let level0 = bit0*const.supply
  alter vband4 dc=$&level4
  alter vband3 dc=$&level3
  alter vband2 dc=$&level2
  alter vband1 dc=$&level1
  alter vband0 dc=$&level0
  let current = const.start_current[run]
  alter itail dc=$&current
  tran 5p $&startup_tstop 0 10p uic
  meas tran mid_p avg v(outp) from=$&startup_from to=$&startup_tstop
  meas tran mid_n avg v(outn) from=$&startup_from to=$&startup_tstop
  meas tran rise_first when v(outp)=$&mid_p rise=1 td=$&startup_from
  meas tran rise_next when v(outp)=$&mid_p rise=2 td=$&startup_from
  meas tran rise_n when v(outn)=$&mid_n rise=1 td=$&rise_first
  let const.start_phase[run] = 360*(rise_n - rise_first)/(rise_next - rise_first)
  destroy all
  let run = run + 1
end
setplot const

let run = 0
let startup_error_max = 0
echo "start-up from the common mode, phase of outn against outp after 30 ns"
while run < 6
  let code = start_band[run]
  let microamps = start_current[run]*1e6
  let degrees = floor(start_phase[run] + 0.5)
  echo "band $&code  $&microamps uA   $&degrees deg"
  if abs(start_phase[run] - 180) > startup_error_max
    let startup_error_max = abs(start_phase[run] - 180)
  end
  let run = run + 1
end
echo

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

let ctail_ff = ctail*1e15
print fmax_mhz fmin_mhz span_min overlap_min step_max monotonic
print band_1000 alpha gain_mhz_per_ua vtail_1000 swing_1000 common_1000
print ctail_ff vtail_ac antiphase_error_max startup_error_max
.endc

.end
