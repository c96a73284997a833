current_dac testbench
* ============================================================================
* current_dac.spice    Transfer, settling, glitch and power of the DAC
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

* the bias cell, enabled in range 1
Vselect1 select1 0 0
Vselect0 select0 0 1
Brange1 range1_drive 0 V=v(vdd)*v(select1)
Brange0 range0_drive 0 V=v(vdd)*v(select0)
Rrange1 range1_drive range1 1k
Rrange0 range0_drive range0 1k
Xbias  vdd 0 vdd range1 range0 pbias nbias pbuffer bias

* ----------------------------------------------------------------------------
* Tail and dump
* ----------------------------------------------------------------------------

* Vtail stands in for the ring. The pump, idle on its own supply, holds the
* dump with its follower and holder, as in the core.
Vtail  tail 0 dc 0.7
Vpump  vpump 0 {vdd}
Vidle  idleb 0 {vdd}
Xpump  vpump 0 pbias nbias 0 idleb 0 idleb dump tail charge_pump

* The transfer sweeps tie dump to a copy of the tail voltage through Rforce,
* because the holder's loop sent every sweep point into gmin stepping (about
* 570 iterations a point at tt, -40 C). A cell that feeds tail has its dump
* switch off, so its current does not depend on how dump is held. Rforce is
* open for the operating points and the transients.
Vforce force 0 dc 0.7
Rforce dump force 1e12

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------

* Every line follows the code on Vcode in op and dc. In the transient, Vramp
* moves each line that differs from Vcode to Vnext at 1 ns and back at
* 7 ns, with the 50 ps edges of the dac_bridges in the loop. Vramp is 0 at
* the operating point, so the transient starts settled at Vcode.
Vcode  code 0 dc 0
Vnext  next 0 dc 0
Vramp  ramp 0 dc 0 pwl(0 0 1n 0 1.05n 1 7n 1 7.05n 0)

.func on(x, t)  {x > t - 0.5 ? 1 : 0}
.func bit(x, k) {floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))}

* source impedance of a bridge, and 100 um of line from the logic (10 fF)
.subckt thermometer out code next ramp threshold=16
Bline  drive 0 V={vdd}*(on(v(code), {threshold})
+      + (on(v(next), {threshold}) - on(v(code), {threshold}))*v(ramp))
Rline  drive out 1k
Cline  out 0 10f
.ends

.subckt binary out code next ramp position=0
Bline  drive 0 V={vdd}*(bit(v(code), {position})
+      + (bit(v(next), {position}) - bit(v(code), {position}))*v(ramp))
Rline  drive out 1k
Cline  out 0 10f
.ends

Xt62  therm62  code next ramp thermometer threshold=1008
Xt61  therm61  code next ramp thermometer threshold=992
Xt60  therm60  code next ramp thermometer threshold=976
Xt59  therm59  code next ramp thermometer threshold=960
Xt58  therm58  code next ramp thermometer threshold=944
Xt57  therm57  code next ramp thermometer threshold=928
Xt56  therm56  code next ramp thermometer threshold=912
Xt55  therm55  code next ramp thermometer threshold=896
Xt54  therm54  code next ramp thermometer threshold=880
Xt53  therm53  code next ramp thermometer threshold=864
Xt52  therm52  code next ramp thermometer threshold=848
Xt51  therm51  code next ramp thermometer threshold=832
Xt50  therm50  code next ramp thermometer threshold=816
Xt49  therm49  code next ramp thermometer threshold=800
Xt48  therm48  code next ramp thermometer threshold=784
Xt47  therm47  code next ramp thermometer threshold=768
Xt46  therm46  code next ramp thermometer threshold=752
Xt45  therm45  code next ramp thermometer threshold=736
Xt44  therm44  code next ramp thermometer threshold=720
Xt43  therm43  code next ramp thermometer threshold=704
Xt42  therm42  code next ramp thermometer threshold=688
Xt41  therm41  code next ramp thermometer threshold=672
Xt40  therm40  code next ramp thermometer threshold=656
Xt39  therm39  code next ramp thermometer threshold=640
Xt38  therm38  code next ramp thermometer threshold=624
Xt37  therm37  code next ramp thermometer threshold=608
Xt36  therm36  code next ramp thermometer threshold=592
Xt35  therm35  code next ramp thermometer threshold=576
Xt34  therm34  code next ramp thermometer threshold=560
Xt33  therm33  code next ramp thermometer threshold=544
Xt32  therm32  code next ramp thermometer threshold=528
Xt31  therm31  code next ramp thermometer threshold=512
Xt30  therm30  code next ramp thermometer threshold=496
Xt29  therm29  code next ramp thermometer threshold=480
Xt28  therm28  code next ramp thermometer threshold=464
Xt27  therm27  code next ramp thermometer threshold=448
Xt26  therm26  code next ramp thermometer threshold=432
Xt25  therm25  code next ramp thermometer threshold=416
Xt24  therm24  code next ramp thermometer threshold=400
Xt23  therm23  code next ramp thermometer threshold=384
Xt22  therm22  code next ramp thermometer threshold=368
Xt21  therm21  code next ramp thermometer threshold=352
Xt20  therm20  code next ramp thermometer threshold=336
Xt19  therm19  code next ramp thermometer threshold=320
Xt18  therm18  code next ramp thermometer threshold=304
Xt17  therm17  code next ramp thermometer threshold=288
Xt16  therm16  code next ramp thermometer threshold=272
Xt15  therm15  code next ramp thermometer threshold=256
Xt14  therm14  code next ramp thermometer threshold=240
Xt13  therm13  code next ramp thermometer threshold=224
Xt12  therm12  code next ramp thermometer threshold=208
Xt11  therm11  code next ramp thermometer threshold=192
Xt10  therm10  code next ramp thermometer threshold=176
Xt9   therm9   code next ramp thermometer threshold=160
Xt8   therm8   code next ramp thermometer threshold=144
Xt7   therm7   code next ramp thermometer threshold=128
Xt6   therm6   code next ramp thermometer threshold=112
Xt5   therm5   code next ramp thermometer threshold=96
Xt4   therm4   code next ramp thermometer threshold=80
Xt3   therm3   code next ramp thermometer threshold=64
Xt2   therm2   code next ramp thermometer threshold=48
Xt1   therm1   code next ramp thermometer threshold=32
Xt0   therm0   code next ramp thermometer threshold=16
Xb3   bin3     code next ramp binary position=3
Xb2   bin2     code next ramp binary position=2
Xb1   bin1     code next ramp binary position=1
Xb0   bin0     code next ramp binary position=0

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------

