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
+      [therm62_d therm61_d therm60_d therm59_d therm58_d therm57_d therm56_d
+       therm55_d therm54_d therm53_d therm52_d therm51_d therm50_d therm49_d
+       therm48_d therm47_d therm46_d therm45_d therm44_d therm43_d therm42_d
+       therm41_d therm40_d therm39_d therm38_d therm37_d therm36_d therm35_d
+       therm34_d therm33_d therm32_d therm31_d therm30_d therm29_d therm28_d
+       therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d
+       therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d
+       therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+       therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d bin3_d
+       bin2_d bin1_d bin0_d pump_d band4_d band3_d band2_d band1_d band0_d
+       range1_d range0_d locked_d] control
.model control d_cosim simulation="ivlng" sim_args=["build/rtl/pll_control_check.vvp"] delay=20p

aout [therm62_d therm61_d therm60_d therm59_d therm58_d therm57_d therm56_d
+     therm55_d therm54_d therm53_d therm52_d therm51_d therm50_d therm49_d
+     therm48_d therm47_d therm46_d therm45_d therm44_d therm43_d therm42_d
+     therm41_d therm40_d therm39_d therm38_d therm37_d therm36_d therm35_d
+     therm34_d therm33_d therm32_d therm31_d therm30_d therm29_d therm28_d
+     therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d
+     therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d
+     therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+     therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d bin3_d
+     bin2_d bin1_d bin0_d pump_d band4_d band3_d band2_d band1_d band0_d
+     range1_d range0_d locked_d]
+    [therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+     therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45
+     therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36
+     therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+     therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18
+     therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+     therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2
+     bin1 bin0 pump_enable band4 band3 band2 band1 band0 range1 range0 locked] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.option method=trap

.control
set num_threads=1
tran 10p 1610n 0 40p

* ----------------------------------------------------------------------------
* Lines as numbers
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
