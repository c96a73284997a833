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
+      [msb14_d msb13_d msb12_d msb11_d msb10_d msb9_d msb8_d msb7_d
+       msb6_d msb5_d msb4_d msb3_d msb2_d msb1_d msb0_d
+       lsb5_d lsb4_d lsb3_d lsb2_d lsb1_d lsb0_d] integral
.model integral d_cosim simulation="ivlng" sim_args=["build/rtl/cosim_check.vvp"] delay=20p

* ----------------------------------------------------------------------------
* Hold at the operating point
* ----------------------------------------------------------------------------

* d_cosim drives every output low at the operating point and reports the
* preset only after the first time step. Each line therefore passes a latch
* whose initial state is its preset bit and which opens at 50 ps.
* Preset 949 gives msb[13:0] high, msb[14] low and lsb[5:0] = 110101.
ahold14 msb14_d hold_d null null msb14_h null hold_low
ahold13 msb13_d hold_d null null msb13_h null hold_high
ahold12 msb12_d hold_d null null msb12_h null hold_high
ahold11 msb11_d hold_d null null msb11_h null hold_high
ahold10 msb10_d hold_d null null msb10_h null hold_high
ahold9  msb9_d  hold_d null null msb9_h  null hold_high
ahold8  msb8_d  hold_d null null msb8_h  null hold_high
ahold7  msb7_d  hold_d null null msb7_h  null hold_high
ahold6  msb6_d  hold_d null null msb6_h  null hold_high
ahold5  msb5_d  hold_d null null msb5_h  null hold_high
ahold4  msb4_d  hold_d null null msb4_h  null hold_high
ahold3  msb3_d  hold_d null null msb3_h  null hold_high
ahold2  msb2_d  hold_d null null msb2_h  null hold_high
ahold1  msb1_d  hold_d null null msb1_h  null hold_high
ahold0  msb0_d  hold_d null null msb0_h  null hold_high
aholdl5 lsb5_d  hold_d null null lsb5_h  null hold_high
aholdl4 lsb4_d  hold_d null null lsb4_h  null hold_high
aholdl3 lsb3_d  hold_d null null lsb3_h  null hold_low
aholdl2 lsb2_d  hold_d null null lsb2_h  null hold_high
aholdl1 lsb1_d  hold_d null null lsb1_h  null hold_low
aholdl0 lsb0_d  hold_d null null lsb0_h  null hold_high

.model hold_low  d_dlatch ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+                         rise_delay=1p fall_delay=1p
.model hold_high d_dlatch ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+                         rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* DAC lines
* ----------------------------------------------------------------------------

aout [msb14_h msb13_h msb12_h msb11_h msb10_h msb9_h msb8_h msb7_h
+     msb6_h msb5_h msb4_h msb3_h msb2_h msb1_h msb0_h
+     lsb5_h lsb4_h lsb3_h lsb2_h lsb1_h lsb0_h]
+    [msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+     lsb5 lsb4 lsb3 lsb2 lsb1 lsb0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* 10 fF stands in for each switch driver's input.
cmsb14 msb14 0 10f
cmsb13 msb13 0 10f
cmsb12 msb12 0 10f
cmsb11 msb11 0 10f
cmsb10 msb10 0 10f
cmsb9  msb9  0 10f
cmsb8  msb8  0 10f
cmsb7  msb7  0 10f
cmsb6  msb6  0 10f
cmsb5  msb5  0 10f
cmsb4  msb4  0 10f
cmsb3  msb3  0 10f
cmsb2  msb2  0 10f
cmsb1  msb1  0 10f
cmsb0  msb0  0 10f
clsb5  lsb5  0 10f
clsb4  lsb4  0 10f
clsb3  lsb3  0 10f
clsb2  lsb2  0 10f
clsb1  lsb1  0 10f
clsb0  lsb0  0 10f

.option method=trap

.control
set num_threads=1
tran 10p 2610n 0 40p

* ----------------------------------------------------------------------------
* Code from the analog lines
* ----------------------------------------------------------------------------

let half = 0.6
let thermometer = (v(msb0) gt half) + (v(msb1) gt half) + (v(msb2) gt half)
+ + (v(msb3) gt half) + (v(msb4) gt half) + (v(msb5) gt half) + (v(msb6) gt half)
+ + (v(msb7) gt half) + (v(msb8) gt half) + (v(msb9) gt half) + (v(msb10) gt half)
+ + (v(msb11) gt half) + (v(msb12) gt half) + (v(msb13) gt half) + (v(msb14) gt half)
let binary = 32 * (v(lsb5) gt half) + 16 * (v(lsb4) gt half) + 8 * (v(lsb3) gt half)
+ + 4 * (v(lsb2) gt half) + 2 * (v(lsb1) gt half) + (v(lsb0) gt half)
let code = 64 * thermometer + binary

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let code_t0 = code[0]
let msb14_t0 = v(msb14)[0]
let msb13_t0 = v(msb13)[0]
let lsb0_t0 = v(lsb0)[0]
let lsb1_t0 = v(lsb1)[0]
print code_t0 msb14_t0 msb13_t0 lsb1_t0 lsb0_t0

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