Xdac   vdac 0 pbias
+      therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55
+      therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47
+      therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39
+      therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31
+      therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+      therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+      therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6
+      therm5 therm4 therm3 therm2 therm1 therm0
+      bin3 bin2 bin1 bin0 dump tail current_dac

.control

* ----------------------------------------------------------------------------
* Transfer
* ----------------------------------------------------------------------------

* The span and the LSB are taken as fractions of the tail current at code
* 512, in range 1 at three tail voltages and in ranges 0 and 3 at the top of
* the tail. The steps are read at 0.85 V in all three ranges, where the
* sources have the least headroom. With tail and dump held by sources, every
* cell's current is independent of the others, so each binary step is the
* same in every segment. The steps are therefore read from codes 0 to 31 and
* from both sides of all 63 segment carries, 159 points in place of 1024.
* Range 1 at 0.5 and 0.7 V takes codes 0, 512 and 1023 alone.
alter rforce = 1e-3
set min_step_lsb = 1000
set span_frac_min = 1
set lsb_frac_max = 0
foreach run 1 2 3 4 5
  if $run = 1
    set tag = r1_050
    alter vtail dc = 0.5
    alter vforce dc = 0.5
  end
  if $run = 2
    set tag = r1_085
    alter vtail dc = 0.85
    alter vforce dc = 0.85
  end
  if $run = 3
    set tag = r0_085
    alter vselect0 dc = 0
  end
  if $run = 4
    set tag = r3_085
    alter vselect1 dc = 1
    alter vselect0 dc = 1
  end
  if $run = 5
    set tag = r1_070
    alter vselect1 dc = 0
    alter vselect0 dc = 1
    alter vtail dc = 0.7
    alter vforce dc = 0.7
  end

  set steps = 0
  if $run > 1
    if $run < 5
      set steps = 1
    end
  end

  if $steps = 1
    dc vcode 0 31 1
    set low_plot = "$curplot"
    let low = i(vtail)*1e6
    dc vcode 15 1023 16
    set before_plot = "$curplot"
    let before = i(vtail)*1e6
    dc vcode 16 1008 16
    let after = i(vtail)*1e6
    let low = {$low_plot}.low
    let before = {$before_plot}.before
    let code0 = low[0]
    let code512 = after[31]
    let code1023 = before[63]
    set code0 = "$&code0"
    set code512 = "$&code512"
    set code1023 = "$&code1023"
  else
    foreach code 0 512 1023
      alter vcode dc = $code
      op
      let now = i(vtail)*1e6
      set code{$code} = "$&now"
    end
    alter vcode dc = 0
  end
  let lsb_ua_$tag      = ($code1023 - $code0)/1023
  let code0_ua_$tag    = $code0
  let code1023_ua_$tag = $code1023
  let span_frac_$tag   = ($code1023 - $code0)/$code512
  let lsb_frac_$tag    = lsb_ua_$tag/$code512
  print code0_ua_$tag code1023_ua_$tag lsb_ua_$tag span_frac_$tag lsb_frac_$tag
  let span_now = span_frac_$tag
  if span_now < $span_frac_min
    set span_frac_min = "$&span_now"
  end
  let lsb_now = lsb_frac_$tag
  if lsb_now > $lsb_frac_max
    set lsb_frac_max = "$&lsb_now"
  end
  let lsb_now = lsb_ua_$tag
  set lsb_now = "$&lsb_now"

  if $steps = 1
    let binary = low[1,31] - low[0,30]
    let carries = after - before[0,62]
    let min_step_lsb_$tag = min(vecmin(binary), vecmin(carries))/$lsb_now
    let max_step_lsb_$tag = max(vecmax(binary), vecmax(carries))/$lsb_now
    let min_carry_$tag    = vecmax((carries eq vecmin(carries))*vector(63))
    print min_step_lsb_$tag max_step_lsb_$tag min_carry_$tag
    let smallest = min_step_lsb_$tag
    if smallest < $min_step_lsb
      set min_step_lsb = "$&smallest"
    end
  end
