current_dac testbench
* ============================================================================
* current_dac.spice    Transfer, carries, settling and glitch of the DAC
* ============================================================================

.option method=trap reltol=1e-4
* A little damping (xmu below 0.5) stops trap from ringing point to point
* in the current of the tail source.
.option xmu=0.49

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vdac   vdac   0 {vdd}

* the bias cell, enabled, with the other pbias and nbias loads (pump, buffers)
Xbias  vdd 0 vdd pbias nbias nbuffer bias
Vdp    drain_p 0 {vdd-0.6}
Vdn    drain_n 0 0.6
XLP    drain_p pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=16
XLN    drain_n nbias 0   0   sg13_lv_nmos w=2u l=1u ng=1 m=14

* ----------------------------------------------------------------------------
* Tail, held by a source that stands in for the ring
* ----------------------------------------------------------------------------

Vtail  tail 0 dc 0.7 ac 1

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------

* In op, dc and ac (mode = 1) every line follows the code on Vcode. In the
* transient (mode = 0) the lines follow the 0 to 1 waveforms below, whose
* 50 ps ramps stand in for the dac_bridge edges.
Vmode  mode 0 dc 1 pwl(0 0)
Vcode  code 0 dc 0

* code 448, then 512 at 5 ns (segment on), 513 at 25 (LSB on), 512 at 45
* (LSB off), 448 at 65 (segment off), 511 at 85, 512 at 105 (carry up) and
* 511 at 125 (carry down)
Vseg7  seg7  0 dc 0 pwl(0 0 5n 0 5.05n 1 65n 1 65.05n 0 105n 0 105.05n 1 125n 1 125.05n 0)
Vbit0  bit0  0 dc 0 pwl(0 0 25n 0 25.05n 1 45n 1 45.05n 0 85n 0 85.05n 1 105n 1 105.05n 0 125n 0 125.05n 1)
Vbits  bits  0 dc 0 pwl(0 0 85n 0 85.05n 1 105n 1 105.05n 0 125n 0 125.05n 1)

.func on(x, t)  {x > t - 0.5 ? 1 : 0}
.func bit(x, k) {floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))}

Bm14   m14 0 V={vdd}*v(mode)*on(v(code), 960)
Bm13   m13 0 V={vdd}*v(mode)*on(v(code), 896)
Bm12   m12 0 V={vdd}*v(mode)*on(v(code), 832)
Bm11   m11 0 V={vdd}*v(mode)*on(v(code), 768)
Bm10   m10 0 V={vdd}*v(mode)*on(v(code), 704)
Bm9    m9  0 V={vdd}*v(mode)*on(v(code), 640)
Bm8    m8  0 V={vdd}*v(mode)*on(v(code), 576)
Bm7    m7  0 V={vdd}*(v(mode)*on(v(code), 512) + (1 - v(mode))*v(seg7))
Bm6    m6  0 V={vdd}*(v(mode)*on(v(code), 448) + 1 - v(mode))
Bm5    m5  0 V={vdd}*(v(mode)*on(v(code), 384) + 1 - v(mode))
Bm4    m4  0 V={vdd}*(v(mode)*on(v(code), 320) + 1 - v(mode))
Bm3    m3  0 V={vdd}*(v(mode)*on(v(code), 256) + 1 - v(mode))
Bm2    m2  0 V={vdd}*(v(mode)*on(v(code), 192) + 1 - v(mode))
Bm1    m1  0 V={vdd}*(v(mode)*on(v(code), 128) + 1 - v(mode))
Bm0    m0  0 V={vdd}*(v(mode)*on(v(code), 64)  + 1 - v(mode))
Bl5    l5  0 V={vdd}*(v(mode)*bit(v(code), 5) + (1 - v(mode))*v(bits))
Bl4    l4  0 V={vdd}*(v(mode)*bit(v(code), 4) + (1 - v(mode))*v(bits))
Bl3    l3  0 V={vdd}*(v(mode)*bit(v(code), 3) + (1 - v(mode))*v(bits))
Bl2    l2  0 V={vdd}*(v(mode)*bit(v(code), 2) + (1 - v(mode))*v(bits))
Bl1    l1  0 V={vdd}*(v(mode)*bit(v(code), 1) + (1 - v(mode))*v(bits))
Bl0    l0  0 V={vdd}*(v(mode)*bit(v(code), 0) + (1 - v(mode))*v(bit0))

* source impedance of the bridges
Rm14   m14 msb14 1k
Rm13   m13 msb13 1k
Rm12   m12 msb12 1k
Rm11   m11 msb11 1k
Rm10   m10 msb10 1k
Rm9    m9  msb9  1k
Rm8    m8  msb8  1k
Rm7    m7  msb7  1k
Rm6    m6  msb6  1k
Rm5    m5  msb5  1k
Rm4    m4  msb4  1k
Rm3    m3  msb3  1k
Rm2    m2  msb2  1k
Rm1    m1  msb1  1k
Rm0    m0  msb0  1k
Rl5    l5  lsb5  1k
Rl4    l4  lsb4  1k
Rl3    l3  lsb3  1k
Rl2    l2  lsb2  1k
Rl1    l1  lsb1  1k
Rl0    l0  lsb0  1k

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

