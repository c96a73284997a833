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
+ msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+ lsb5 lsb4 lsb3 lsb2 lsb1 lsb0
+ ratio1 ratio0 clk_out div_raw

xbias     vdd vss enable range1 range0 pbias nbias nbuffer bias
xdac      vdd vss pbias
+         msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+         lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 tail current_dac
xpump     vdd vss pbias nbias up upb dn dnb tail charge_pump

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
xw_msb14   msb14   vss cparasitic c=10f
xw_msb13   msb13   vss cparasitic c=10f
xw_msb12   msb12   vss cparasitic c=10f
xw_msb11   msb11   vss cparasitic c=10f
xw_msb10   msb10   vss cparasitic c=10f
xw_msb9    msb9    vss cparasitic c=10f
xw_msb8    msb8    vss cparasitic c=10f
xw_msb7    msb7    vss cparasitic c=10f
xw_msb6    msb6    vss cparasitic c=10f
xw_msb5    msb5    vss cparasitic c=10f
xw_msb4    msb4    vss cparasitic c=10f
xw_msb3    msb3    vss cparasitic c=10f
xw_msb2    msb2    vss cparasitic c=10f
xw_msb1    msb1    vss cparasitic c=10f
xw_msb0    msb0    vss cparasitic c=10f
xw_lsb5    lsb5    vss cparasitic c=10f
xw_lsb4    lsb4    vss cparasitic c=10f
xw_lsb3    lsb3    vss cparasitic c=10f
xw_lsb2    lsb2    vss cparasitic c=10f
xw_lsb1    lsb1    vss cparasitic c=10f
xw_lsb0    lsb0    vss cparasitic c=10f

.ends pll_oscillator

* ----------------------------------------------------------------------------
* Core: oscillator, detectors and the kit buffers on ref and div
* ----------------------------------------------------------------------------

.subckt pll_core vdd vss ref_in enable pump_enable range1 range0
+ band4 band3 band2 band1 band0
+ msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+ lsb5 lsb4 lsb3 lsb2 lsb1 lsb0
+ ratio1 ratio0 clk_out early

xosc      vdd vss enable range1 range0 up upb dn dnb
+         band4 band3 band2 band1 band0
+         msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+         lsb5 lsb4 lsb3 lsb2 lsb1 lsb0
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

* the logic sits 100 um away
xw_early   early   vss cparasitic c=10f
xw_pumpen  pump_enable vss cparasitic c=10f

.ends pll_core
