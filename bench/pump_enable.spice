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
Vt62  therm62  0 0
Vt61  therm61  0 0
Vt60  therm60  0 0
Vt59  therm59  0 0
Vt58  therm58  0 0
Vt57  therm57  0 0
Vt56  therm56  0 0
Vt55  therm55  0 0
Vt54  therm54  0 0
Vt53  therm53  0 0
Vt52  therm52  0 0
Vt51  therm51  0 0
Vt50  therm50  0 0
Vt49  therm49  0 0
Vt48  therm48  0 0
Vt47  therm47  0 0
Vt46  therm46  0 0
Vt45  therm45  0 0
Vt44  therm44  0 0
Vt43  therm43  0 0
Vt42  therm42  0 0
Vt41  therm41  0 0
Vt40  therm40  0 0
Vt39  therm39  0 0
Vt38  therm38  0 0
Vt37  therm37  0 0
Vt36  therm36  0 0
Vt35  therm35  0 0
Vt34  therm34  0 0
Vt33  therm33  0 0
Vt32  therm32  0 0
Vt31  therm31  0 {vdd}
Vt30  therm30  0 {vdd}
Vt29  therm29  0 {vdd}
Vt28  therm28  0 {vdd}
Vt27  therm27  0 {vdd}
Vt26  therm26  0 {vdd}
Vt25  therm25  0 {vdd}
Vt24  therm24  0 {vdd}
Vt23  therm23  0 {vdd}
Vt22  therm22  0 {vdd}
Vt21  therm21  0 {vdd}
Vt20  therm20  0 {vdd}
Vt19  therm19  0 {vdd}
Vt18  therm18  0 {vdd}
Vt17  therm17  0 {vdd}
Vt16  therm16  0 {vdd}
Vt15  therm15  0 {vdd}
Vt14  therm14  0 {vdd}
Vt13  therm13  0 {vdd}
Vt12  therm12  0 {vdd}
Vt11  therm11  0 {vdd}
Vt10  therm10  0 {vdd}
Vt9   therm9   0 {vdd}
Vt8   therm8   0 {vdd}
Vt7   therm7   0 {vdd}
Vt6   therm6   0 {vdd}
Vt5   therm5   0 {vdd}
Vt4   therm4   0 {vdd}
Vt3   therm3   0 {vdd}
Vt2   therm2   0 {vdd}
Vt1   therm1   0 {vdd}
Vt0   therm0   0 {vdd}
Vbin3 bin3   0 0
Vbin2 bin2   0 0
Vbin1 bin1   0 0
Vbin0 bin0   0 0
Vr1  ratio1 0 {vdd}
Vr0  ratio0 0 0

xcore vdd 0 ref_in enable pump_enable range1 range0 band4 band3 band2 band1 band0
+ therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+ therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45
+ therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36
+ therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+ therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18
+ therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+ therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 ratio1 ratio0 clk_out early div pll_core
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
