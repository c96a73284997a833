* ============================================================================
* settle_core.spice    Core with a behavioural ring and divider
* ============================================================================

* ----------------------------------------------------------------------------
* Ring, output buffers and divider as one phase integrator
* ----------------------------------------------------------------------------

* The ring draws its fitted current from tail, and its frequency follows that
* current. Both curves are quadratics about the lock point, held to their end
* slopes outside the fitted span so that they never turn over. The divided
* phase is integrated as its departure from ratio x fref, in divided cycles on
* a 1 F capacitor, because a phase counted from zero would grow to hundreds of
* volts and lose its resolution in the solver's tolerances. The divided clock
* is a smooth function of that phase, so no bridge or gate adds a time step of
* jitter to its edges.
.subckt settle_oscillator vss tail div_raw
+ vmid=0.77 vlow=0.74 vhigh=0.80 imid=600u ione=2m itwo=0 ilow=500u ihigh=700u
+ fmid=1g fone=1.2e12 ftwo=0 ctail=400f fref=125meg ratio=8 high=0.5 sharp=70 vdd=1.2

* ring current, in mA on the node iring
Biring iring vss v = 1e3 * ({imid}
+   + {ione} * (min(max(v(tail), {vlow}), {vhigh}) - {vmid})
+   + {itwo} * (min(max(v(tail), {vlow}), {vhigh}) - {vmid})^2
+   + ({ione} + 2 * {itwo} * (min(max(v(tail), {vlow}), {vhigh}) - {vmid}))
+     * (v(tail) - min(max(v(tail), {vlow}), {vhigh})))
Bload tail vss i = 1e-3 * v(iring)
Cring tail vss {ctail}

* frequency less ratio x fref, in MHz on the node detune
Bdetune detune vss v = 1e-6 * ({fmid} - {ratio} * {fref}
+   + {fone} * (min(max(1e-3 * v(iring), {ilow}), {ihigh}) - {imid})
+   + {ftwo} * (min(max(1e-3 * v(iring), {ilow}), {ihigh}) - {imid})^2
+   + ({fone} + 2 * {ftwo} * (min(max(1e-3 * v(iring), {ilow}), {ihigh}) - {imid}))
+     * (1e-3 * v(iring) - min(max(1e-3 * v(iring), {ilow}), {ihigh})))

* divided phase departure, in divided cycles
Bphase vss dphase i = 1e6 * v(detune) / {ratio}
Cphase dphase vss 1
Rphase dphase vss 1e15

* divided clock, high for the fraction high of each divided cycle
Bdiv div_raw vss v = {vdd} / 2 * (1 + tanh({sharp}
+   * (cos(6.283185307179586 * (time * {fref} + v(dphase) - {high} / 2))
+      - cos(3.141592653589793 * {high})) / sin(3.141592653589793 * {high})))

.ends settle_oscillator

* ----------------------------------------------------------------------------
* Core: tail sources, detectors and the kit buffers on ref and div
* ----------------------------------------------------------------------------

* Wire loads are those of pll_core. The ring outputs, the divider's clock and
* the output buffers are inside the behavioural oscillator.
.subckt settle_core vdd vss ref_in enable pump_enable range1 range0
+ msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+ lsb5 lsb4 lsb3 lsb2 lsb1 lsb0
+ early tail div_raw div

xbias     vdd vss enable range1 range0 pbias nbias nbuffer bias
xdac      vdd vss pbias
+         msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0
+         lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 tail current_dac
xpump     vdd vss pbias nbias up upb dn dnb dump tail charge_pump

xrefbuf   ref ref_in vdd vss sg13g2_buf_2
xdivbuf   div div_raw vdd vss sg13g2_buf_2
xpfd      vdd vss pump_enable ref div up upb dn dnb pfd
xsampler  vdd vss ref div early sampler

* tail strap, divider output and bias lines
xw_tail    tail    vss cparasitic c=8f
xw_divraw  div_raw vss cparasitic c=1.5f
xw_pbias   pbias   vss cparasitic c=15f
xw_nbias   nbias   vss cparasitic c=8f
xw_nbuffer nbuffer vss cparasitic c=6f

* DAC lines from the logic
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

* detector inputs, pump lines and the logic's lines
xw_ref     ref     vss cparasitic c=6f
xw_div     div     vss cparasitic c=6f
xw_refin   ref_in  vss cparasitic c=2f
xw_up      up      vss cparasitic c=3f
xw_upb     upb     vss cparasitic c=3f
xw_dn      dn      vss cparasitic c=3f
xw_dnb     dnb     vss cparasitic c=3f
xw_early   early   vss cparasitic c=10f
xw_pumpen  pump_enable vss cparasitic c=10f

.ends settle_core
