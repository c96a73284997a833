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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=1u w=4u ng=1 m=35 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {35 pbias units, 350 uA} 40 -490 0 0 0.2 0.2 {}
T {---- gate line ----} 240 -800 0 0 0.3 0.3 {}
T {The sources hang on a diode line fed from pbias
through an NMOS mirror. Its 800 uA sets how far
the line moves when a gate turns on, and so the
settling and the glitch at high codes.} 240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M2 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -470 0 0 {name=l6 lab=reference}
C {lab_pin.sym} 280 -500 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=vdd}
T {200 uA} 340 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=1u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=reference}
C {lab_pin.sym} 320 -270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l11 lab=reference}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vss}
T {Wide, so that reference sits below
gate_line and M4 stays saturated
at ss, -40 C, 1.14 V. The 200 uA
keeps this node fast, because M4
couples every line kick into it} 340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M4 l=1u w=4u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l13 lab=gate_line}
C {lab_pin.sym} 520 -270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 480 -300 0 0 {name=l15 lab=reference}
C {lab_pin.sym} 520 -300 0 0 {name=l16 lab=vss}
T {800 uA} 540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M7 l=0.73u w=256.5u ng=513 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -470 0 0 {name=l18 lab=gate_line}
C {lab_pin.sym} 680 -500 0 0 {name=l19 lab=gate_line}
C {lab_pin.sym} 720 -500 0 0 {name=l20 lab=vdd}
T {513 fingers of the source unit, so
the DAC tracks the line over corners} 740 -490 0 0 0.2 0.2 {}
T {---- thermometer segments ----} -60 -120 0 0 0.3 0.3 {}
T {Each segment is one device of eight 0.5u x 0.73u fingers
(2.9 um2), sized for matching. Fingers rather than m keep
the width error of one device small against its width.} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8[14:0] l=0.73u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l22 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=gate[14:0]}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
T {64 LSB} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M9[14:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l26 lab=gate[14:0]}
C {lab_pin.sym} 280 0 0 0 {name=l27 lab=msb[14:0]}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vdd}
T {short, for a fast turn-off} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M10[14:0] l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=gate[14:0]}
C {lab_pin.sym} 320 230 0 0 {name=l30 lab=gate_line}
C {lab_pin.sym} 280 200 0 0 {name=l31 lab=msb[14:0]}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {Wide, because it has only 0.6 V
of Vgs at ss, -40 C, 1.14 V} 340 210 0 0 0.2 0.2 {}
T {---- binary LSBs ----} 640 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M11 l=0.73u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=lsb_gate[5]}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=vdd}
T {bit 5, 4 fingers} 740 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M12 l=0.73u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=lsb_gate[4]}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
T {bit 4, 2 fingers} 940 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M13 l=0.73u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l43 lab=lsb_gate[3]}
C {lab_pin.sym} 1120 0 0 0 {name=l44 lab=vdd}
T {bit 3, 1 finger} 1140 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M14 l=1.66u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 720 230 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 680 200 0 0 {name=l47 lab=lsb_gate[2]}
C {lab_pin.sym} 720 200 0 0 {name=l48 lab=vdd}
T {bit 2} 740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M15 l=2.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 880 200 0 0 {name=l51 lab=lsb_gate[1]}
C {lab_pin.sym} 920 200 0 0 {name=l52 lab=vdd}
T {bit 1} 940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M16 l=2.8u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 230 0 0 {name=l54 lab=tail}
C {lab_pin.sym} 1080 200 0 0 {name=l55 lab=lsb_gate[0]}
C {lab_pin.sym} 1120 200 0 0 {name=l56 lab=vdd}
T {bit 0} 1140 210 0 0 0.2 0.2 {}
T {Bits 0 to 2 are no longer than 2.8 um, to keep their gates
small, and no narrower than 0.2 um, so that they keep their
weight from ff -40 C to ss 125 C. The lengths are trimmed
for 1, 2 and 4 LSB at tt with tail at 0.7 V.} 700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M17[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l58 lab=lsb_gate[5:0]}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=lsb[5:0]}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M22 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=lsb_gate[5]}
C {lab_pin.sym} 1420 230 0 0 {name=l62 lab=gate_line}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=lsb[5]}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
T {bit 5} 1440 210 0 0 0.2 0.2 {}
T {All six bit switches turn on from 960 to 959,
so their channel charge kicks the line at once.
At 1.43 times these widths the step took 4.14 ns
to settle at ss, 125 C. At half of them the step
from 959 to 960 lost 8 fC at -40 C.} 1400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M23 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l65 lab=lsb_gate[4]}
C {lab_pin.sym} 1620 230 0 0 {name=l66 lab=gate_line}
C {lab_pin.sym} 1580 200 0 0 {name=l67 lab=lsb[4]}
C {lab_pin.sym} 1620 200 0 0 {name=l68 lab=vss}
T {bit 4} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M24 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l69 lab=lsb_gate[3]}
C {lab_pin.sym} 1820 230 0 0 {name=l70 lab=gate_line}
C {lab_pin.sym} 1780 200 0 0 {name=l71 lab=lsb[3]}
C {lab_pin.sym} 1820 200 0 0 {name=l72 lab=vss}
T {bit 3} 1840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M25[2:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l73 lab=lsb_gate[2:0]}
C {lab_pin.sym} 2020 230 0 0 {name=l74 lab=gate_line}
C {lab_pin.sym} 1980 200 0 0 {name=l75 lab=lsb[2:0]}
C {lab_pin.sym} 2020 200 0 0 {name=l76 lab=vss}
T {bits 2 to 0, sized for their
longer channels} 2040 210 0 0 0.2 0.2 {}
T {---- wire loads, block about 150 x 60 um ----} 640 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 520 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l77 lab=gate_line}
C {lab_pin.sym} 700 550 0 0 {name=l78 lab=vss}
T {gate_line 200 um} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l79 lab=reference}
C {lab_pin.sym} 900 550 0 0 {name=l80 lab=vss}
T {reference 30 um} 910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 520 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 1100 550 0 0 {name=l82 lab=vss}
T {tail bus inside the block 150 um} 1110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=C4[14:0] model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l83 lab=gate[14:0]}
C {lab_pin.sym} 1300 550 0 0 {name=l84 lab=vss}
T {gate[14:0] 6 um each} 1310 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=C5[5:0] model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l85 lab=lsb_gate[5:0]}
C {lab_pin.sym} 1500 550 0 0 {name=l86 lab=vss}
T {lsb_gate[5:0] 6 um each} 1510 560 0 0 0.2 0.2 {}
