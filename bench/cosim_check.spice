Integral path wrapper under d_cosim
* ============================================================================
* cosim_check.spice    Integral path wrapper under ngspice d_cosim
* ============================================================================

* Needs build/rtl/cosim_check.vvp from make -f rtl.mk rtl-cosim-check, which
* compiles the wrapper with PRESET_CODE=949 and GAIN_K=2.

.param vdd    = 1.2
.param period = 8n

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Rising edges cross mid-supply at 4.025 ns + n * 8 ns. The divided clock
* lags until just after edge 320 and leads from then on. From preset 949 the
* code reaches full scale after 296 up steps with the error register at zero,
* so the first down step shows in the code at once.
vref   ref   0 pulse(0 {vdd} 4n 50p 50p {period/2 - 50p} {period})
vearly early 0 pulse(0 {vdd} 2564.5n 50p 50p 1u 2u)
vhold  hold  0 pwl(0 0 40p 0 50p {vdd})

ain [ref early hold] [ref_d early_d hold_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Integral path
* ----------------------------------------------------------------------------

alogic [ref_d early_d]
+      [therm62_d therm61_d therm60_d therm59_d therm58_d therm57_d therm56_d
+       therm55_d therm54_d therm53_d therm52_d therm51_d therm50_d therm49_d
+       therm48_d therm47_d therm46_d therm45_d therm44_d therm43_d therm42_d
+       therm41_d therm40_d therm39_d therm38_d therm37_d therm36_d therm35_d
+       therm34_d therm33_d therm32_d therm31_d therm30_d therm29_d therm28_d
+       therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d
+       therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d
+       therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+       therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d bin3_d
+       bin2_d bin1_d bin0_d] integral
.model integral d_cosim simulation="ivlng" sim_args=["build/rtl/cosim_check.vvp"] delay=20p

* ----------------------------------------------------------------------------
* Hold at the operating point
* ----------------------------------------------------------------------------

* d_cosim drives every output low at the operating point and reports the
* preset only after the first time step. Each line therefore passes a latch
* whose initial state is its preset bit and which opens at 50 ps.
* Preset 949 gives therm[58:0] high, therm[62:59] low and bin[3:0] = 0101.
ahold_therm62  therm62_d  hold_d null null therm62_h  null hold_low
ahold_therm61  therm61_d  hold_d null null therm61_h  null hold_low
ahold_therm60  therm60_d  hold_d null null therm60_h  null hold_low
ahold_therm59  therm59_d  hold_d null null therm59_h  null hold_low
ahold_therm58  therm58_d  hold_d null null therm58_h  null hold_high
ahold_therm57  therm57_d  hold_d null null therm57_h  null hold_high
ahold_therm56  therm56_d  hold_d null null therm56_h  null hold_high
ahold_therm55  therm55_d  hold_d null null therm55_h  null hold_high
ahold_therm54  therm54_d  hold_d null null therm54_h  null hold_high
ahold_therm53  therm53_d  hold_d null null therm53_h  null hold_high
ahold_therm52  therm52_d  hold_d null null therm52_h  null hold_high
ahold_therm51  therm51_d  hold_d null null therm51_h  null hold_high
ahold_therm50  therm50_d  hold_d null null therm50_h  null hold_high
ahold_therm49  therm49_d  hold_d null null therm49_h  null hold_high
ahold_therm48  therm48_d  hold_d null null therm48_h  null hold_high
ahold_therm47  therm47_d  hold_d null null therm47_h  null hold_high
ahold_therm46  therm46_d  hold_d null null therm46_h  null hold_high
ahold_therm45  therm45_d  hold_d null null therm45_h  null hold_high
ahold_therm44  therm44_d  hold_d null null therm44_h  null hold_high
ahold_therm43  therm43_d  hold_d null null therm43_h  null hold_high
ahold_therm42  therm42_d  hold_d null null therm42_h  null hold_high
ahold_therm41  therm41_d  hold_d null null therm41_h  null hold_high
ahold_therm40  therm40_d  hold_d null null therm40_h  null hold_high
ahold_therm39  therm39_d  hold_d null null therm39_h  null hold_high
ahold_therm38  therm38_d  hold_d null null therm38_h  null hold_high
ahold_therm37  therm37_d  hold_d null null therm37_h  null hold_high
ahold_therm36  therm36_d  hold_d null null therm36_h  null hold_high
ahold_therm35  therm35_d  hold_d null null therm35_h  null hold_high
ahold_therm34  therm34_d  hold_d null null therm34_h  null hold_high
ahold_therm33  therm33_d  hold_d null null therm33_h  null hold_high
ahold_therm32  therm32_d  hold_d null null therm32_h  null hold_high
ahold_therm31  therm31_d  hold_d null null therm31_h  null hold_high
ahold_therm30  therm30_d  hold_d null null therm30_h  null hold_high
ahold_therm29  therm29_d  hold_d null null therm29_h  null hold_high
ahold_therm28  therm28_d  hold_d null null therm28_h  null hold_high
ahold_therm27  therm27_d  hold_d null null therm27_h  null hold_high
ahold_therm26  therm26_d  hold_d null null therm26_h  null hold_high
ahold_therm25  therm25_d  hold_d null null therm25_h  null hold_high
ahold_therm24  therm24_d  hold_d null null therm24_h  null hold_high
ahold_therm23  therm23_d  hold_d null null therm23_h  null hold_high
ahold_therm22  therm22_d  hold_d null null therm22_h  null hold_high
ahold_therm21  therm21_d  hold_d null null therm21_h  null hold_high
ahold_therm20  therm20_d  hold_d null null therm20_h  null hold_high
ahold_therm19  therm19_d  hold_d null null therm19_h  null hold_high
ahold_therm18  therm18_d  hold_d null null therm18_h  null hold_high
ahold_therm17  therm17_d  hold_d null null therm17_h  null hold_high
ahold_therm16  therm16_d  hold_d null null therm16_h  null hold_high
ahold_therm15  therm15_d  hold_d null null therm15_h  null hold_high
ahold_therm14  therm14_d  hold_d null null therm14_h  null hold_high
ahold_therm13  therm13_d  hold_d null null therm13_h  null hold_high
ahold_therm12  therm12_d  hold_d null null therm12_h  null hold_high
ahold_therm11  therm11_d  hold_d null null therm11_h  null hold_high
ahold_therm10  therm10_d  hold_d null null therm10_h  null hold_high
ahold_therm9   therm9_d   hold_d null null therm9_h   null hold_high
ahold_therm8   therm8_d   hold_d null null therm8_h   null hold_high
ahold_therm7   therm7_d   hold_d null null therm7_h   null hold_high
ahold_therm6   therm6_d   hold_d null null therm6_h   null hold_high
ahold_therm5   therm5_d   hold_d null null therm5_h   null hold_high
ahold_therm4   therm4_d   hold_d null null therm4_h   null hold_high
ahold_therm3   therm3_d   hold_d null null therm3_h   null hold_high
ahold_therm2   therm2_d   hold_d null null therm2_h   null hold_high
ahold_therm1   therm1_d   hold_d null null therm1_h   null hold_high
ahold_therm0   therm0_d   hold_d null null therm0_h   null hold_high
ahold_bin3     bin3_d     hold_d null null bin3_h     null hold_low
ahold_bin2     bin2_d     hold_d null null bin2_h     null hold_high
ahold_bin1     bin1_d     hold_d null null bin1_h     null hold_low
ahold_bin0     bin0_d     hold_d null null bin0_h     null hold_high

.model hold_low  d_dlatch ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+                         rise_delay=1p fall_delay=1p
.model hold_high d_dlatch ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+                         rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* DAC lines
* ----------------------------------------------------------------------------

aout [therm62_h therm61_h therm60_h therm59_h therm58_h therm57_h therm56_h
+     therm55_h therm54_h therm53_h therm52_h therm51_h therm50_h therm49_h
+     therm48_h therm47_h therm46_h therm45_h therm44_h therm43_h therm42_h
+     therm41_h therm40_h therm39_h therm38_h therm37_h therm36_h therm35_h
+     therm34_h therm33_h therm32_h therm31_h therm30_h therm29_h therm28_h
+     therm27_h therm26_h therm25_h therm24_h therm23_h therm22_h therm21_h
+     therm20_h therm19_h therm18_h therm17_h therm16_h therm15_h therm14_h
+     therm13_h therm12_h therm11_h therm10_h therm9_h therm8_h therm7_h
+     therm6_h therm5_h therm4_h therm3_h therm2_h therm1_h therm0_h bin3_h
+     bin2_h bin1_h bin0_h]
+    [therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+     therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45
+     therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36
+     therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+     therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18
+     therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+     therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2
+     bin1 bin0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* 10 fF stands in for each switch driver's input.
ctherm62  therm62  0 10f
ctherm61  therm61  0 10f
ctherm60  therm60  0 10f
ctherm59  therm59  0 10f
ctherm58  therm58  0 10f
ctherm57  therm57  0 10f
ctherm56  therm56  0 10f
ctherm55  therm55  0 10f
ctherm54  therm54  0 10f
ctherm53  therm53  0 10f
ctherm52  therm52  0 10f
ctherm51  therm51  0 10f
ctherm50  therm50  0 10f
ctherm49  therm49  0 10f
ctherm48  therm48  0 10f
ctherm47  therm47  0 10f
ctherm46  therm46  0 10f
ctherm45  therm45  0 10f
ctherm44  therm44  0 10f
ctherm43  therm43  0 10f
ctherm42  therm42  0 10f
ctherm41  therm41  0 10f
ctherm40  therm40  0 10f
ctherm39  therm39  0 10f
ctherm38  therm38  0 10f
ctherm37  therm37  0 10f
ctherm36  therm36  0 10f
ctherm35  therm35  0 10f
ctherm34  therm34  0 10f
ctherm33  therm33  0 10f
ctherm32  therm32  0 10f
ctherm31  therm31  0 10f
ctherm30  therm30  0 10f
ctherm29  therm29  0 10f
ctherm28  therm28  0 10f
ctherm27  therm27  0 10f
ctherm26  therm26  0 10f
ctherm25  therm25  0 10f
ctherm24  therm24  0 10f
ctherm23  therm23  0 10f
ctherm22  therm22  0 10f
ctherm21  therm21  0 10f
ctherm20  therm20  0 10f
ctherm19  therm19  0 10f
ctherm18  therm18  0 10f
ctherm17  therm17  0 10f
ctherm16  therm16  0 10f
ctherm15  therm15  0 10f
ctherm14  therm14  0 10f
ctherm13  therm13  0 10f
ctherm12  therm12  0 10f
ctherm11  therm11  0 10f
ctherm10  therm10  0 10f
ctherm9   therm9   0 10f
ctherm8   therm8   0 10f
ctherm7   therm7   0 10f
ctherm6   therm6   0 10f
ctherm5   therm5   0 10f
ctherm4   therm4   0 10f
ctherm3   therm3   0 10f
ctherm2   therm2   0 10f
ctherm1   therm1   0 10f
ctherm0   therm0   0 10f
cbin3     bin3     0 10f
cbin2     bin2     0 10f
cbin1     bin1     0 10f
cbin0     bin0     0 10f

.option method=trap

.control
set num_threads=1
tran 10p 2610n 0 40p

* ----------------------------------------------------------------------------
* Code from the analog lines
* ----------------------------------------------------------------------------

let half = 0.6
let thermometer = 0 * time
let index = 0
while index < 63
  let thermometer = thermometer + (v(therm{$&index}) gt half)
  let index = index + 1
end
let binary = 8 * (v(bin3) gt half) + 4 * (v(bin2) gt half) + 2 * (v(bin1) gt half)
+ + (v(bin0) gt half)
let code = 16 * thermometer + binary

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let code_t0 = code[0]
let therm59_t0 = v(therm59)[0]
let therm58_t0 = v(therm58)[0]
let bin1_t0 = v(bin1)[0]
let bin0_t0 = v(bin0)[0]
print code_t0 therm59_t0 therm58_t0 bin1_t0 bin0_t0

meas tran code_before_edge0 find code at=3n
meas tran code_after_edge100 find code at=805.025n
meas tran code_after_edge300 find code at=2405.025n
meas tran code_after_edge320 find code at=2565.025n
meas tran code_after_edge321 find code at=2573.025n
meas tran code_after_edge322 find code at=2581.025n
meas tran code_after_edge323 find code at=2589.025n

* The decision is made at edge 320, so the first move of the code is counted
* in reference edges from there.
meas tran code_move when code=1022.5 fall=1 from=2400n
let edge320 = 4.025n + 320 * 8n
let decision_to_code_edges = floor((code_move - edge320) / 8n)
let move_after_edge_ps = (code_move - edge320 - decision_to_code_edges * 8n) * 1e12
print decision_to_code_edges move_after_edge_ps

* The figures are read back by interpolation, so they are compared within
* half an LSB.
let misses = abs(code_t0 - 949) + abs(code_before_edge0 - 949)
+ + abs(code_after_edge300 - 1023) + abs(code_after_edge321 - 1023)
+ + abs(code_after_edge322 - 1022) + abs(decision_to_code_edges - 2)
if misses lt 0.5
  echo "cosim_check = PASS"
else
  echo "cosim_check = FAIL"
end
.endc

.end
