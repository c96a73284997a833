Ovesta output buffer bench
* ==========================================================================
* output_buffer.spice    Buffers on the ring, tail margin, duty and power
* ==========================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* --------------------------------------------------------------------------
* Supplies, bias and the ring on its tail current
* --------------------------------------------------------------------------

.param itail=464u common=0.4
.param b4=0 b3=1 b2=1 b1=1 b0=0

* Each buffer has its own supply source so that its current can be read.
vvdd      vdd      0 {vdd}
vvdd_out  vdd_out  0 {vdd}
vvdd_div  vdd_div  0 {vdd}
venable   enable   0 {vdd}
vrange1   range1   0 0
vrange0   range0   0 {vdd}

xbias vdd 0 enable range1 range0 pbias nbias nbuffer bias

* The ring runs on a tail current set to its operating point at each
* frequency, which the control block below finds from the ring itself.
itail  0 tail {itail}
vband4 band4 0 {vdd*b4}
vband3 band3 0 {vdd*b3}
vband2 band2 0 {vdd*b2}
vband1 band1 0 {vdd*b1}
vband0 band0 0 {vdd*b0}
xring  vdd 0 tail band4 band3 band2 band1 band0 outp outn ring

* --------------------------------------------------------------------------
* Buffers and their loads, with the core's wire estimates
* --------------------------------------------------------------------------

xclk_out vdd_out 0 nbuffer outp outn clk_out output_buffer
xclk_div vdd_div 0 nbuffer outp outn clk_div output_buffer
cclk_out clk_out 0 200f
vratio1  ratio1 0 {vdd}
vratio0  ratio0 0 0
xdivider vdd 0 clk_div ratio1 ratio0 div_raw divider
xdivbuf  div div_raw vdd 0 sg13g2_buf_8

xw_outp   outp    0 cparasitic c=3f
xw_outn   outn    0 cparasitic c=3f
xw_clkdiv clk_div 0 cparasitic c=3f
xw_divraw div_raw 0 cparasitic c=1.5f

* Static copy on the same bias line, both inputs at the ring's common mode
vcommon  common_in 0 {common}
xstatic  vdd 0 nbuffer common_in common_in static_out output_buffer

.ic v(xring.ap)=0.6 v(xring.an)=0 v(xring.bp)=0 v(xring.bn)=0.6
+   v(outp)=0.6 v(outn)=0

.option method=trap

* Gmin stepping stays on. Skipped, it left the operating point at tt, -40 C,
* 1.14 V to source stepping, which failed, and then to a transient start that
* had not finished after 13 minutes.

* The static copy's operating point failed at ss, -40 C without a shunt.
.option rshunt=1e12

.control
set noaskquit

* ------------------------------------------------------------------------
* Cases: target frequency, band and a first tail current
* ------------------------------------------------------------------------

* The first currents are the ring's operating points at tt.
compose case_mhz   values 750  1000 1100
compose case_band  values 20   8    2
compose case_guess values 525u 600u 585u
let cases       = 3
let found_mhz   = vector(3)
let duty_out    = vector(3)
let duty_div    = vector(3)
let tail_ua     = vector(3)
let tail_v      = vector(3)
let common_v    = vector(3)
let current_out = vector(3)
let current_div = vector(3)
let failures    = 0
let supply      = 0

op
let const.supply = v(vdd)
destroy all
setplot const

