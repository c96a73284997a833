Ovesta closed loop on behavioural blocks, integral path from the RTL
* ============================================================================
* loop_behavioural.spice    Closed loop on behavioural blocks
* ============================================================================
*
* Runs from build/behavioural (make behavioural). The oscillator, pump, DAC,
* PFD and sampler are behavioural, with the first-cut figures of the blocks;
* the integral path is the RTL under d_cosim.

.param vdd       = 1.2
.param tref      = 8n
.param ratio     = 8
.param ibase     = 400u
.param isegment  = 2u
.param ilsb      = 0.125u
.param icp       = 140u
.param fcentre   = 1e9
.param icentre   = 464u
.param alpha     = 0.8
.param rring     = 1.5k
.param ctail     = 0.3p
.param preset    = 512
.param tfirst    = 2.5n
.param lag       = 1n

* free-running frequency at the preset code, and the oscillator's starting
* phase that puts its first divided edge lag after the first reference edge
* (tfirst + lag must be under half a divided period, so that div starts low:
* the bridges would take a high start for a rising edge at t = 0)
.param ffree  = {fcentre * pwr((ibase + preset * ilsb) / icentre, alpha)}
.param phase0 = {1 - ffree * (tfirst + lag) / ratio}

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

Vref ref_source 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2 - 50p} {tref})
Rref ref_source ref 200
Cref ref 0 5f

* ----------------------------------------------------------------------------
* PFD and sampler
* ----------------------------------------------------------------------------

.model tobit    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop     d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model reset    d_and(rise_delay=120p fall_delay=10p)
.model pullup   d_pullup
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model tocode   dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

Aclocks [ref div] [dref ddiv] tobit
Aone    one pullup
Aup     one dref null clear dup null flop
Adn     one ddiv null clear ddn null flop
Aclear  [dup ddn] clear reset
Asample ddiv dref null null dearly null flop

* ----------------------------------------------------------------------------
* Integral path (RTL)
* ----------------------------------------------------------------------------