end

* the last pass was range 1 at 0.7 V, whose LSB sets the settling band
set lsb_reference = "$lsb_now"
alter rforce = 1e12

* smallest step over every code, tail voltage and range above
echo "min_step_lsb = $min_step_lsb"

* The proportional gain spreads from 0.15 to 0.35 only through the ring's
* alpha (d ln f / d ln I), so alpha is taken as 0.44 to 1.03.
let span_pct_alpha_low = $span_frac_min*0.44*100
let lsb_ppm_alpha_high = $lsb_frac_max*1.03*1e6
print span_pct_alpha_low lsb_ppm_alpha_high

* ----------------------------------------------------------------------------
* Supply current, at tail 0.7 V
* ----------------------------------------------------------------------------

* Overhead is all the block draws besides its current into tail, with the
* dump holder, whose every branch serves the DAC alone. At code 0 the whole
* span runs into the dump, which is the worst case.
alter vtail dc = 0.7
alter vforce dc = 0.7
foreach code 1023 0
  alter vcode dc = $code
  op
  let supply_ua_$code = -i(vdac)*1e6
  let holder = abs(@n.xpump.xm25.nsg13_lv_pmos[ids]) + abs(@n.xpump.xm26.nsg13_lv_pmos[ids])
  let holder = holder + abs(@n.xpump.xm28.nsg13_lv_pmos[ids])
  let holder_ua_$code = (holder + abs(@n.xpump.xm31.nsg13_lv_pmos[ids]))*1e6
  let dump_offset_mv_$code = (v(dump) - v(tail))*1e3
  let block_mw_$code    = v(vdac)*(supply_ua_$code - i(vtail)*1e6)*1e-3
  let holder_mw_$code   = v(vdac)*holder_ua_$code*1e-3
  let overhead_mw_$code = block_mw_$code + holder_mw_$code
  print supply_ua_$code holder_ua_$code dump_offset_mv_$code
  print block_mw_$code holder_mw_$code overhead_mw_$code
end
let overhead_mw = overhead_mw_0
print overhead_mw

* ----------------------------------------------------------------------------
* Settling and glitch charge of one-LSB steps
* ----------------------------------------------------------------------------

* Each pair steps from the code to the next one at 1 ns and back at 7 ns.
* The ideal current steps at mid-edge from the settled value before the edge
* to the value 5.5 ns after it. The glitch charge is the area between the
* output and that ideal step over the 5 ns after the edge. Settling ends at
* the last sample more than 1/2 LSB from the final value, counted from
* mid-edge. Every pair runs in its own plot, so a failed meas leaves its
* figure undefined rather than stale.
let half_lsb = $lsb_reference/2
set half_lsb = "$&half_lsb"
set pbias_kick_uv = 0
set settle_max_ns = 0
set glitch_min_fc = 0
set glitch_max_fc = 0

* the first step, the carry into bit 3, and the first and last segment
* carries
foreach from 0 7 15 1007
  let to = $from + 1
  set to = "$&to"
  alter vcode dc = $from
  alter vnext dc = $to
  tran 2p 13n 0 20p
  let it = i(vtail)*1e6

  let pbias_kick = vecmax(abs(v(pbias) - v(pbias)[0]))*1e6
  if pbias_kick > $pbias_kick_uv
    set pbias_kick_uv = "$&pbias_kick"
  end

  foreach edge 1 7
    if $edge = 1
      set name = "{$from}_{$to}"
    else
      set name = "{$to}_{$from}"
    end
    let t0 = $edge*1e-9
    let t1 = t0 + 5e-9
    let t2 = t0 + 5.5e-9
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

echo "pbias_kick_uv = $pbias_kick_uv"

* worst settling and glitch over the one-LSB steps, both directions
echo "settle_max_ns = $settle_max_ns"
echo "glitch_min_fc = $glitch_min_fc"
echo "glitch_max_fc = $glitch_max_fc"
let glitch_abs_fc = max(abs($glitch_min_fc), abs($glitch_max_fc))
print glitch_abs_fc

* read by the post script as the run time
rusage time

.endc

.end
