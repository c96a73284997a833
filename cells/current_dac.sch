v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
current_dac.sch    Base current and 10-bit segmented current DAC
==============================================================================} -300 -900 0 0 0.3 0.3 {}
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
T {---- gate line ----} 240 -800 0 0 0.3 0.3 {}
T {M5 compares a copy of the unit on gate_line with the 40 uA of M4, and
M6 pulls gate_line until they agree. A switching gate dumps its charge
into M6 and M7 rather than into a mirror of the sources, so the sources
that are already on lose no charge in proportion to the code (a plain
diode line lost 1.2 fC per segment that was on).} 240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {Only this gate and M1
sit on pbias} 340 -560 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M4 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {40 uA out of sense} 540 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -330 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=reference}
C {lab_pin.sym} 520 -300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -270 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M5 l=0.5u w=0.2u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
T {36 units, not 40, set 1 uA a unit
at tail 0.7 V, because this drain
sits near 0.2 V} 540 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -500 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l19 lab=gate_line}
C {lab_pin.sym} 520 -470 0 0 {name=l20 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M6 l=0.13u w=6u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
T {Shunt, 120 uA. Wide and in its own well
so that its Vsg stays near 0.4 V and
sense near 0.2 V, where M4 still saturates} 840 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=gate_line}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 820 -400 0 0 {name=l23 lab=gate_line}
C {lab_pin.sym} 820 -370 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M7 l=0.5u w=0.2u ng=1 m=120 model=sg13_lv_pmos spiceprefix=X}
T {Diode load of 120 units. It feeds M6,
damps the loop and takes the first part of
each charge dump. With 80 units the
error at code 960 grew by 0.3 fC} 840 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=gate_line}
C {lab_pin.sym} 820 -170 0 0 {name=l28 lab=gate_line}
T {---- thermometer segments ----} -60 -120 0 0 0.3 0.3 {}
T {Every driver is sized so that its source loses about 1.2 fC per uA
as it turns on and returns the same as it turns off. Bits 0 to 2
together show that error through their channel charge, so the
errors cancel at every carry.} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8[14:0] l=0.5u w=0.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {8 units of 1 uA, the same unit as
bits 3 to 5. The small unit keeps
the charge a segment dumps small} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=gate[14:0]}
C {lab_pin.sym} 20 30 0 0 {name=l32 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M9[14:0] l=1.84u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Weak on purpose, so that the turn-off
is as slow as the turn-on} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l35 lab=msb[14:0]}
C {lab_pin.sym} 320 30 0 0 {name=l36 lab=gate[14:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M10[14:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Sets the turn-on with only
0.6 V of Vgs} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=gate[14:0]}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=msb[14:0]}
C {lab_pin.sym} 320 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 230 0 0 {name=l40 lab=gate_line}
T {---- binary LSBs ----} 640 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M11 l=0.5u w=0.2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 4 units} 740 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l43 lab=lsb_gate[5]}
C {lab_pin.sym} 720 30 0 0 {name=l44 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M12 l=0.5u w=0.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 2 units} 940 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l47 lab=lsb_gate[4]}
C {lab_pin.sym} 920 30 0 0 {name=l48 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M13 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 1 unit} 1140 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l51 lab=lsb_gate[3]}
C {lab_pin.sym} 1120 30 0 0 {name=l52 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M14 l=1.28u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2} 740 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l55 lab=lsb_gate[2]}
C {lab_pin.sym} 720 230 0 0 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M15 l=2.72u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1} 940 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l59 lab=lsb_gate[1]}
C {lab_pin.sym} 920 230 0 0 {name=l60 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M16 l=4.07u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0} 1140 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l63 lab=lsb_gate[0]}
C {lab_pin.sym} 1120 230 0 0 {name=l64 lab=tail}
T {Bits 0 to 2 are no wider than the unit (bit 0 narrower) so
that their channel charge into tail stays near 1 fC in all.
At the old 0.4 um they coupled 3.8 fC, which no driver timing
could balance. They are trimmed to 0.97, 1.94 and 3.88 LSB
at tail 0.7 V, because they gain about 12 % on the unit at ff} 700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M17 l=1.84u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5} 1440 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l67 lab=lsb[5]}
C {lab_pin.sym} 1420 30 0 0 {name=l68 lab=lsb_gate[5]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M18 l=1.72u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4} 1640 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l71 lab=lsb[4]}
C {lab_pin.sym} 1620 30 0 0 {name=l72 lab=lsb_gate[4]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M19 l=1.53u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3} 1840 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l75 lab=lsb[3]}
C {lab_pin.sym} 1820 30 0 0 {name=l76 lab=lsb_gate[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M20 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, slow to turn off, to balance
bits 0 and 1 turning on at 4 to 3} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l79 lab=lsb[2]}
C {lab_pin.sym} 2020 30 0 0 {name=l80 lab=lsb_gate[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M21[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bits 1 and 0, fast} 2340 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l83 lab=lsb[1:0]}
C {lab_pin.sym} 2320 30 0 0 {name=l84 lab=lsb_gate[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M22 l=0.13u w=0.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 5} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l85 lab=lsb_gate[5]}
C {lab_pin.sym} 1380 200 0 0 {name=l86 lab=lsb[5]}
C {lab_pin.sym} 1420 200 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1420 230 0 0 {name=l88 lab=gate_line}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M23 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 170 0 0 {name=l89 lab=lsb_gate[4]}
C {lab_pin.sym} 1580 200 0 0 {name=l90 lab=lsb[4]}
C {lab_pin.sym} 1620 200 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 230 0 0 {name=l92 lab=gate_line}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M24 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 0 {name=l93 lab=lsb_gate[3]}
C {lab_pin.sym} 1780 200 0 0 {name=l94 lab=lsb[3]}
C {lab_pin.sym} 1820 200 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 230 0 0 {name=l96 lab=gate_line}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M25[2:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bits 2 to 0, fast, so that
their charge error is mostly
channel charge} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 170 0 0 {name=l97 lab=lsb_gate[2:0]}
C {lab_pin.sym} 1980 200 0 0 {name=l98 lab=lsb[2:0]}
C {lab_pin.sym} 2020 200 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 230 0 0 {name=l100 lab=gate_line}
T {---- wire loads, block about 130 x 45 um, slices at 7 um pitch ----} 640 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 520 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
T {gate_line 150 um} 710 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 490 0 0 {name=l101 lab=gate_line}
C {lab_pin.sym} 700 550 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {sense 20 um} 910 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 490 0 0 {name=l103 lab=sense}
C {lab_pin.sym} 900 550 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 520 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {reference 30 um} 1110 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 0 {name=l105 lab=reference}
C {lab_pin.sym} 1100 550 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=C4 model=cparasitic C=13f spiceprefix=X}
T {tail bus inside the block 130 um} 1310 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 490 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 1300 550 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=C5[14:0] model=cparasitic C=0.6f spiceprefix=X}
T {gate[14:0] 6 um each} 1510 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 490 0 0 {name=l109 lab=gate[14:0]}
C {lab_pin.sym} 1500 550 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 520 0 0 {name=C6[5:0] model=cparasitic C=0.6f spiceprefix=X}
T {lsb_gate[5:0] 6 um each} 1710 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 490 0 0 {name=l111 lab=lsb_gate[5:0]}
C {lab_pin.sym} 1700 550 0 0 {name=l112 lab=vss}
