current_dac testbench
* ============================================================================
* current_dac.spice    Transfer, settling and glitch charge of the DAC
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

* the bias cell, enabled in range 1, with the other pbias and nbias loads
* (pump, buffers)
Vselect1 select1 0 0
Vselect0 select0 0 1
Brange1 range1_drive 0 V=v(vdd)*v(select1)
Brange0 range0_drive 0 V=v(vdd)*v(select0)
Rrange1 range1_drive range1 1k
Rrange0 range0_drive range0 1k
Xbias  vdd 0 vdd range1 range0 pbias nbias pbuffer bias
Vdp    drain_p 0 {vdd-0.6}
Vdn    drain_n 0 0.6
XLP    drain_p pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=14
XLN    drain_n nbias 0   0   sg13_lv_nmos w=2u l=1u ng=1 m=12

* ----------------------------------------------------------------------------
* Tail, held by a source that stands in for the ring
* ----------------------------------------------------------------------------

Vtail  tail 0 dc 0.7 ac 1

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------

* Every line follows the code on Vcode in op, dc and ac. In the transient,
* Vramp moves each line that differs from Vcode to Vnext at 2 ns and back at
* 12 ns, with the 50 ps edges of the dac_bridges in the loop. Vramp is 0 at
* the operating point, so the transient starts settled at Vcode.
Vcode  code 0 dc 0
Vnext  next 0 dc 0
Vramp  ramp 0 dc 0 pwl(0 0 2n 0 2.05n 1 12n 1 12.05n 0)

.func on(x, t)  {x > t - 0.5 ? 1 : 0}
.func bit(x, k) {floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))}
.func seg(t)    {on(v(code), t) + (on(v(next), t) - on(v(code), t))*v(ramp)}
.func lsb(k)    {bit(v(code), k) + (bit(v(next), k) - bit(v(code), k))*v(ramp)}

Bm14   m14 0 V={vdd}*seg(960)
Bm13   m13 0 V={vdd}*seg(896)
Bm12   m12 0 V={vdd}*seg(832)
Bm11   m11 0 V={vdd}*seg(768)
Bm10   m10 0 V={vdd}*seg(704)
Bm9    m9  0 V={vdd}*seg(640)
Bm8    m8  0 V={vdd}*seg(576)
Bm7    m7  0 V={vdd}*seg(512)
Bm6    m6  0 V={vdd}*seg(448)
Bm5    m5  0 V={vdd}*seg(384)
Bm4    m4  0 V={vdd}*seg(320)
Bm3    m3  0 V={vdd}*seg(256)
Bm2    m2  0 V={vdd}*seg(192)
Bm1    m1  0 V={vdd}*seg(128)
Bm0    m0  0 V={vdd}*seg(64)
Bl5    l5  0 V={vdd}*lsb(5)
Bl4    l4  0 V={vdd}*lsb(4)
Bl3    l3  0 V={vdd}*lsb(3)
Bl2    l2  0 V={vdd}*lsb(2)
Bl1    l1  0 V={vdd}*lsb(1)
Bl0    l0  0 V={vdd}*lsb(0)

* source impedance of the bridges, and 100 um of line from the logic (10 fF)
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

Cm14   msb14 0 10f
Cm13   msb13 0 10f
Cm12   msb12 0 10f
Cm11   msb11 0 10f
Cm10   msb10 0 10f
Cm9    msb9  0 10f
Cm8    msb8  0 10f
Cm7    msb7  0 10f
Cm6    msb6  0 10f
Cm5    msb5  0 10f
Cm4    msb4  0 10f
Cm3    msb3  0 10f
Cm2    msb2  0 10f
Cm1    msb1  0 10f
Cm0    msb0  0 10f
Cl5    lsb5  0 10f
Cl4    lsb4  0 10f
Cl3    lsb3  0 10f
Cl2    lsb2  0 10f
Cl1    lsb1  0 10f
Cl0    lsb0  0 10f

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

