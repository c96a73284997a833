Ovesta ring start from the common mode
* ============================================================================
* ring_start.spice    Ring start from 10 mV of asymmetry
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, tail source and band lines
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* A kit mirror feeds tail, because the bias and DAC are not cells of this
* configuration. rppd sets about 45 uA into four units, 450 uA at tail.
xref   pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=4
xrref  pref 0 0 rppd w=0.5e-6 l=19e-6 m=1 b=0
xtail  tail pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=45

Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* ----------------------------------------------------------------------------
* Ring and the input pairs of its two buffers
* ----------------------------------------------------------------------------

xring  vdd 0 tail band4 band3 band2 band1 band0 outp outn ring
xloadp src_p outp src_p vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2
xloadn src_n outn src_n vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2
Vsrc_p src_p 0 0.9
Vsrc_n src_n 0 0.9

* outputs 10 mV apart, every other ring node at 0 V
.ic v(xring.ap)=10m v(xring.an)=0 v(xring.bp)=0 v(xring.bn)=0 v(outp)=10m v(outn)=0

.option method=trap

.control

* ----------------------------------------------------------------------------
* Bands 0, 15 and 31
* ----------------------------------------------------------------------------

let supply = 0
let codes = vector(3)
let codes[1] = 15
let codes[2] = 31
let phases = vector(3)
let swings = vector(3)
op
let const.supply = v(vdd)
let const.tail_op = v(tail)
destroy all
setplot const
save outp outn

let run = 0
while run < 3
  let code = codes[run]
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vband4 dc=$&level4
  alter vband3 dc=$&level3
  alter vband2 dc=$&level2
  alter vband1 dc=$&level1
  alter vband0 dc=$&level0
  tran 10p 40n 0 10p
  meas tran mid_p avg v(outp) from=30n to=40n
  meas tran mid_n avg v(outn) from=30n to=40n
  meas tran high_p max v(outp) from=30n to=40n
  meas tran low_p min v(outp) from=30n to=40n
  let const.swings[run] = high_p - low_p
  let const.phases[run] = 0

  * a ring that stopped has no edges to time, and counts as not differential
  if high_p - low_p > const.supply/3
    meas tran rise_first when v(outp)=$&mid_p rise=1 td=30n
    meas tran rise_next when v(outp)=$&mid_p rise=2 td=30n
    meas tran rise_n when v(outn)=$&mid_n rise=1 td=$&rise_first
    let const.phases[run] = 360*(rise_n - rise_first)/(rise_next - rise_first)
  end
  destroy all
  setplot const
  let run = run + 1
end

* Differential means outn within 30 degrees of antiphase with a swing of at
* least a third of the supply.
let differential = (abs(phases - 180) lt 30)*(swings gt supply/3)
let differential_bands = differential[0] + differential[1] + differential[2]
let phase_band0_deg  = phases[0]
let phase_band15_deg = phases[1]
let phase_band31_deg = phases[2]
let swing_min_v = vecmin(swings)
print phase_band0_deg phase_band15_deg phase_band31_deg swing_min_v
print differential_bands

.endc

.end
