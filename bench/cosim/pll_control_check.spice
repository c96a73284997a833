Control logic wrapper under d_cosim
* ============================================================================
* pll_control_check.spice    Control logic wrapper under ngspice d_cosim
* ============================================================================

* Needs build/rtl/pll_control_check.vvp from make rtl-control-cosim-check,
* which compiles the wrapper with range 1, band 12, code 700, gear 5, N = 8.

.param vdd    = 1.2
.param period = 8n

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The divided clock lags on every edge, so the code climbs by 1/32 LSB a
* cycle in gear 5: 6.25 codes over 200 edges.
vref   ref   0 pulse(0 {vdd} 4n 50p 50p {period/2 - 50p} {period})
vearly early 0 0
vdiv   div   0 0

ain [ref early div] [ref_d early_d div_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

alogic [ref_d early_d div_d]
+      [msb14_d msb13_d msb12_d msb11_d msb10_d msb9_d msb8_d msb7_d
+       msb6_d msb5_d msb4_d msb3_d msb2_d msb1_d msb0_d
+       lsb5_d lsb4_d lsb3_d lsb2_d lsb1_d lsb0_d
+       pump_d band4_d band3_d band2_d band1_d band0_d range1_d range0_d locked_d] control
.model control d_cosim simulation="ivlng" sim_args=["build/rtl/pll_control_check.vvp"] delay=20p

aout [msb14_d msb13_d msb12_d msb11_d msb10_d msb9_d msb8_d msb7_d
+     msb6_d msb5_d msb4_d msb3_d msb2_d msb1_d msb0_d
+     lsb5_d lsb4_d lsb3_d lsb2_d lsb1_d lsb0_d
+     pump_d band4_d band3_d band2_d band1_d band0_d range1_d range0_d locked_d]
+    [msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+     lsb5 lsb4 lsb3 lsb2 lsb1 lsb0
+     pump_enable band4 band3 band2 band1 band0 range1 range0 locked] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.option method=trap

.control
set num_threads=1
tran 10p 1610n 0 40p

* ----------------------------------------------------------------------------
* Lines as numbers
* ----------------------------------------------------------------------------

let half = 0.6
let thermometer = (v(msb0) gt half) + (v(msb1) gt half) + (v(msb2) gt half)
+ + (v(msb3) gt half) + (v(msb4) gt half) + (v(msb5) gt half) + (v(msb6) gt half)
+ + (v(msb7) gt half) + (v(msb8) gt half) + (v(msb9) gt half) + (v(msb10) gt half)
+ + (v(msb11) gt half) + (v(msb12) gt half) + (v(msb13) gt half) + (v(msb14) gt half)
let binary = 32 * (v(lsb5) gt half) + 16 * (v(lsb4) gt half) + 8 * (v(lsb3) gt half)
+ + 4 * (v(lsb2) gt half) + 2 * (v(lsb1) gt half) + (v(lsb0) gt half)
let code = 64 * thermometer + binary
let band = 16 * (v(band4) gt half) + 8 * (v(band3) gt half) + 4 * (v(band2) gt half)
+ + 2 * (v(band1) gt half) + (v(band0) gt half)
let range = 2 * (v(range1) gt half) + (v(range0) gt half)
let pump = v(pump_enable) gt half

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

meas tran code_before_edge0 find code at=3n
meas tran band_before_edge0 find band at=3n
meas tran range_before_edge0 find range at=3n
meas tran pump_before_edge0 find pump at=3n
meas tran code_after_edge200 find code at=1605.025n
meas tran pump_after_edge200 find pump at=1605.025n
meas tran locked_max max v(locked)

* The mean step over 200 lagging edges is 6.25 codes, so 706 reads gear 5
* and a move to gear 8 would read 700.
let misses = abs(code_before_edge0 - 700) + abs(band_before_edge0 - 12)
+ + abs(range_before_edge0 - 1) + abs(pump_before_edge0 - 1)
+ + abs(code_after_edge200 - 706) + abs(pump_after_edge200 - 1)
if misses lt 0.5
  echo "pll_control_check = PASS"
else
  echo "pll_control_check = FAIL"
end
.endc

.end
