Ovesta pump enable: an off-frequency ring keeps its open-loop frequency
* ============================================================================
* pump_enable.spice    Ring pull with the pump enabled and disabled
* ============================================================================
*
* Band 0 at mid-code in range 1 runs near 690 MHz (ss) and 885 MHz (tt) on the
* extracted ring, so with N = 8 the divided clock is off frequency at every
* corner. The ring is measured three times: reference held low (open loop),
* reference running with pump_enable low, and reference running with it high.
* Each run times rising edges 4 to 12 and lasts 22 ns, which holds them down
* to 560 MHz. With pump_enable low the PFD is held in reset, so the pump's
* switches never move and there is no slow drift for a longer run to find.

.include sg13g2_stdcell.spice
.include spice/pll_core.spice

.param pump_on = 0
.param ref_on  = 1

Vdd     vdd         0 {vdd}
Venable enable      0 {vdd}
Vpump   pump_enable 0 {pump_on * vdd}

* reference through a 100 Ohm source with 50 ps edges
Vref ref_source 0 pulse(0 {ref_on * vdd} 2n 50p 50p 3.95n 8n)
Rref ref_source ref_in 100

* range 1, band 0, code 512, N = 8
Vrg1 range1 0 0
Vrg0 range0 0 {vdd}
Vb4 band4 0 0
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vm14 msb14 0 0
Vm13 msb13 0 0
Vm12 msb12 0 0
Vm11 msb11 0 0
Vm10 msb10 0 0
Vm9  msb9  0 0
Vm8  msb8  0 0
Vm7  msb7  0 {vdd}
Vm6  msb6  0 {vdd}
Vm5  msb5  0 {vdd}
Vm4  msb4  0 {vdd}
Vm3  msb3  0 {vdd}
Vm2  msb2  0 {vdd}
Vm1  msb1  0 {vdd}
Vm0  msb0  0 {vdd}
Vl5  lsb5  0 0
Vl4  lsb4  0 0
Vl3  lsb3  0 0
Vl2  lsb2  0 0
Vl1  lsb1  0 0
Vl0  lsb0  0 0
Vr1  ratio1 0 {vdd}
Vr0  ratio0 0 0

xcore vdd 0 ref_in enable pump_enable range1 range0 band4 band3 band2 band1 band0
+ msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+ lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 ratio1 ratio0 clk_out early pll_core
Cload clk_out 0 200f

* differential start of the ring, both PFD flip-flops clear
.ic v(xcore.xosc.xring.ap)=0.6 v(xcore.xosc.xring.an)=0 v(xcore.xosc.xring.bp)=0
+ v(xcore.xosc.xring.bn)=0.6 v(xcore.xosc.outp)=0.6 v(xcore.xosc.outn)=0
+ v(xcore.xpfd.br)={vdd} v(xcore.xpfd.bd)={vdd}

.option method=trap

* Gmin stepping fails on the whole core with pump_enable low and costs about
* 20 s of CPU before source stepping finds the point, so it is skipped.
.option gminsteps=0

.control
save v(clk_out) v(ref_in)

* open loop; the reference's peak shows that alterparam took
alterparam ref_on = 0
reset
tran 20p 22n 0 20p
meas tran open_ref_high max v(ref_in)
meas tran open_start when v(clk_out)=0.6 rise=4
meas tran open_stop  when v(clk_out)=0.6 rise=12
let open_mhz = 8e-6 / (open_stop - open_start)
set open_value = $&open_mhz
print open_mhz

* reference running, pump disabled
alterparam ref_on = 1
alterparam pump_on = 0
reset
tran 20p 22n 0 20p
meas tran held_ref_high max v(ref_in)
meas tran held_start when v(clk_out)=0.6 rise=4
meas tran held_stop  when v(clk_out)=0.6 rise=12
let held_mhz = 8e-6 / (held_stop - held_start)
set held_value = $&held_mhz
print held_mhz

* reference running, pump enabled
alterparam pump_on = 1
reset
tran 20p 22n 0 20p
meas tran pulled_start when v(clk_out)=0.6 rise=4
meas tran pulled_stop  when v(clk_out)=0.6 rise=12
let pulled_mhz = 8e-6 / (pulled_stop - pulled_start)

let disabled_pull_pct = 100 * abs($held_value - $open_value) / $open_value
let enabled_pull_pct  = 100 * abs(pulled_mhz - $open_value) / $open_value
print pulled_mhz disabled_pull_pct enabled_pull_pct
.endc

.end
