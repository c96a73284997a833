Ovesta output buffer bench
* ==========================================================================
* output_buffer.spice    Duty cycle, delay and current of the buffer
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

* Each buffer has its own supply source so that its current can be read.
vvdd_out vdd_out 0 {vdd}
vvdd_div vdd_div 0 {vdd}
vvdd_bias vdd_bias 0 {vdd}

* nbias unit from a diode fed with 10 uA, as the bias block's unfiltered
* nbuffer line gives it; its ripple shows what the buffers put on that line
ibias vdd_bias nbias 10u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* --------------------------------------------------------------------------
* Ring-like drive
* --------------------------------------------------------------------------

* Trapezoids from 0 to 0.75 V around the common mode, with edges of a
* quarter period, through 1 kOhm (the output resistance of a ring stage).
.param period=1.333n common=0.375 swing=0.75
.param edge={period/4} flat={period/4}
vdrive_p drive_p 0 pulse({common-swing/2} {common+swing/2} 0 {edge} {edge} {flat} {period})
vdrive_n drive_n 0 pulse({common+swing/2} {common-swing/2} 0 {edge} {edge} {flat} {period})
rsource_p drive_p inp 1k
rsource_n drive_n inn 1k

* --------------------------------------------------------------------------
* Buffers and loads
* --------------------------------------------------------------------------

xclk_out vdd_out 0 nbias inp inn clk_out output_buffer
xclk_div vdd_div 0 nbias inp inn clk_div output_buffer
cclk_out clk_out 0 200f
cclk_div clk_div 0 15f

.option method=trap

.control
set noaskquit

* ------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------

compose case_mhz    values 750  750   750  1000  1350 1350  1350 1800
compose case_common values 0.2  0.375 0.5  0.375 0.2  0.375 0.5  0.375
let cases       = 8
let duty_out    = vector(8)
let duty_div    = vector(8)
let delay_out   = vector(8)
let delay_div   = vector(8)
let current_out = vector(8)
let current_div = vector(8)
let low_out     = vector(8)
let high_out    = vector(8)
let ripple      = vector(8)
let supply      = 0
let cin         = 0

* Results live in the const plot, because every run's own plot is destroyed.
op
let const.supply = v(vdd_out)
destroy all
setplot const

let run = 0
while run < cases
  let period = 1e-6/case_mhz[run]
  let common = case_common[run]
  alterparam period=$&period
  alterparam common=$&common
  reset
  save inp inn nbias clk_out clk_div vvdd_out#branch vvdd_div#branch
  let half = supply/2
  let tstep = period/200
  let tstop = 16*period
  let tfrom = 8*period
  tran $&tstep $&tstop 0 $&tstep

  meas tran out_rise when v(clk_out)=$&half rise=1 td=$&tfrom
  meas tran out_fall when v(clk_out)=$&half fall=1 td=$&out_rise
  meas tran out_next when v(clk_out)=$&half rise=2 td=$&tfrom
  meas tran div_rise when v(clk_div)=$&half rise=1 td=$&tfrom
  meas tran div_fall when v(clk_div)=$&half fall=1 td=$&div_rise
  meas tran div_next when v(clk_div)=$&half rise=2 td=$&tfrom
  let search_out = out_rise - period
  let search_div = div_rise - period
  meas tran in_out when v(inp)=v(inn) rise=1 td=$&search_out
  meas tran in_div when v(inp)=v(inn) rise=1 td=$&search_div
  meas tran iout avg i(vvdd_out) from=$&tfrom to=$&tstop
  meas tran idiv avg i(vvdd_div) from=$&tfrom to=$&tstop
  meas tran vlow min v(clk_out) from=$&tfrom to=$&tstop
  meas tran vhigh max v(clk_out) from=$&tfrom to=$&tstop
  meas tran bias_high max v(nbias) from=$&tfrom to=$&tstop
  meas tran bias_low min v(nbias) from=$&tfrom to=$&tstop

  let const.duty_out[run]    = 100*(out_fall - out_rise)/(out_next - out_rise)
  let const.duty_div[run]    = 100*(div_fall - div_rise)/(div_next - div_rise)
  let const.delay_out[run]   = out_rise - in_out
  let const.delay_div[run]   = div_rise - in_div
  let const.current_out[run] = -iout
  let const.current_div[run] = -idiv
  let const.low_out[run]     = vlow
  let const.high_out[run]    = vhigh
  let const.ripple[run]      = bias_high - bias_low
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------
* Input capacitance
* ------------------------------------------------------------------------

* Small signal at the balanced point, both buffers on one input, per buffer.
alterparam period=1.333n
alterparam common=0.375
alterparam swing=0
reset
save all
alter vdrive_p ac=1
ac lin 1 1e9 1e9
let admittance = (v(drive_p) - v(inp))/1e3/v(inp)
let const.cin = imag(admittance)/(2*pi*1e9)/2
destroy all
setplot const

* ------------------------------------------------------------------------
* Table and figures
* ------------------------------------------------------------------------

echo
echo "MHz   common (V)   duty out / div (%)   delay out / div (ps)   current out / div (uA)"
let run = 0
while run < cases
  let mhz = case_mhz[run]
  let cm = case_common[run]
  let d1 = floor(duty_out[run]*10 + 0.5)/10
  let d2 = floor(duty_div[run]*10 + 0.5)/10
  let t1 = floor(delay_out[run]*1e12 + 0.5)
  let t2 = floor(delay_div[run]*1e12 + 0.5)
  let i1 = floor(current_out[run]*1e6 + 0.5)
  let i2 = floor(current_div[run]*1e6 + 0.5)
  echo "$&mhz   $&cm   $&d1 / $&d2   $&t1 / $&t2   $&i1 / $&i2"
  let run = run + 1
end
echo

* Limits are taken over the 750 to 1350 MHz cases. The 1800 MHz case is
* near the top band at the fast corner and is printed on its own.
let duty_min = 100
let duty_max = 0
let delay_max_ps = 0
let ripple_max_mv = 0
let run = 0
while run < 7
  if duty_out[run] < duty_min
    let duty_min = duty_out[run]
  end
  if duty_div[run] < duty_min
    let duty_min = duty_div[run]
  end
  if duty_out[run] > duty_max
    let duty_max = duty_out[run]
  end
  if duty_div[run] > duty_max
    let duty_max = duty_div[run]
  end
  if delay_out[run]*1e12 > delay_max_ps
    let delay_max_ps = delay_out[run]*1e12
  end
  if delay_div[run]*1e12 > delay_max_ps
    let delay_max_ps = delay_div[run]*1e12
  end
  if ripple[run]*1e3 > ripple_max_mv
    let ripple_max_mv = ripple[run]*1e3
  end
  let run = run + 1
end
let duty_1800_out   = duty_out[7]
let duty_1800_div   = duty_div[7]
let current_out_1000_ua = current_out[3]*1e6
let current_div_1000_ua = current_div[3]*1e6
let power_out_1000_mw   = current_out[3]*supply*1e3
let power_div_1000_mw   = current_div[3]*supply*1e3
let power_out_1350_mw   = current_out[5]*supply*1e3
let power_div_1350_mw   = current_div[5]*supply*1e3
let cin_ff              = cin*1e15
let low_out_v           = low_out[5]
let high_out_v          = high_out[5]
print duty_min duty_max delay_max_ps duty_1800_out duty_1800_div
print current_out_1000_ua current_div_1000_ua power_out_1000_mw power_div_1000_mw
print power_out_1350_mw power_div_1350_mw cin_ff low_out_v high_out_v ripple_max_mv
.endc

.end
