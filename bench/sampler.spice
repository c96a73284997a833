Sampler offset testbench
* ============================================================================
* sampler.spice    Offset sweep of the bang-bang sampler
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period = 8n
.param step   = 0.5p
.param span   = 20p
.param edge   = 50p
.param start  = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vbuf     vbuf      0  {vdd}
vup      vdd_up    0  {vdd}
vdown    vdd_down  0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* div runs at a period one step off the reference, so its lead walks by 0.5 ps
* every cycle: from -20 ps upward for xup, from +20 ps downward for xdown.
vref_up    ref_up_src    0  pulse(0 {vdd} {start}        {edge} {edge} {period/2-edge} {period})
vdiv_up    div_up_src    0  pulse(0 {vdd} {start+span}   {edge} {edge} {period/2-edge} {period-step})
vref_down  ref_down_src  0  pulse(0 {vdd} {start}        {edge} {edge} {period/2-edge} {period})
vdiv_down  div_down_src  0  pulse(0 {vdd} {start-span}   {edge} {edge} {period/2-edge} {period+step})

rref_up    ref_up_src    ref_up_in    1k
rdiv_up    div_up_src    div_up_in    1k
rref_down  ref_down_src  ref_down_in  1k
rdiv_down  div_down_src  div_down_in  1k

xbuf_ref_up    ref_up    ref_up_in    vbuf 0 sg13g2_buf_8
xbuf_div_up    div_up    div_up_in    vbuf 0 sg13g2_buf_8
xbuf_ref_down  ref_down  ref_down_in  vbuf 0 sg13g2_buf_8
xbuf_div_down  div_down  div_down_in  vbuf 0 sg13g2_buf_8

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

xup    vdd_up    0 ref_up    div_up    early_up    sampler
xdown  vdd_down  0 ref_down  div_down  early_down  sampler

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* ref and div: 60 um of wire each, plus the PFD input (8.7 fF, charge per edge
* of its schematic)
xw_ref_up    ref_up    0 cparasitic c=6f
xw_div_up    div_up    0 cparasitic c=6f
xw_ref_down  ref_down  0 cparasitic c=6f
xw_div_down  div_down  0 cparasitic c=6f
cpfd_ref_up    ref_up    0 8.7f
cpfd_div_up    div_up    0 8.7f
cpfd_ref_down  ref_down  0 8.7f
cpfd_div_down  div_down  0 8.7f

* early: 100 um to the logic and the adc_bridge input
xw_early_up    early_up    0 cparasitic c=10f
xw_early_down  early_down  0 cparasitic c=10f
cbridge_up     early_up    0 5f
cbridge_down   early_down  0 5f

* Start each latch in the state opposite to its first decision.
.ic v(early_up)=1.2 v(early_down)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The off-period pulse trains stop the transient on a step-too-small error at
* about 25 ns unless minbreak is set and the tran card stays outside .control.
.option method=trap minbreak=1e-14

* A 20 ps maximum step moved the offsets by 0.15 ps or less at tt against
* 5 ps, under the sweep's own 0.5 ps, at a quarter of the run time.
.tran 1p 651n 0 20p

.control
run

* flip cycle: first cycle decided the new way
meas tran t_up   when v(early_up)=0.6   rise=1
meas tran t_down when v(early_down)=0.6 fall=1
let cycle_up   = floor((t_up - 1e-9) / 8e-9)
let cycle_down = floor((t_down - 1e-9) / 8e-9)
let edge_up   = cycle_up + 1
let edge_down = cycle_down + 1

* lead at the sampler pins in the flip cycle and the one before
meas tran ref_up_1   when v(ref_up)=0.6   rise=$&cycle_up
meas tran ref_up_2   when v(ref_up)=0.6   rise=$&edge_up
meas tran div_up_1   when v(div_up)=0.6   rise=$&cycle_up
meas tran div_up_2   when v(div_up)=0.6   rise=$&edge_up
meas tran ref_down_1 when v(ref_down)=0.6 rise=$&cycle_down
meas tran ref_down_2 when v(ref_down)=0.6 rise=$&edge_down
meas tran div_down_1 when v(div_down)=0.6 rise=$&cycle_down
meas tran div_down_2 when v(div_down)=0.6 rise=$&edge_down

* Under mismatch xup and xdown are two different samples, so the mean and the
* hysteresis hold only without it. The pin offset leaves out the skew of the
* two kit buffers, which the source offset includes.
let offset_up   = 1e12 * (ref_up_1 - div_up_1 + ref_up_2 - div_up_2) / 2
let offset_down = 1e12 * (ref_down_1 - div_down_1 + ref_down_2 - div_down_2) / 2
let offset_ps     = (offset_up + offset_down) / 2
let hysteresis_ps = offset_up - offset_down
let worst_offset_ps = abs(offset_up)
if abs(offset_down) > worst_offset_ps
  let worst_offset_ps = abs(offset_down)
end
let source_up   = -20 + 0.5 * cycle_up - 0.25
let source_down = 20 - 0.5 * cycle_down + 0.25
let source_offset_ps = (source_up + source_down) / 2
let buffer_skew_ps   = offset_ps - source_offset_ps

* clock-to-early at 20 ps of lead (first cycle) and at the flip
meas tran tcq_fall_first trig v(ref_up)   val=0.6 rise=1 targ v(early_up)   val=0.6 fall=1
meas tran tcq_rise_first trig v(ref_down) val=0.6 rise=1 targ v(early_down) val=0.6 rise=1
let tcq_first_ps = 1e12 * (tcq_fall_first + tcq_rise_first) / 2
let tcq_flip_ps  = 1e12 * (t_up - ref_up_2)
if t_down - ref_down_2 > t_up - ref_up_2
  let tcq_flip_ps = 1e12 * (t_down - ref_down_2)
end

* supply current of one sampler
meas tran i_down avg i(vdown) from=1n to=649n
let current_ua = -1e6 * i_down
let power_uw   = current_ua * mean(v(vdd_down))

echo "offset_up_ps = $&offset_up"
echo "offset_down_ps = $&offset_down"
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "worst_offset_ps = $&worst_offset_ps"
echo "source_offset_ps = $&source_offset_ps"
echo "buffer_skew_ps = $&buffer_skew_ps"
echo "tcq_first_ps = $&tcq_first_ps"
echo "tcq_flip_ps = $&tcq_flip_ps"
echo "current_ua = $&current_ua"
echo "power_uw = $&power_uw"
.endc

.end
