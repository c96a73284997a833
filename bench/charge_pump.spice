Ovesta charge_pump testbench
* ============================================================================
* charge_pump.spice    Pump currents, match and charge per pulse
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vtail  = 0.7
.param upon   = 0
.param dnon   = 0
.param offset = 0
.param period = 8n
.param start  = 2n
.param kick   = 20n
.option method=trap

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* DC copy with tail held by a voltage source and static switch levels
* ----------------------------------------------------------------------------

vtdc   taildc  0  dc {vtail} ac 0
vupdc  updc    0  dc {vdd*upon}       ac 0
vupbdc upbdc   0  dc {vdd*(1-upon)}   ac 0
vdndc  dndc    0  dc {vdd*dnon}       ac 0
vdnbdc dnbdc   0  dc {vdd*(1-dnon)}   ac 0

* bias units, with series sources that read the bias-line admittance
ipbdc  pbdc    0       10u
xpudc  pbdc    pbdc    vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
vpbdc  pbdc    pbiasdc dc 0 ac 0
inbdc  vdd     nbdc    10u
xnudc  nbdc    nbdc    0   0   sg13_lv_nmos w=2u l=1u ng=1 m=1
vnbdc  nbdc    nbiasdc dc 0 ac 0

vcpdc  vdddc   0  {vdd}
xdc    vdddc 0 pbiasdc nbiasdc updc upbdc dndc dnbdc taildc charge_pump

* ----------------------------------------------------------------------------
* Transient copy A, driven by the pfd into the ring load
* ----------------------------------------------------------------------------

* The ring as seen from tail is 1.5 kOhm to vss in parallel with 0.3 pF,
* fed with 464 uA.
vref   ref_in  0  pulse(0 {vdd} {start}        50p 50p {period/2-50p} {period})
vdiv   div_in  0  pulse(0 {vdd} {start+offset} 50p 50p {period/2-50p} {period})
xbref  ref     ref_in vdd 0 sg13g2_buf_2
xbdiv  div     div_in vdd 0 sg13g2_buf_2
xpfd   vdd 0 vdd ref div up upb dn dnb pfd
.ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd}

ipba   pba     0    10u
xpua   pba     pba  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
inba   vdd     nba  10u
xnua   nba     nba  0   0   sg13_lv_nmos w=2u l=1u ng=1 m=1

vcpa   vdda    0    {vdd}
xpa    vdda 0 pba nba up upb dn dnb tpa charge_pump
vma    tpa     taila  0
rla    taila   0      1.5k
cla    taila   0      0.3p
ila    0       taila  464u

* ----------------------------------------------------------------------------
* Transient copy B, one 200 ps UP pulse from sources
* ----------------------------------------------------------------------------

* 50 ps edges through 1 kOhm, 200 ps wide at half swing
vupb   up_in   0  pulse(0 {vdd} {kick} 50p 50p 150p 1)
vupbb  upb_in  0  pulse({vdd} 0 {kick} 50p 50p 150p 1)
rupb   up_in   up_b   1k
rupbb  upb_in  upb_b  1k
vdnb   dn_b    0  0
vdnbb  dnb_b   0  {vdd}

ipbb   pbb     0    10u
xpub   pbb     pbb  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
inbb   vdd     nbb  10u
xnub   nbb     nbb  0   0   sg13_lv_nmos w=2u l=1u ng=1 m=1

vcpb   vddb    0    {vdd}
xpb    vddb 0 pbb nbb up_b upb_b dn_b dnb_b tpb charge_pump
vmb    tpb     tailb  0
rlb    tailb   0      1.5k
clb    tailb   0      0.3p
ilb    0       tailb  464u

.control

let failures = 0

* ----------------------------------------------------------------------------
* DC currents, match and dump tracking
* ----------------------------------------------------------------------------