* With tail held by a source, a binary step draws on the binary sources alone,
* so at DC it is the same in every segment. Each transfer is therefore read
* from codes 0 to 127 (both segments' binary steps and the first two
* carries) and the codes on either side of every later carry, 157 points in
* place of 1024.
set min_step_lsb = 1000
foreach tag 050 085 070
  let vt = $tag/100
  alter vtail dc = $&vt
  dc vcode 0 127 1
  set low_plot = "$curplot"
  let low = i(vtail)*1e6
  dc vcode 127 1023 64
  set before_plot = "$curplot"
  let before = i(vtail)*1e6
  dc vcode 128 960 64
  let after = i(vtail)*1e6
  let low = {$low_plot}.low
  let before = {$before_plot}.before
  let binary = low[1,126] - low[0,125]
  let carries = after - before[0,13]
  let firsts = low[1,63] - low[0,62]
  let lsb_ua_$tag       = (before[14] - low[0])/1023
  let code0_ua_$tag     = low[0]
  let code512_ua_$tag   = after[6]
  let code1023_ua_$tag  = before[14]
  let span_frac_$tag    = (before[14] - low[0])/after[6]
  let lsb_frac_$tag     = lsb_ua_$tag/after[6]
  let carry7_lsb_$tag   = binary[7]/lsb_ua_$tag
  let carry31_lsb_$tag  = binary[31]/lsb_ua_$tag
  let carry63_lsb_$tag  = binary[63]/lsb_ua_$tag
  let carry511_lsb_$tag = carries[6]/lsb_ua_$tag
  let min_step_lsb_$tag = min(vecmin(binary), vecmin(carries))/lsb_ua_$tag
  let max_step_lsb_$tag = max(vecmax(binary), vecmax(carries))/lsb_ua_$tag
  let negative_steps_$tag = 16*mean(firsts lt 0)*63 + (binary[63] lt 0) + mean(carries lt 0)*14
  print code0_ua_$tag code512_ua_$tag code1023_ua_$tag lsb_ua_$tag
  print span_frac_$tag lsb_frac_$tag
  print carry7_lsb_$tag carry31_lsb_$tag carry63_lsb_$tag carry511_lsb_$tag
  print min_step_lsb_$tag max_step_lsb_$tag negative_steps_$tag
  let smallest = min_step_lsb_$tag
  if smallest < $min_step_lsb
    set min_step_lsb = "$&smallest"
  end
end

* the last pass was at 0.7 V, whose LSB sets the settling band
set lsb_reference = "$&lsb_ua_070"

* ----------------------------------------------------------------------------
* Lowest and highest range, at tail 0.85 V
* ----------------------------------------------------------------------------

* The DAC scales with the range, and range 3 leaves its sources the least
* headroom at the top of the tail.
alter vtail dc = 0.85
foreach range 0 3
  if $range = 0
    alter vselect0 dc = 0
  else
    alter vselect1 dc = 1
    alter vselect0 dc = 1
  end
  dc vcode 0 127 1
  set low_plot = "$curplot"
  let low = i(vtail)*1e6
  dc vcode 127 1023 64
  set before_plot = "$curplot"
  let before = i(vtail)*1e6
  dc vcode 128 960 64
  let after = i(vtail)*1e6
  let low = {$low_plot}.low
  let before = {$before_plot}.before
  let binary = low[1,126] - low[0,125]
  let carries = after - before[0,13]
  let lsb_ua_r$range       = (before[14] - low[0])/1023
  let code0_ua_r$range     = low[0]
  let code1023_ua_r$range  = before[14]
  let span_frac_r$range    = (before[14] - low[0])/after[6]
  let lsb_frac_r$range     = lsb_ua_r$range/after[6]
  let min_step_lsb_r$range = min(vecmin(binary), vecmin(carries))/lsb_ua_r$range
  print code0_ua_r$range code1023_ua_r$range lsb_ua_r$range
  print span_frac_r$range lsb_frac_r$range min_step_lsb_r$range
  let smallest = min_step_lsb_r$range
  if smallest < $min_step_lsb
    set min_step_lsb = "$&smallest"
  end
