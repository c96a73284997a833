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
.param isegment  = 8u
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
* (code 512: msb7 to msb0 high) until hold rises at 50 ps.
.model integral d_cosim simulation="ivlng" sim_args=["../rtl/integral_cosim.vvp"] delay=20p
.model low      d_dlatch(ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model high     d_dlatch(ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

Vhold hold 0 pwl(0 0 40p 0 50p {vdd})
Ahold_in [hold] [dhold] tobit
Artl [dref dearly]
+    [rm14 rm13 rm12 rm11 rm10 rm9 rm8 rm7 rm6 rm5 rm4 rm3 rm2 rm1 rm0
+     rl5 rl4 rl3 rl2 rl1 rl0] integral
Ahm14 rm14 dhold null null dm14 null low
Ahm13 rm13 dhold null null dm13 null low
Ahm12 rm12 dhold null null dm12 null low
Ahm11 rm11 dhold null null dm11 null low
Ahm10 rm10 dhold null null dm10 null low
Ahm9  rm9  dhold null null dm9  null low
Ahm8  rm8  dhold null null dm8  null low
Ahm7  rm7  dhold null null dm7  null high
Ahm6  rm6  dhold null null dm6  null high
Ahm5  rm5  dhold null null dm5  null high
Ahm4  rm4  dhold null null dm4  null high
Ahm3  rm3  dhold null null dm3  null high
Ahm2  rm2  dhold null null dm2  null high
Ahm1  rm1  dhold null null dm1  null high
Ahm0  rm0  dhold null null dm0  null high
Ahl5  rl5  dhold null null dl5  null low
Ahl4  rl4  dhold null null dl4  null low
Ahl3  rl3  dhold null null dl3  null low
Ahl2  rl2  dhold null null dl2  null low
Ahl1  rl1  dhold null null dl1  null low
Ahl0  rl0  dhold null null dl0  null low
Acode [dm14 dm13 dm12 dm11 dm10 dm9 dm8 dm7 dm6 dm5 dm4 dm3 dm2 dm1 dm0
+      dl5 dl4 dl3 dl2 dl1 dl0]
+     [m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+      l5 l4 l3 l2 l1 l0] tocode

* ----------------------------------------------------------------------------
* Tail current: base, DAC and pump
* ----------------------------------------------------------------------------

Bdac 0 tail I = {ibase}
+ + {isegment} * (v(m14) + v(m13) + v(m12) + v(m11) + v(m10) + v(m9) + v(m8)
+               + v(m7) + v(m6) + v(m5) + v(m4) + v(m3) + v(m2) + v(m1) + v(m0))
+ + {ilsb} * (32 * v(l5) + 16 * v(l4) + 8 * v(l3) + 4 * v(l2) + 2 * v(l1) + v(l0))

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
