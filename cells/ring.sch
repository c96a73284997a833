v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring.sch    Three-stage current-starved ring with capacitor bank
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -600 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 -720 0 1 {name=p2 lab=vss}
C {iopin.sym} -600 -680 0 1 {name=p3 lab=tail}
C {ipin.sym} -600 -640 0 0 {name=p4 lab=band[4]}
C {ipin.sym} -600 -620 0 0 {name=p5 lab=band[3]}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=band[2]}
C {ipin.sym} -600 -580 0 0 {name=p7 lab=band[1]}
C {ipin.sym} -600 -560 0 0 {name=p8 lab=band[0]}
C {opin.sym} -500 -660 0 0 {name=p9 lab=outp}
C {opin.sym} -500 -620 0 0 {name=p10 lab=outn}
T {one pin per band bit, because ngspice drops the port after the comma list that a bus pin writes on the .subckt line} -600 -540 0 0 0.2 0.2 {}
T {vdd has no load in this cell. The stages run from tail alone.} -600 -520 0 0 0.2 0.2 {}
T {Stages (index 0 drives a, 1 drives b, 2 drives out)} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1[2:0] l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum length, because at 0.26 um the ring stays below 1.1 GHz with tail at 0.8 V} -40 -500 0 0 0.2 0.2 {}
T {bulk on tail to avoid body effect} -40 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=bp,ap,outp}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=outp,bp,ap}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2[2:0] l=0.2u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.2 um, because at 0.26 um tail rises faster with current and the top bands span only 19.8%} -40 -130 0 0 0.2 0.2 {}
T {6.4 um holds tail near 0.73 V at 528 uA} -40 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=outp,bp,ap}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=bp,ap,outp}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M3[2:0] l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n half, same as M1} 440 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=bn,an,outn}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=outn,bn,an}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4[2:0] l=0.2u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, same as M2} 440 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=outn,bn,an}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=bn,an,outn}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M5[2:0] l=0.26u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keepers at 0.15 of the inverters bring a near-common-mode start to the differential mode in about 8 ns} 760 -520 0 0 0.2 0.2 {}
T {stronger keepers slow the top band} 760 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=outn,bn,an}
C {lab_pin.sym} 820 -370 0 0 {name=l19 lab=outp,bp,ap}
C {lab_pin.sym} 820 -400 0 0 {name=l20 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M6[2:0] l=0.26u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 lab=outp,bp,ap}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=outn,bn,an}
C {lab_pin.sym} 820 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M7[2:0] l=0.26u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1180 -400 0 0 {name=l26 lab=outp,bp,ap}
C {lab_pin.sym} 1220 -370 0 0 {name=l27 lab=outn,bn,an}
C {lab_pin.sym} 1220 -400 0 0 {name=l28 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M8[2:0] l=0.26u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l29 lab=outn,bn,an}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=outp,bp,ap}
C {lab_pin.sym} 1220 -170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l32 lab=vss}
T {Band bank on stages a and b (index 1 is b)} 0 60 0 0 0.3 0.3 {}
T {unit capacitor 1.42 x 1.42 um, 3.25 fF. m = 2^bit on both capacitor and switch keeps the bank binary and monotonic.} 0 100 0 0 0.2 0.2 {}
T {switches go to vss, not across the pair, so the bank loads the common mode as well and the ring cannot settle there} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=bp,ap}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=sp0[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum switch as the unit, because its junction sets the off-state capacitance} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=sp0[1:0]}
C {lab_pin.sym} 180 200 0 0 {name=l36 lab=band[0]}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l39 lab=bn,an}
C {lab_pin.sym} 600 230 0 0 {name=l40 lab=sn0[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=sn0[1:0]}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=band[0]}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=C3[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l45 lab=bp,ap}
C {lab_pin.sym} 0 480 0 0 {name=l46 lab=sp1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M11[1:0] l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l47 lab=sp1[1:0]}
C {lab_pin.sym} 180 450 0 0 {name=l48 lab=band[1]}
C {lab_pin.sym} 220 480 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=C4[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l51 lab=bn,an}
C {lab_pin.sym} 600 480 0 0 {name=l52 lab=sn1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M12[1:0] l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l53 lab=sn1[1:0]}
C {lab_pin.sym} 780 450 0 0 {name=l54 lab=band[1]}
C {lab_pin.sym} 820 480 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C5[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l57 lab=bp,ap}
C {lab_pin.sym} 0 730 0 0 {name=l58 lab=sp2[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M13[1:0] l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l59 lab=sp2[1:0]}
C {lab_pin.sym} 180 700 0 0 {name=l60 lab=band[2]}
C {lab_pin.sym} 220 730 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=C6[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l63 lab=bn,an}
C {lab_pin.sym} 600 730 0 0 {name=l64 lab=sn2[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M14[1:0] l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l65 lab=sn2[1:0]}
C {lab_pin.sym} 780 700 0 0 {name=l66 lab=band[2]}
C {lab_pin.sym} 820 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=C7[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l69 lab=bp,ap}
C {lab_pin.sym} 0 980 0 0 {name=l70 lab=sp3[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=M15[1:0] l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 0 {name=l71 lab=sp3[1:0]}
C {lab_pin.sym} 180 950 0 0 {name=l72 lab=band[3]}
C {lab_pin.sym} 220 980 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 950 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 950 0 0 {name=C8[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 920 0 0 {name=l75 lab=bn,an}
C {lab_pin.sym} 600 980 0 0 {name=l76 lab=sn3[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M16[1:0] l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l77 lab=sn3[1:0]}
C {lab_pin.sym} 780 950 0 0 {name=l78 lab=band[3]}
C {lab_pin.sym} 820 980 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 950 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C9[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l81 lab=bp,ap}
C {lab_pin.sym} 0 1230 0 0 {name=l82 lab=sp4[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M17[1:0] l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l83 lab=sp4[1:0]}
C {lab_pin.sym} 180 1200 0 0 {name=l84 lab=band[4]}
C {lab_pin.sym} 220 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C10[1:0] model=cap_cmim w=1.42e-6 l=1.42e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l87 lab=bn,an}
C {lab_pin.sym} 600 1230 0 0 {name=l88 lab=sn4[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M18[1:0] l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l89 lab=sn4[1:0]}
C {lab_pin.sym} 780 1200 0 0 {name=l90 lab=band[4]}
C {lab_pin.sym} 820 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vss}