let run = 0
while run < cases
  let band = case_band[run]
  let bit4 = supply*floor(band/16)
  let bit3 = supply*(floor(band/8) - 2*floor(band/16))
  let bit2 = supply*(floor(band/4) - 2*floor(band/8))
  let bit1 = supply*(floor(band/2) - 2*floor(band/4))
  let bit0 = supply*(band - 2*floor(band/2))
  alter vband4 dc=$&bit4
  alter vband3 dc=$&bit3
  alter vband2 dc=$&bit2
  alter vband1 dc=$&bit1
  alter vband0 dc=$&bit0

  * Two runs: the tail current is rescaled after the first by the ring's own
  * exponent (f goes as I to the 0.74), and the second run is measured. The
  * first times three cycles after 5 periods and runs 11, which holds them
  * with the ring up to 18% slow. Both run at 50 steps a cycle.
  let current = case_guess[run]
  let period  = 1e-6/case_mhz[run]
  let half    = supply/2
  let tstep   = period/50
  let attempt = 0
  while attempt < 2
    if attempt = 0
      let tfrom  = 5*period
      let tstop  = 11*period
      let cycles = 3
    else
      let tfrom  = 10*period
      let tstop  = 16*period
      let cycles = 4
    end
    let edge = cycles + 1
    alter itail dc=$&current
    save outp outn tail clk_out clk_div vvdd_out#branch vvdd_div#branch
    tran $&tstep $&tstop 0 $&tstep

    let first = -1
    let last  = -1
    meas tran first when v(outp)=v(outn) rise=1 td=$&tfrom
    meas tran last  when v(outp)=v(outn) rise=$&edge td=$&tfrom
    if first < 0 or last <= first
      let const.failures = const.failures + 1
      break
    end
    let measured = cycles/(last - first)
    let ratio    = 1e6*case_mhz[run]/measured
    let current  = current * exp(ln(ratio)/0.74)
    let attempt  = attempt + 1
    if attempt < 2
      destroy all
    end
  end

  meas tran out_rise when v(clk_out)=$&half rise=1 td=$&first
  meas tran out_fall when v(clk_out)=$&half fall=1 td=$&out_rise
  meas tran out_next when v(clk_out)=$&half rise=5 td=$&first
  meas tran div_rise when v(clk_div)=$&half rise=1 td=$&first
  meas tran div_fall when v(clk_div)=$&half fall=1 td=$&div_rise
  meas tran div_next when v(clk_div)=$&half rise=5 td=$&first
  meas tran iout avg i(vvdd_out) from=$&first to=$&last
  meas tran idiv avg i(vvdd_div) from=$&first to=$&last
  meas tran vtail avg v(tail) from=$&first to=$&last
  meas tran vpos avg v(outp) from=$&first to=$&last
  meas tran vneg avg v(outn) from=$&first to=$&last

  * duty over four output cycles
  let const.found_mhz[run]   = measured*1e-6
  let const.duty_out[run]    = 100*(out_fall - out_rise)/((out_next - out_rise)/4)
  let const.duty_div[run]    = 100*(div_fall - div_rise)/((div_next - div_rise)/4)
  let const.current_out[run] = -iout
  let const.current_div[run] = -idiv
  let const.tail_v[run]      = vtail
  let const.common_v[run]    = (vpos + vneg)/2
  let const.tail_ua[run]     = @itail[dc]*1e6
  destroy all
  setplot const
  let run = run + 1
end

* ------------------------------------------------------------------------
* Tail source of the static copy at each ring common mode
* ------------------------------------------------------------------------

* The ring's tail is opened for these operating points, because with it
* running the op took ngspice's slow transient fallback at ff, -40 C.

let buffer_tail_ua = vector(3)
let margin_mv      = vector(3)
let run = 0
while run < cases
  let level = common_v[run]
  alter vcommon dc=$&level
  alter itail dc=0
  op
  let const.buffer_tail_ua[run] = @n.xstatic.xm1.nsg13_lv_pmos[ids]*1e6
  let const.margin_mv[run] = 1e3*(@n.xstatic.xm1.nsg13_lv_pmos[vds] - @n.xstatic.xm1.nsg13_lv_pmos[vdss])
  destroy all
  setplot const
  let run = run + 1
end

* ------------------------------------------------------------------------
* Table and figures
* ------------------------------------------------------------------------

echo
echo "MHz   tail (uA, V)   common (V)   duty out / div (%)   buffer tail (uA)   margin (mV)"
let run = 0
while run < cases
  let f  = floor(found_mhz[run] + 0.5)
  let it = floor(tail_ua[run] + 0.5)
  let vt = floor(tail_v[run]*1000 + 0.5)/1000
  let cm = floor(common_v[run]*1000 + 0.5)/1000
  let d1 = floor(duty_out[run]*100 + 0.5)/100
  let d2 = floor(duty_div[run]*100 + 0.5)/100
  let bt = floor(buffer_tail_ua[run]*10 + 0.5)/10
  let mg = floor(margin_mv[run] + 0.5)
  echo "$&f   $&it, $&vt   $&cm   $&d1 / $&d2   $&bt   $&mg"
  let run = run + 1
end
echo

let duty_min = 100
let duty_max = 0
let run = 0
while run < cases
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
  let run = run + 1
end
let margin_min_mv    = vecmin(margin_mv)
let common_max_v     = vecmax(common_v)
let buffer_tail_min_ua = vecmin(buffer_tail_ua)
let mhz_750  = found_mhz[0]
let mhz_1000 = found_mhz[1]
let mhz_1100 = found_mhz[2]
let power_out_1000_mw = current_out[1]*supply*1e3
let power_div_1000_mw = current_div[1]*supply*1e3
let power_out_1100_mw = current_out[2]*supply*1e3
let power_div_1100_mw = current_div[2]*supply*1e3
print duty_min duty_max margin_min_mv common_max_v buffer_tail_min_ua
print mhz_750 mhz_1000 mhz_1100
print power_out_1000_mw power_div_1000_mw power_out_1100_mw power_div_1100_mw
print failures
.endc

.end
