* ============================================================================
* pll_core.spice    Analog core of the Ovesta PLL
* ============================================================================
*
* Wire loads are cap_cpara estimates from the core floorplan (about 200 x 150 um,
* ring in the middle, DAC and pump on the tail side, divider, PFD and sampler
* beside the reference input), at 0.1 fF per um of wire. Range, band and ratio
* lines are static and carry none.

* ----------------------------------------------------------------------------
* Oscillator: tail sources, ring, buffers and divider
* ----------------------------------------------------------------------------

.subckt pll_oscillator vdd vss enable range1 range0 up upb dn dnb
+ band4 band3 band2 band1 band0
+ therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+ therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45
+ therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36
+ therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+ therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18
+ therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+ therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0
+ ratio1 ratio0 clk_out div_raw

xbias     vdd vss enable range1 range0 pbias nbias nbuffer bias
xdac      vdd vss pbias
+         therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55
+         therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47
+         therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39
+         therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31
+         therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+         therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+         therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+         therm6 therm5 therm4 therm3 therm2 therm1 therm0
+         bin3 bin2 bin1 bin0 dump tail current_dac
xpump     vdd vss pbias nbias up upb dn dnb dump tail charge_pump

xring     vdd vss tail band4 band3 band2 band1 band0 outp outn ring
xbufout   vdd vss nbuffer outp outn clk_out output_buffer
xbufdiv   vdd vss nbuffer outp outn clk_div output_buffer
xdivider  vdd vss clk_div ratio1 ratio0 div_raw divider

* tail is a 2 um strap of 40 um from the DAC and pump to the ring
xw_tail    tail    vss cparasitic c=8f

* ring outputs to the two buffers, 30 um; buffer to divider, 30 um
xw_outp    outp    vss cparasitic c=3f
xw_outn    outn    vss cparasitic c=3f
xw_clkdiv  clk_div vss cparasitic c=3f
xw_divraw  div_raw vss cparasitic c=1.5f

* bias lines cross the core, 150 um and 80 um, and 60 um to the buffers
xw_pbias   pbias   vss cparasitic c=15f
xw_nbias   nbias   vss cparasitic c=8f
xw_nbuffer nbuffer vss cparasitic c=6f