end
alter vselect1 dc = 0
alter vselect0 dc = 1

* smallest step over every tail voltage and range above
echo "min_step_lsb = $min_step_lsb"

* ----------------------------------------------------------------------------
* Supply current and capacitance on tail, at tail 0.7 V
* ----------------------------------------------------------------------------

alter vtail dc = 0.7

* M4 is saturated while its drain, the gate line, sits above its gate
alter vcode dc = 1023
op
let line_margin_mv = (v(xdac.gate_line) - v(xdac.reference))*1e3
print line_margin_mv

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
* Settling and glitch charge of single steps
* ----------------------------------------------------------------------------

* Each pair steps from the code to the next one at 2 ns and back at 12 ns.
* The ideal current steps at mid-edge from the settled value before the edge
* to the value 9.5 ns after it. The glitch charge is the area between the
* output and that ideal step over the 8 ns after the edge. Settling ends at
* the last sample more than 1/2 LSB from the final value, counted from
* mid-edge. Every pair runs in its own plot, so a failed meas leaves its
* figure undefined rather than stale.
let half_lsb = $lsb_reference/2
set half_lsb = "$&half_lsb"
set pbias_kick_uv = 0
set line_kick_mv = 0
set settle_max_ns = 0
set glitch_min_fc = 0
set glitch_max_fc = 0

* the 64-LSB segment step first, then the one-LSB steps at every carry type
foreach from 448 0 1 3 7 15 31 63 487 511 959
  if $from = 448
    let to = 512
  else
    let to = $from + 1
  end
  set to = "$&to"
  alter vcode dc = $from
  alter vnext dc = $to
  tran 2p 22n 0 20p
  let it = i(vtail)*1e6

  let pbias_kick = vecmax(abs(v(pbias) - v(pbias)[0]))*1e6
  let line_kick = vecmax(abs(v(xdac.gate_line) - v(xdac.gate_line)[0]))*1e3
  if pbias_kick > $pbias_kick_uv
    set pbias_kick_uv = "$&pbias_kick"
  end
  if line_kick > $line_kick_mv
    set line_kick_mv = "$&line_kick"
  end

  foreach edge 2 12
    if $edge = 2
      set name = "{$from}_{$to}"
    else
      set name = "{$to}_{$from}"
    end
    let t0 = $edge*1e-9
    let t1 = t0 + 8e-9
    let t2 = t0 + 9.5e-9
    meas tran start_ua find it at=$&t0
    meas tran final_ua find it at=$&t2
    meas tran area integ it from=$&t0 to=$&t1
    let late = time*(time gt t0)*(time lt t2)*(abs(it - final_ua) gt $half_lsb)
    let late_ns = (vecmax(late) - t0 - 25e-12)*1e9
    let settle_ns_$name = (late_ns + abs(late_ns))/2
    let step_lsb_$name  = (final_ua - start_ua)/$lsb_reference
    let glitch_fc_$name = (area - start_ua*25e-12 - final_ua*(t1 - t0 - 25e-12))*1e9
    print step_lsb_$name settle_ns_$name glitch_fc_$name
    let settle_now = settle_ns_$name
    let glitch_now = glitch_fc_$name
    if $from <> 448
      if settle_now > $settle_max_ns
        set settle_max_ns = "$&settle_now"
      end
      if glitch_now < $glitch_min_fc
        set glitch_min_fc = "$&glitch_now"
      end
      if glitch_now > $glitch_max_fc
        set glitch_max_fc = "$&glitch_now"
      end
    end
  end
end

echo "pbias_kick_uv = $pbias_kick_uv"
echo "line_kick_mv = $line_kick_mv"

* worst settling and glitch extremes over the one-LSB steps
echo "settle_max_ns = $settle_max_ns"
echo "glitch_min_fc = $glitch_min_fc"
echo "glitch_max_fc = $glitch_max_fc"

.endc

.end
