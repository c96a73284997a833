v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
current_dac.sch    Base current and 10-bit segmented current DAC
==============================================================================} -300 -800 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=msb[14:0]}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=lsb[5:0]}
C {opin.sym} -350 -250 0 0 {name=p6 lab=tail}
T {---- base current ----} -60 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=1u w=4u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
T {40 units, 400 uA} -40 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -500 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -470 0 0 {name=l4 lab=tail}
T {---- local bias lines ----} 240 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {Only this gate and M1 sit on pbias. The
switched gates hang on two local diode
lines, so their charge never reaches the
filtered pbias line} 240 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -500 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 320 -470 0 0 {name=l8 lab=reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {20 uA} 340 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=reference}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=reference}
C {lab_pin.sym} 320 -300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 -270 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M4 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {80 uA into the segment line} 540 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -330 0 0 {name=l13 lab=segment_line}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=reference}
C {lab_pin.sym} 520 -300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -270 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M5 l=1u w=0.4u ng=1 m=86 model=sg13_lv_pmos spiceprefix=X}
T {86, not 80, sets 1 uA a unit at
tail 0.7 V. Same density as pbias,
so the line sits near 0.63 V} 540 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -500 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l19 lab=segment_line}
C {lab_pin.sym} 520 -470 0 0 {name=l20 lab=segment_line}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M6 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {40 uA into the LSB line} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l21 lab=lsb_line}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=reference}
C {lab_pin.sym} 820 -300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -270 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M7 l=1u w=0.4u ng=1 m=43 model=sg13_lv_pmos spiceprefix=X}
T {Half of M5 at the same density, so both
lines and both mirror drains sit at the
same voltage and the LSB to segment ratio
holds. LSB switching stays off the
segment line} 840 -620 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -500 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 780 -500 0 0 {name=l27 lab=lsb_line}
C {lab_pin.sym} 820 -470 0 0 {name=l28 lab=lsb_line}
T {---- thermometer segments ----} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8[14:0] l=1u w=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {8 units of 1 uA, the same unit as
bits 3 to 5, so a segment always
exceeds the 63 LSB below it} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=gate[14:0]}
C {lab_pin.sym} 20 30 0 0 {name=l32 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M9[14:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns a segment off in
under 0.5 ns} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l35 lab=msb[14:0]}
C {lab_pin.sym} 320 30 0 0 {name=l36 lab=gate[14:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M10[14:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Wide because its Vgs is only vdd less
the line, about 0.57 V, with 0.63 V of
source bias} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=gate[14:0]}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=msb[14:0]}
C {lab_pin.sym} 320 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 230 0 0 {name=l40 lab=segment_line}
T {---- binary LSBs ----} 640 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M11 l=1u w=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 4 units} 740 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l43 lab=lsb_gate[5]}
C {lab_pin.sym} 720 30 0 0 {name=l44 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M12 l=1u w=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 2 units} 940 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l47 lab=lsb_gate[4]}
C {lab_pin.sym} 920 30 0 0 {name=l48 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M13 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 1 unit} 1140 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l51 lab=lsb_gate[3]}
C {lab_pin.sym} 1120 30 0 0 {name=l52 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M14 l=2.15u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, half unit} 740 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l55 lab=lsb_gate[2]}
C {lab_pin.sym} 720 230 0 0 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M15 l=4.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1} 940 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l59 lab=lsb_gate[1]}
C {lab_pin.sym} 920 230 0 0 {name=l60 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M16 l=8.9u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0} 1140 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l63 lab=lsb_gate[0]}
C {lab_pin.sym} 1120 230 0 0 {name=l64 lab=tail}
T {Bits 0 to 2 keep the unit width and take about
2, 4 and 8 times its length, trimmed against the
unit at tail 0.7 V. Narrow devices here drifted
30 % from the unit at ff. Together they make
only 7 LSB, so they cannot undo the step to bit 3} 700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M17[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns an LSB off in
under 0.5 ns} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l67 lab=lsb[5:0]}
C {lab_pin.sym} 1420 30 0 0 {name=l68 lab=lsb_gate[5:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M18[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same gate-drive limit as M10} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=lsb_gate[5:0]}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=lsb[5:0]}
C {lab_pin.sym} 1420 200 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 230 0 0 {name=l72 lab=lsb_line}
T {---- wire loads, block about 130 x 45 um, slices at 7 um pitch ----} 640 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 520 0 0 {name=C1 model=cparasitic C=11f spiceprefix=X}
T {segment_line 110 um} 710 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 490 0 0 {name=l73 lab=segment_line}
C {lab_pin.sym} 700 550 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
T {lsb_line 40 um} 910 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 490 0 0 {name=l75 lab=lsb_line}
C {lab_pin.sym} 900 550 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 520 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {reference 30 um} 1110 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 0 {name=l77 lab=reference}
C {lab_pin.sym} 1100 550 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=C4 model=cparasitic C=13f spiceprefix=X}
T {tail bus inside the block 130 um} 1310 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 490 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 1300 550 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=C5[14:0] model=cparasitic C=0.6f spiceprefix=X}
T {gate[14:0] 6 um each} 1510 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 490 0 0 {name=l81 lab=gate[14:0]}
C {lab_pin.sym} 1500 550 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 520 0 0 {name=C6[5:0] model=cparasitic C=0.6f spiceprefix=X}
T {lsb_gate[5:0] 6 um each} 1710 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 490 0 0 {name=l83 lab=lsb_gate[5:0]}
C {lab_pin.sym} 1700 550 0 0 {name=l84 lab=vss}