Xdac   vdac 0 pbias
+      msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+      lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 tail current_dac

.control

* ----------------------------------------------------------------------------
* Transfer at three tail voltages
* ----------------------------------------------------------------------------

foreach tag 050 085 070
  let vt = $tag/100
  alter vtail dc = $&vt
  dc vcode 0 1023 1
  let iout = i(vtail)*1e6
  let step = iout[1,1023] - iout[0,1022]
  let lsb_ua_$tag     = (iout[1023] - iout[0])/1023
  let code0_ua_$tag   = iout[0]
  let code512_ua_$tag = iout[512]
  let code1023_ua_$tag = iout[1023]
  let carry63_lsb_$tag  = step[63]/lsb_ua_$tag
  let carry255_lsb_$tag = step[255]/lsb_ua_$tag
  let carry511_lsb_$tag = step[511]/lsb_ua_$tag
  let carry767_lsb_$tag = step[767]/lsb_ua_$tag
  let min_step_lsb_$tag = vecmin(step)/lsb_ua_$tag
  let max_step_lsb_$tag = vecmax(step)/lsb_ua_$tag
  let negative_steps_$tag = mean(step lt 0)*length(step)
  print code0_ua_$tag code512_ua_$tag code1023_ua_$tag lsb_ua_$tag
  print carry63_lsb_$tag carry255_lsb_$tag carry511_lsb_$tag carry767_lsb_$tag
  print min_step_lsb_$tag max_step_lsb_$tag negative_steps_$tag
end

* the last pass was at 0.7 V, whose LSB sets the settling band
set lsb_reference = "$&lsb_ua_070"

* ----------------------------------------------------------------------------
* Supply current and capacitance on tail, at tail 0.7 V
* ----------------------------------------------------------------------------

alter vtail dc = 0.7
foreach code 0 512 1023
  alter vcode dc = $code
  op
  let overhead_ua_$code = (-i(vdac) - i(vtail))*1e6
  let supply_ua_$code   = -i(vdac)*1e6
  print supply_ua_$code overhead_ua_$code
  ac lin 1 100meg 100meg
  let tail_cap_ff_$code = abs(imag(i(vtail)))/(2*pi*100e6)*1e15
  print tail_cap_ff_$code
end

* ----------------------------------------------------------------------------
* Steps, settling and glitch
* ----------------------------------------------------------------------------

tran 2p 145n 0 5p
let it = i(vtail)*1e6
let half_lsb = $lsb_reference/2
let pbias_start = v(pbias)[0]
let pbias_kick_uv = vecmax(abs(v(pbias) - pbias_start))*1e6
let line_kick_mv  = vecmax(abs(v(xdac.segment_line) - v(xdac.segment_line)[0]))*1e3
print pbias_kick_uv line_kick_mv

* Each step is judged from the start of its edge to 19.5 ns later.
* Settling ends at the last sample more than 1/2 LSB from the final value,
* counted from the middle of the 50 ps edge. The glitch peak is the largest
* excursion outside the band between the start and final values, and the
* glitch charge is the area between the output and an ideal step at mid-edge.
compose edge_ns values 5 25 45 65 105 125
let n = 0
foreach name segment_on lsb_on lsb_off segment_off carry_up carry_down
  let t0 = edge_ns[n]*1e-9
  let t1 = t0 + 19.5e-9
  meas tran start_ua find it at=$&t0
  meas tran final_ua find it at=$&t1
  meas tran area integ it from=$&t0 to=$&t1
  meas tran top max it from=$&t0 to=$&t1
  meas tran bottom min it from=$&t0 to=$&t1
  let late = time*(time gt t0)*(time lt t1)*(abs(it - final_ua) gt half_lsb)
  let settle_ns_$name = (vecmax(late) - t0 - 25e-12)*1e9
  let step_lsb_$name  = (final_ua - start_ua)/$lsb_reference
  let high  = (start_ua + final_ua + abs(start_ua - final_ua))/2
  let low   = (start_ua + final_ua - abs(start_ua - final_ua))/2
  let over  = (top - high + abs(top - high))/2
  let under = (low - bottom + abs(low - bottom))/2
  let glitch_peak_ua_$name = (over + under + abs(over - under))/2
  let glitch_fc_$name = (area - start_ua*25e-12 - final_ua*(t1 - t0 - 25e-12))*1e9
  print step_lsb_$name settle_ns_$name glitch_peak_ua_$name glitch_fc_$name
  let n = n + 1
end

.endc

.end
