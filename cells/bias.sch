v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias.sch    Beta-multiplier bias with filtered gate lines
==============================================================================} -200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -350 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=range1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=range0}
C {opin.sym} -250 -250 0 0 {name=p4 lab=pbias}
C {opin.sym} -250 -200 0 0 {name=p5 lab=nbias}
C {opin.sym} -250 -150 0 0 {name=p6 lab=nbuffer}
T {Unfiltered nbias unit line for the output
buffers' local mirrors. Their tails swing
too hard to hang on any line of the core} -230 -160 0 0 0.2 0.2 {}
T {---- beta multiplier ----} -60 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {four units at 10 uA, so p1 is
the unit gate voltage} -160 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {mirror of M1} 240 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 220 -270 0 0 {name=l8 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=4u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {K = 4, long L for
strong inversion} -160 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=p1}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=degeneration}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n1 near 0.68 V, well above threshold,
so the square law and its mobility
term hold} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 220 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=R1 w=0.5e-6 l=387e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {rsil +3100 ppm/K cancels the mobility
term. Length trimmed for 40 uA at tt.
Meander about 20 x 20 um} 30 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l17 lab=degeneration}
C {lab_pin.sym} 0 130 0 0 {name=l18 lab=vss}
T {---- start-up ----} 340 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Leaks p1 into n1 while enable is high, so
the zero-current state cannot hold. About
2 uA at start and 0.12 uA at the operating
point, where p1 and n1 sit close together} 440 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 380 100 0 0 {name=l20 lab=enable}
C {lab_pin.sym} 420 100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 130 0 0 {name=l22 lab=n1}
T {---- nbuffer reference ----} 340 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 10 uA} 440 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l25 lab=p1}
C {lab_pin.sym} 420 -270 0 0 {name=l26 lab=nbuffer}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M7 l=1u w=2.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.15u, not 2u, so that a unit
at Vds 0.6 V carries 10 uA} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l27 lab=nbuffer}
C {lab_pin.sym} 380 -100 0 0 {name=l28 lab=nbuffer}
C {lab_pin.sym} 420 -100 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 -70 0 0 {name=l30 lab=vss}
T {---- gate line filters ----} 560 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=R2 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {110 kOhm. The DAC's 16 pF of
source gates sit on pbias, so the
corner stays near 60 kHz, under
100 kHz at ff, 125 C with best-case
rhigh, and the line settles as fast
as the sequencer's wait allows} 620 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -330 0 0 {name=l31 lab=pranged}
C {lab_pin.sym} 600 -270 0 0 {name=l32 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M8 l=10u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {MOS capacitor to vdd, 9.2 pF in inversion.
With R2 the corner is 75 kHz before the
load gates lower it. Its gate leakage
through R2 lifts pbias about 1 mV above
pranged, which the length of R1 absorbs} 840 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 820 -270 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R3 w=0.5e-6 l=98e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {290 kOhm, same reason} 620 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -130 0 0 {name=l37 lab=nranged}
C {lab_pin.sym} 600 -70 0 0 {name=l38 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M9 l=10u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {MOS capacitor to vss, 8.8 pF
at 0.42 V, corner 62 kHz} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 820 -100 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 -70 0 0 {name=l42 lab=vss}
T {---- enable ----} 1060 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small inverter, drives
M13 only} 1140 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l45 lab=enable}
C {lab_pin.sym} 1120 -270 0 0 {name=l46 lab=enable_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l47 lab=enable_b}
C {lab_pin.sym} 1080 -100 0 0 {name=l48 lab=enable}
C {lab_pin.sym} 1120 -100 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1120 -70 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Pulls p1 to vdd, so the core has no state
but zero. The range legs then carry nothing,
and pranged and pbias drift up to within a
subthreshold drop of vdd} 1340 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1320 -300 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l53 lab=enable}
C {lab_pin.sym} 1320 -270 0 0 {name=l54 lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges nbias and M9
in well under 1 us} 1340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -130 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 1280 -100 0 0 {name=l56 lab=enable_b}
C {lab_pin.sym} 1320 -100 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1320 -70 0 0 {name=l58 lab=vss}
T {---- wire loads, block about 70 x 90 um ----} 560 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
T {p1 40 um} 610 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 170 0 0 {name=l59 lab=p1}
C {lab_pin.sym} 600 230 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {n1 20 um} 710 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 170 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 700 230 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C3 model=cparasitic C=2.5f spiceprefix=X}
T {degeneration 25 um} 810 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l63 lab=degeneration}
C {lab_pin.sym} 800 230 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {nbuffer 30 um} 910 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 170 0 0 {name=l65 lab=nbuffer}
C {lab_pin.sym} 900 230 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C5 model=cparasitic C=1.5f spiceprefix=X}
T {enable_b 15 um} 1010 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=l67 lab=enable_b}
C {lab_pin.sym} 1000 230 0 0 {name=l68 lab=vss}
T {---- coarse range ----} -60 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M14 l=4u w=2.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Base leg, 0.58 of the 40 uA in M4. The
range steps (0.58, 0.90, 1.45 and 1.92) are
set from the ring bench on the extracted
ring: range 3 puts 1000 MHz at ss four bands
inside the fast end, and range 1 keeps 750 MHz
at ff, -40 C, 1.14 V off the slow end} -160 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l70 lab=pranged}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 20 500 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 20 530 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=M22 l=4u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range 3 leg, 0.17. The steered
DAC's sources and base give 7% less
current at mid-scale than the first
DAC, which put 1000 MHz at ss off
the fast end of range 3's bank} -360 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 470 0 0 {name=l104 lab=leg3}
C {lab_pin.sym} -220 500 0 0 {name=l105 lab=n1}
C {lab_pin.sym} -180 500 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -180 530 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on with range0 and range1 both high} -360 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 370 0 0 {name=l108 lab=leg3_switch}
C {lab_pin.sym} -220 400 0 0 {name=l109 lab=range0}
C {lab_pin.sym} -180 400 0 0 {name=l110 lab=vss}
C {lab_pin.sym} -180 430 0 0 {name=l111 lab=leg3}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M23, in series with it} -360 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 270 0 0 {name=l112 lab=pranged}
C {lab_pin.sym} -220 300 0 0 {name=l113 lab=range1}
C {lab_pin.sym} -180 300 0 0 {name=l114 lab=vss}
C {lab_pin.sym} -180 330 0 0 {name=l115 lab=leg3_switch}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M15 l=4u w=1.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range0 leg, 0.31} 240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 470 0 0 {name=l74 lab=leg0}
C {lab_pin.sym} 180 500 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 220 500 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 220 530 0 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M16 l=4u w=3.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range1 leg, 0.86} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 470 0 0 {name=l78 lab=leg1}
C {lab_pin.sym} 380 500 0 0 {name=l79 lab=n1}
C {lab_pin.sym} 420 500 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Switches sit on the drain side, so a leg
that is off pulls its own drain to vss and
leaves n1 and pranged undisturbed} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l82 lab=pranged}
C {lab_pin.sym} 180 400 0 0 {name=l83 lab=range0}
C {lab_pin.sym} 220 400 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 220 430 0 0 {name=l85 lab=leg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l86 lab=pranged}
C {lab_pin.sym} 380 400 0 0 {name=l87 lab=range1}
C {lab_pin.sym} 420 400 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l89 lab=leg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M19 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {Ranged diode, four tail units, so pbias
is the old unit line at a ranged current.
Every tail source and the pump copy it} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l92 lab=pranged}
C {lab_pin.sym} 620 430 0 0 {name=l93 lab=pranged}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one ranged unit into the nbias diode,
so UP and DN follow the same range} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l96 lab=pranged}
C {lab_pin.sym} 820 430 0 0 {name=l97 lab=nranged}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M21 l=1u w=2.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M7} 1040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 470 0 0 {name=l98 lab=nranged}
C {lab_pin.sym} 980 500 0 0 {name=l99 lab=nranged}
C {lab_pin.sym} 1020 500 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1020 530 0 0 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
T {pranged 30 um} 1110 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 170 0 0 {name=l102 lab=pranged}
C {lab_pin.sym} 1100 230 0 0 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {nranged 20 um} 1210 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l104 lab=nranged}
C {lab_pin.sym} 1200 230 0 0 {name=l105 lab=vss}