* d_cosim drives its outputs low at the operating point and runs Icarus only
* after the first step, so each line passes a latch that holds the preset
* (code 512: therm31 to therm0 high) until hold rises at 50 ps.
.model integral d_cosim simulation="ivlng" sim_args=["../rtl/integral_cosim.vvp"] delay=20p
.model low      d_dlatch(ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model high     d_dlatch(ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

Vhold hold 0 pwl(0 0 40p 0 50p {vdd})
Ahold_in [hold] [dhold] tobit
Artl [dref dearly]
+    [rtherm62 rtherm61 rtherm60 rtherm59 rtherm58 rtherm57 rtherm56 rtherm55
+     rtherm54 rtherm53 rtherm52 rtherm51 rtherm50 rtherm49 rtherm48 rtherm47
+     rtherm46 rtherm45 rtherm44 rtherm43 rtherm42 rtherm41 rtherm40 rtherm39
+     rtherm38 rtherm37 rtherm36 rtherm35 rtherm34 rtherm33 rtherm32 rtherm31
+     rtherm30 rtherm29 rtherm28 rtherm27 rtherm26 rtherm25 rtherm24 rtherm23
+     rtherm22 rtherm21 rtherm20 rtherm19 rtherm18 rtherm17 rtherm16 rtherm15
+     rtherm14 rtherm13 rtherm12 rtherm11 rtherm10 rtherm9 rtherm8 rtherm7
+     rtherm6 rtherm5 rtherm4 rtherm3 rtherm2 rtherm1 rtherm0 rbin3 rbin2
+     rbin1 rbin0] integral
Ahtherm62  rtherm62  dhold null null dtherm62  null low
Ahtherm61  rtherm61  dhold null null dtherm61  null low
Ahtherm60  rtherm60  dhold null null dtherm60  null low
Ahtherm59  rtherm59  dhold null null dtherm59  null low
Ahtherm58  rtherm58  dhold null null dtherm58  null low
Ahtherm57  rtherm57  dhold null null dtherm57  null low
Ahtherm56  rtherm56  dhold null null dtherm56  null low
Ahtherm55  rtherm55  dhold null null dtherm55  null low
Ahtherm54  rtherm54  dhold null null dtherm54  null low
Ahtherm53  rtherm53  dhold null null dtherm53  null low
Ahtherm52  rtherm52  dhold null null dtherm52  null low
Ahtherm51  rtherm51  dhold null null dtherm51  null low
Ahtherm50  rtherm50  dhold null null dtherm50  null low
Ahtherm49  rtherm49  dhold null null dtherm49  null low
Ahtherm48  rtherm48  dhold null null dtherm48  null low
Ahtherm47  rtherm47  dhold null null dtherm47  null low
Ahtherm46  rtherm46  dhold null null dtherm46  null low
Ahtherm45  rtherm45  dhold null null dtherm45  null low
Ahtherm44  rtherm44  dhold null null dtherm44  null low
Ahtherm43  rtherm43  dhold null null dtherm43  null low
Ahtherm42  rtherm42  dhold null null dtherm42  null low
Ahtherm41  rtherm41  dhold null null dtherm41  null low
Ahtherm40  rtherm40  dhold null null dtherm40  null low
Ahtherm39  rtherm39  dhold null null dtherm39  null low
Ahtherm38  rtherm38  dhold null null dtherm38  null low
Ahtherm37  rtherm37  dhold null null dtherm37  null low
Ahtherm36  rtherm36  dhold null null dtherm36  null low
Ahtherm35  rtherm35  dhold null null dtherm35  null low
Ahtherm34  rtherm34  dhold null null dtherm34  null low
Ahtherm33  rtherm33  dhold null null dtherm33  null low
Ahtherm32  rtherm32  dhold null null dtherm32  null low
Ahtherm31  rtherm31  dhold null null dtherm31  null high
Ahtherm30  rtherm30  dhold null null dtherm30  null high
Ahtherm29  rtherm29  dhold null null dtherm29  null high
Ahtherm28  rtherm28  dhold null null dtherm28  null high
Ahtherm27  rtherm27  dhold null null dtherm27  null high
Ahtherm26  rtherm26  dhold null null dtherm26  null high
Ahtherm25  rtherm25  dhold null null dtherm25  null high
Ahtherm24  rtherm24  dhold null null dtherm24  null high
Ahtherm23  rtherm23  dhold null null dtherm23  null high
Ahtherm22  rtherm22  dhold null null dtherm22  null high
Ahtherm21  rtherm21  dhold null null dtherm21  null high
Ahtherm20  rtherm20  dhold null null dtherm20  null high
Ahtherm19  rtherm19  dhold null null dtherm19  null high
Ahtherm18  rtherm18  dhold null null dtherm18  null high
Ahtherm17  rtherm17  dhold null null dtherm17  null high
Ahtherm16  rtherm16  dhold null null dtherm16  null high
Ahtherm15  rtherm15  dhold null null dtherm15  null high
Ahtherm14  rtherm14  dhold null null dtherm14  null high
Ahtherm13  rtherm13  dhold null null dtherm13  null high
Ahtherm12  rtherm12  dhold null null dtherm12  null high
Ahtherm11  rtherm11  dhold null null dtherm11  null high
Ahtherm10  rtherm10  dhold null null dtherm10  null high
Ahtherm9   rtherm9   dhold null null dtherm9   null high
Ahtherm8   rtherm8   dhold null null dtherm8   null high
Ahtherm7   rtherm7   dhold null null dtherm7   null high
Ahtherm6   rtherm6   dhold null null dtherm6   null high
Ahtherm5   rtherm5   dhold null null dtherm5   null high
Ahtherm4   rtherm4   dhold null null dtherm4   null high
Ahtherm3   rtherm3   dhold null null dtherm3   null high
Ahtherm2   rtherm2   dhold null null dtherm2   null high
Ahtherm1   rtherm1   dhold null null dtherm1   null high
Ahtherm0   rtherm0   dhold null null dtherm0   null high
Ahbin3     rbin3     dhold null null dbin3     null low
Ahbin2     rbin2     dhold null null dbin2     null low
Ahbin1     rbin1     dhold null null dbin1     null low
Ahbin0     rbin0     dhold null null dbin0     null low
Acode [dtherm62 dtherm61 dtherm60 dtherm59 dtherm58 dtherm57 dtherm56 dtherm55
+      dtherm54 dtherm53 dtherm52 dtherm51 dtherm50 dtherm49 dtherm48 dtherm47
+      dtherm46 dtherm45 dtherm44 dtherm43 dtherm42 dtherm41 dtherm40 dtherm39
+      dtherm38 dtherm37 dtherm36 dtherm35 dtherm34 dtherm33 dtherm32 dtherm31
+      dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23
+      dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16 dtherm15
+      dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7
+      dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dbin3 dbin2
+      dbin1 dbin0]
+     [therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+      therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45
+      therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36
+      therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+      therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18
+      therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+      therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3
+      bin2 bin1 bin0] tocode

* ----------------------------------------------------------------------------
* Tail current: base, DAC and pump
* ----------------------------------------------------------------------------

Bdac 0 tail I = {ibase}
+ + {isegment} * (v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4)
+               + v(therm5) + v(therm6) + v(therm7) + v(therm8) + v(therm9)
+               + v(therm10) + v(therm11) + v(therm12) + v(therm13)
+               + v(therm14) + v(therm15) + v(therm16) + v(therm17)
+               + v(therm18) + v(therm19) + v(therm20) + v(therm21)
+               + v(therm22) + v(therm23) + v(therm24) + v(therm25)
+               + v(therm26) + v(therm27) + v(therm28) + v(therm29)
+               + v(therm30) + v(therm31) + v(therm32) + v(therm33)
+               + v(therm34) + v(therm35) + v(therm36) + v(therm37)
+               + v(therm38) + v(therm39) + v(therm40) + v(therm41)
+               + v(therm42) + v(therm43) + v(therm44) + v(therm45)
+               + v(therm46) + v(therm47) + v(therm48) + v(therm49)
+               + v(therm50) + v(therm51) + v(therm52) + v(therm53)
+               + v(therm54) + v(therm55) + v(therm56) + v(therm57)
+               + v(therm58) + v(therm59) + v(therm60) + v(therm61)
+               + v(therm62))
+ + {ilsb} * (8 * v(bin3) + 4 * v(bin2) + 2 * v(bin1) + v(bin0))

Apump [dup ddn] [up dn] toanalog
Bpump 0 tail I = {icp} * (v(up) - v(dn))

* ----------------------------------------------------------------------------
* Oscillator and divider
* ----------------------------------------------------------------------------

* the ring as its tail sees it, and its frequency as a power of its current
Rring  tail sense {rring}
Vsense sense 0 0
Ctail  tail 0 {ctail}

* phase in output cycles on a 1 nF integrator fed with f x 1 nA
Bphase 0 phase I = 1e-9 * {fcentre} * pwr(max(i(Vsense), 1e-6) / {icentre}, {alpha})
Cphase phase 0 1n
Bdiv   div 0 V = {vdd} / 2 * (1 + tanh(20 * sin(2 * pi * (v(phase) / {ratio} + {phase0}))))

.ic v(phase)=0 v(tail)={(ibase + preset * ilsb) * rring}
* The bridges into the PFD and sampler act on the time point after a crossing,
* so the step is kept at 2 ps to hold that error well under the sampler's.
.option method=trap
.tran 2p 1.2u 0 2p uic

.control
run
wrdata loop_behavioural.txt v(ref) v(div)
.endc

.end