set levels = ( 0.5 0.6 0.7 0.8 0.85 )
set tags   = ( v500 v600 v700 v800 v850 )
let count = 1
while count <= 5
  set level = $levels[$&count]
  set tag   = $tags[$&count]

  alterparam vtail = $level
  alterparam upon = 1
  alterparam dnon = 0
  reset
  op
  let current = i(vtdc) * 1e6
  set kept_up = $&current

  alterparam upon = 0
  alterparam dnon = 1
  reset
  op
  let up_current = $kept_up
  let dn_current = -i(vtdc) * 1e6
  let mismatch = 200 * (up_current - dn_current) / (up_current + dn_current)
  echo "up_ua_$tag = $&up_current"
  echo "dn_ua_$tag = $&dn_current"
  echo "mismatch_pct_$tag = $&mismatch"

  * both halves steered to the dump node
  alterparam dnon = 0
  reset
  op
  let dump_error = (v(xdc.dump) - v(taildc)) * 1e3
  echo "dump_error_mv_$tag = $&dump_error"

  let count = count + 1
end

* idle current at tail 0.7 V
alterparam vtail = 0.7
reset
op
let idle = -i(vcpdc) * 1e6
echo "idle_supply_ua = $&idle"

* ----------------------------------------------------------------------------
* Capacitance on the shared nets, idle, from the admittance at 10 MHz
* ----------------------------------------------------------------------------

alter @vtdc[acmag] = 1
ac lin 1 10meg 10meg
let c_tail = imag(-i(vtdc)) / (2 * pi * 1e7) * 1e15
echo "c_tail_ff = $&c_tail"
alter @vtdc[acmag] = 0

alter @vpbdc[acmag] = 1
ac lin 1 10meg 10meg
let c_pbias = imag(i(vpbdc) / v(pbiasdc)) / (2 * pi * 1e7) * 1e15
echo "c_pbias_ff = $&c_pbias"
alter @vpbdc[acmag] = 0

alter @vnbdc[acmag] = 1
ac lin 1 10meg 10meg
let c_nbias = imag(i(vnbdc) / v(nbiasdc)) / (2 * pi * 1e7) * 1e15
echo "c_nbias_ff = $&c_nbias"
alter @vnbdc[acmag] = 0

alter @vupdc[acmag] = 1
ac lin 1 10meg 10meg
let c_up = imag(-i(vupdc)) / (2 * pi * 1e7) * 1e15
echo "c_up_ff = $&c_up"
alter @vupdc[acmag] = 0

alter @vdndc[acmag] = 1
ac lin 1 10meg 10meg
let c_dn = imag(-i(vdndc)) / (2 * pi * 1e7) * 1e15
echo "c_dn_ff = $&c_dn"
alter @vdndc[acmag] = 0

* ----------------------------------------------------------------------------
* Charge per reset pulse, and around it, with the ring load
* ----------------------------------------------------------------------------

set offsets = ( -100p 0 100p )
set tags    = ( m100 0 p100 )
let count = 1
while count <= 3
  set shift = $offsets[$&count]
  set tag   = $tags[$&count]
  alterparam offset = $shift
  reset
  tran 1p 34n 0 2p

  * fourth reference cycle, after the dump node has settled
  let charge = 1
  meas tran charge integ i(vma) from=25n to=33n
  let supply = 1
  meas tran supply avg i(vcpa) from=25n to=33n
  let tail_mean = -1
  meas tran tail_mean avg v(taila) from=25n to=33n
  if charge = 1 or supply > 0 or tail_mean < 0
    let failures = failures + 1
  end
  let charge_fc = charge * 1e15
  let charge_ps = charge / 140u * 1e12
  echo "charge_fc_$tag = $&charge_fc"
  echo "charge_ps_$tag = $&charge_ps"

  if count = 2
    let supply_ua = -supply * 1e6
    let power_uw  = supply_ua * v(vdd)[0]
    echo "reset_charge_fc = $&charge_fc"
    echo "reset_charge_ps = $&charge_ps"
    echo "supply_ua = $&supply_ua"
    echo "power_uw = $&power_uw"
    echo "tail_v = $&tail_mean"

    * single UP pulse of copy B, integrated until tail has settled
    let pulse_charge = 1
    meas tran pulse_charge integ i(vmb) from=19.5n to=27.5n
    if pulse_charge = 1
      let failures = failures + 1
    end
    let pulse_fc = pulse_charge * 1e15
    let pulse_ratio = pulse_charge / (140u * 200p)
    echo "up_pulse_fc = $&pulse_fc"
    echo "up_pulse_ideal_fc = 28"
    echo "up_pulse_ratio = $&pulse_ratio"
  end

  let count = count + 1
end

echo "measure_failures = $&failures"
.endc

.end
