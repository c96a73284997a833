v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
current_dac.sch    Base current and segmented current-steering DAC
==============================================================================} -300 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=therm[62:0]}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=bin[3:0]}
C {iopin.sym} -400 -300 0 1 {name=p6 lab=dump}
C {opin.sym} -350 -260 0 0 {name=p7 lab=tail}
T {---- base current ----} -60 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=2u w=196.2u ng=654 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {0.3u fingers like the DAC units, so that
the two share the narrow-width shift of the
threshold and their ratio holds over corners.
With 4u x 1u units the span fraction fell by
13% from tt, -40 C to ss, 125 C.} 40 -490 0 0 0.2 0.2 {}
T {---- sources ----} 240 -800 0 0 0.3 0.3 {}
T {Unit 0.3u x 5.2u, one finger per LSB, gates static on pbias.
A carry from 16k+15 to 16k+16 sets 16 units against 15. With
gm/I = 7.46 /V and the kit's mismatch parameters:
  threshold   2.2 mV um / sqrt(1.56 um2) x 7.46 /V   = 1.31 %
  mobility    0.33 % um / sqrt(1.56 um2)              = 0.26 %
  31 units    sqrt(31) x 1.34 %                       = 0.075 LSB
  width       4 nm / 0.3 um on each of 5 devices      = 0.030 LSB
  length      2 nm / 5.2 um on 16, 8, 4, 2 and 1 LSB  = 0.007 LSB
  carry sigma                                         = 0.081 LSB
100 kit mismatch samples of a segment against bits 3 to 0 give
0.078 LSB at tt (bench/dac_mismatch.py), against the 0.18 LSB
allowed. The length sets the LSB at the density of the pbias unit.} 240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2[62:0] l=5.2u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l6 lab=segment[62:0]}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {16 LSB} 340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M3 l=5.2u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l10 lab=bit[3]}
C {lab_pin.sym} 480 -300 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 520 -300 0 0 {name=l12 lab=vdd}
T {8 LSB} 540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M4 l=5.2u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 720 -270 0 0 {name=l14 lab=bit[2]}
C {lab_pin.sym} 680 -300 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 720 -300 0 0 {name=l16 lab=vdd}
T {4 LSB} 740 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M5 l=5.2u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l18 lab=bit[1]}
C {lab_pin.sym} 880 -300 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 920 -300 0 0 {name=l20 lab=vdd}
T {2 LSB} 940 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M6 l=5.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l22 lab=bit[0]}
C {lab_pin.sym} 1080 -300 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1120 -300 0 0 {name=l24 lab=vdd}
T {1 LSB} 1140 -290 0 0 0.2 0.2 {}
T {---- steering switches ----} -60 -120 0 0 0.3 0.3 {}
T {Both sides sit near tail, so both switches are PMOS in deep
triode. Their drop at the largest segment current (ff, range 3)
is taken from the 0.29 V above tail at 1.14 V.} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M7[62:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l25 lab=segment[62:0]}
C {lab_pin.sym} 20 130 0 0 {name=l26 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l27 lab=thermb[62:0]}
C {lab_pin.sym} 20 100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M8[62:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l29 lab=segment[62:0]}
C {lab_pin.sym} 220 130 0 0 {name=l30 lab=dump}
C {lab_pin.sym} 180 100 0 0 {name=l31 lab=therm[62:0]}
C {lab_pin.sym} 220 100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M9[3:2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l33 lab=bit[3:2]}
C {lab_pin.sym} 420 130 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 380 100 0 0 {name=l35 lab=binb[3:2]}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M10[3:2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=bit[3:2]}
C {lab_pin.sym} 620 130 0 0 {name=l38 lab=dump}
C {lab_pin.sym} 580 100 0 0 {name=l39 lab=bin[3:2]}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M11[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l41 lab=bit[1:0]}
C {lab_pin.sym} 820 130 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 780 100 0 0 {name=l43 lab=binb[1:0]}
C {lab_pin.sym} 820 100 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M12[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l45 lab=bit[1:0]}
C {lab_pin.sym} 1020 130 0 0 {name=l46 lab=dump}
C {lab_pin.sym} 980 100 0 0 {name=l47 lab=bin[1:0]}
C {lab_pin.sym} 1020 100 0 0 {name=l48 lab=vdd}
T {Switch width follows the weight, so the gate charge of the
segment turning on about cancels that of the bits turning off
at a carry.} 400 180 0 0 0.2 0.2 {}
T {---- local drivers ----} -60 320 0 0 0.3 0.3 {}
T {The control line drives the dump switch and the inverter drives
the tail switch, so only the inverter's edge reaches tail.} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M13[62:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l50 lab=thermb[62:0]}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=therm[62:0]}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M14[62:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l53 lab=thermb[62:0]}
C {lab_pin.sym} 20 680 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -20 650 0 0 {name=l55 lab=therm[62:0]}
C {lab_pin.sym} 20 650 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M15[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 320 530 0 0 {name=l58 lab=binb[3:0]}
C {lab_pin.sym} 280 500 0 0 {name=l59 lab=bin[3:0]}
C {lab_pin.sym} 320 500 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M16[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l61 lab=binb[3:0]}
C {lab_pin.sym} 320 680 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 280 650 0 0 {name=l63 lab=bin[3:0]}
C {lab_pin.sym} 320 650 0 0 {name=l64 lab=vss}
T {---- wire loads, block about 70 x 60 um ----} 640 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 420 0 0 {name=C1 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 700 390 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 700 450 0 0 {name=l66 lab=vss}
T {tail bus 140 um} 710 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 420 0 0 {name=C2 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 900 390 0 0 {name=l67 lab=dump}
C {lab_pin.sym} 900 450 0 0 {name=l68 lab=vss}
T {dump bus 140 um} 910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 420 0 0 {name=C3 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 1100 390 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 1100 450 0 0 {name=l70 lab=vss}
T {pbias bus 140 um} 1110 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 420 0 0 {name=C4[62:0] model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1300 390 0 0 {name=l71 lab=segment[62:0]}
C {lab_pin.sym} 1300 450 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 420 0 0 {name=C5[62:0] model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1500 390 0 0 {name=l73 lab=thermb[62:0]}
C {lab_pin.sym} 1500 450 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 420 0 0 {name=C6[3:0] model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l75 lab=bit[3:0]}
C {lab_pin.sym} 1700 450 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 420 0 0 {name=C7[3:0] model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1900 390 0 0 {name=l77 lab=binb[3:0]}
C {lab_pin.sym} 1900 450 0 0 {name=l78 lab=vss}
T {segment, thermb, bit and binb 5 um each} 1310 460 0 0 0.2 0.2 {}