* logic sits 100 um away, so every DAC line carries 100 um
xw_therm62   therm62  vss cparasitic c=10f
xw_therm61   therm61  vss cparasitic c=10f
xw_therm60   therm60  vss cparasitic c=10f
xw_therm59   therm59  vss cparasitic c=10f
xw_therm58   therm58  vss cparasitic c=10f
xw_therm57   therm57  vss cparasitic c=10f
xw_therm56   therm56  vss cparasitic c=10f
xw_therm55   therm55  vss cparasitic c=10f
xw_therm54   therm54  vss cparasitic c=10f
xw_therm53   therm53  vss cparasitic c=10f
xw_therm52   therm52  vss cparasitic c=10f
xw_therm51   therm51  vss cparasitic c=10f
xw_therm50   therm50  vss cparasitic c=10f
xw_therm49   therm49  vss cparasitic c=10f
xw_therm48   therm48  vss cparasitic c=10f
xw_therm47   therm47  vss cparasitic c=10f
xw_therm46   therm46  vss cparasitic c=10f
xw_therm45   therm45  vss cparasitic c=10f
xw_therm44   therm44  vss cparasitic c=10f
xw_therm43   therm43  vss cparasitic c=10f
xw_therm42   therm42  vss cparasitic c=10f
xw_therm41   therm41  vss cparasitic c=10f
xw_therm40   therm40  vss cparasitic c=10f
xw_therm39   therm39  vss cparasitic c=10f
xw_therm38   therm38  vss cparasitic c=10f
xw_therm37   therm37  vss cparasitic c=10f
xw_therm36   therm36  vss cparasitic c=10f
xw_therm35   therm35  vss cparasitic c=10f
xw_therm34   therm34  vss cparasitic c=10f
xw_therm33   therm33  vss cparasitic c=10f
xw_therm32   therm32  vss cparasitic c=10f
xw_therm31   therm31  vss cparasitic c=10f
xw_therm30   therm30  vss cparasitic c=10f
xw_therm29   therm29  vss cparasitic c=10f
xw_therm28   therm28  vss cparasitic c=10f
xw_therm27   therm27  vss cparasitic c=10f
xw_therm26   therm26  vss cparasitic c=10f
xw_therm25   therm25  vss cparasitic c=10f
xw_therm24   therm24  vss cparasitic c=10f
xw_therm23   therm23  vss cparasitic c=10f
xw_therm22   therm22  vss cparasitic c=10f
xw_therm21   therm21  vss cparasitic c=10f
xw_therm20   therm20  vss cparasitic c=10f
xw_therm19   therm19  vss cparasitic c=10f
xw_therm18   therm18  vss cparasitic c=10f
xw_therm17   therm17  vss cparasitic c=10f
xw_therm16   therm16  vss cparasitic c=10f
xw_therm15   therm15  vss cparasitic c=10f
xw_therm14   therm14  vss cparasitic c=10f
xw_therm13   therm13  vss cparasitic c=10f
xw_therm12   therm12  vss cparasitic c=10f
xw_therm11   therm11  vss cparasitic c=10f
xw_therm10   therm10  vss cparasitic c=10f
xw_therm9    therm9   vss cparasitic c=10f
xw_therm8    therm8   vss cparasitic c=10f
xw_therm7    therm7   vss cparasitic c=10f
xw_therm6    therm6   vss cparasitic c=10f
xw_therm5    therm5   vss cparasitic c=10f
xw_therm4    therm4   vss cparasitic c=10f
xw_therm3    therm3   vss cparasitic c=10f
xw_therm2    therm2   vss cparasitic c=10f
xw_therm1    therm1   vss cparasitic c=10f
xw_therm0    therm0   vss cparasitic c=10f
xw_bin3      bin3     vss cparasitic c=10f
xw_bin2      bin2     vss cparasitic c=10f
xw_bin1      bin1     vss cparasitic c=10f
xw_bin0      bin0     vss cparasitic c=10f

.ends pll_oscillator

* ----------------------------------------------------------------------------
* Core: oscillator, detectors and the kit buffers on ref and div
* ----------------------------------------------------------------------------

.subckt pll_core vdd vss ref_in enable pump_enable range1 range0
+ band4 band3 band2 band1 band0
+ therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+ therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45
+ therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36
+ therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+ therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18
+ therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+ therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0
+ ratio1 ratio0 clk_out early div

xosc      vdd vss enable range1 range0 up upb dn dnb
+         band4 band3 band2 band1 band0
+         therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55
+         therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47
+         therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39
+         therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31
+         therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+         therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+         therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+         therm6 therm5 therm4 therm3 therm2 therm1 therm0
+         bin3 bin2 bin1 bin0
+         ratio1 ratio0 clk_out div_raw pll_oscillator

* buf_8 on both, whose larger first stage holds the skew under 3 ps with mismatch
xrefbuf   ref ref_in vdd vss sg13g2_buf_8
xdivbuf   div div_raw vdd vss sg13g2_buf_8
xpfd      vdd vss pump_enable ref div up upb dn dnb pfd
xsampler  vdd vss ref div early sampler

* ref and div run 60 um to the PFD and the sampler, side by side so that they match
xw_ref     ref     vss cparasitic c=6f
xw_div     div     vss cparasitic c=6f
xw_refin   ref_in  vss cparasitic c=2f

* PFD to pump, 30 um each
xw_up      up      vss cparasitic c=3f
xw_upb     upb     vss cparasitic c=3f
xw_dn      dn      vss cparasitic c=3f
xw_dnb     dnb     vss cparasitic c=3f

* the logic sits 100 um away, and takes early and the buffered div
xw_early   early   vss cparasitic c=10f
xw_divlog  div     vss cparasitic c=10f
xw_pumpen  pump_enable vss cparasitic c=10f

* dummy run on ref, so that both kit buffers keep equal loads
xw_refdum  ref     vss cparasitic c=10f

.ends pll_core
