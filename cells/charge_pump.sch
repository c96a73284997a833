v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
charge_pump.sch    Current-steering charge pump on the ring tail
============================================================} -800 -600 0 0 0.3 0.3 {}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=pbias}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=nbias}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=up}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=upb}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=dn}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=dnb}
C {iopin.sym} -700 -80 0 1 {name=p10 lab=dump}
C {iopin.sym} -700 -40 0 1 {name=p9 lab=tail}
T {UP half} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
T {Pump mirror ratio: 12 P units, so I_cp sits near 0.26 of the
tail current and beta near lock stays under 0.42 at ff. The sink
(M10, M11) copies 12 units too} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ps}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {32u keeps ps 10 mV above tail, so UP stays flat to 0.85 V} 260 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ps}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=upb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M2} 560 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ps}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=dump}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=ps}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=26u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {26u puts the PFD's zero within 2 ps of the sampler's. Each mV of dump
against tail moves it about 1.8 ps, so this width holds only with dump held} 860 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=up}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=ps}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=26u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M4} 1160 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=dump}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=ps}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {DN half} -40 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16u keeps the cascode out of triode at tail 0.5 V} -40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=nc}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M6} 260 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=dump}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=dnb}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=nc}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u, conducts when tail is high} 560 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=dnb}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M9 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M8} 860 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 270 0 1 {name=l33 lab=nc}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 920 330 0 1 {name=l35 lab=dump}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=1u w=32u ng=4 m=12 model=sg13_lv_nmos spiceprefix=X}
T {cascode on nbias, wide so that ns stays near 0.15 V} 1160 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=nc}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=ns}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M11 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
T {12 sink units, gate from the replica loop. 2u long, so that g
sits high enough to keep M13 saturated at ff, 125 C, where 1u
left DN 3.2% above UP} 1460 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 270 0 1 {name=l41 lab=ns}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=g}
C {lab_pin.sym} 1520 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l44 lab=vss}
T {Replica at the tail voltage} -40 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {four UP units, drain held at x. One unit left the UP/DN
mismatch at 3.46% in one of 10 samples, set by this leg alone} -40 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=x}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M13 l=1u w=32u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four cascode units} 260 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=g}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=nr}
C {lab_pin.sym} 320 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M14 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four sink units, diode through M13} 560 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=g}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M20 l=0.5u w=3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {3u a unit against 4u in M21 puts x 20 to 30 mV above dump, where ps
sits. The replica units then see the drain voltage of the UP
units at every tail voltage, on the knee near 0.85 V too} 860 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 1 {name=l57 lab=x}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=w}
C {lab_pin.sym} 920 630 0 1 {name=l59 lab=g}
C {lab_pin.sym} 920 600 0 1 {name=l60 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level shift from dump, own well} 1160 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=w}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=w}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one N unit for the level shift} 1460 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 1 {name=l65 lab=w}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 1520 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l68 lab=vss}
T {Dump follower} -40 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M15 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {80u, so that ot stays clear of M19's triode edge at tail 0.5 V
when cold, where 40u left the follower at 0.89 of the pump} -40 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=da}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=tail}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=ot}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M16 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M15} 260 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 870 0 1 {name=l73 lab=dump}
C {lab_pin.sym} 280 900 0 0 {name=l74 lab=dump}
C {lab_pin.sym} 320 930 0 1 {name=l75 lab=ot}
C {lab_pin.sym} 320 900 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M17 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Fingers of 10u or less. A single 80u finger models 0.25 V
more threshold and put the pair in triode at tail 0.85 V} 560 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 870 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=da}
C {lab_pin.sym} 620 930 0 1 {name=l79 lab=da}
C {lab_pin.sym} 620 900 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M18 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M17} 860 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l82 lab=da}
C {lab_pin.sym} 920 930 0 1 {name=l83 lab=dump}
C {lab_pin.sym} 920 900 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M19 l=1u w=2u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
T {22 N units, at least the pump current at every range} 1160 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=ot}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=vss}
T {Level shift and dump capacitor} -40 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.94 pF, a 200 ps pulse moves dump 30 mV} 20 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1170 0 1 {name=l89 lab=dump}
C {lab_pin.sym} 0 1230 0 1 {name=l90 lab=vss}
T {Wire loads} -40 1380 0 0 0.3 0.3 {}
T {Floorplan of 100 x 50 um with sources on top, switches in the middle, sink and cascode arrays below, follower, holder and the 25 um and 26 um capacitors at the right} -40 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {ps 30 um} 20 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1470 0 0 {name=l91 lab=ps}
C {lab_pin.sym} 0 1530 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {nc 30 um} 220 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 1470 0 0 {name=l93 lab=nc}
C {lab_pin.sym} 200 1530 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {ns 30 um} 420 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1470 0 0 {name=l95 lab=ns}
C {lab_pin.sym} 400 1530 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
T {g 30 um} 620 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1470 0 0 {name=l97 lab=g}
C {lab_pin.sym} 600 1530 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
T {x 10 um} 820 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1470 0 0 {name=l99 lab=x}
C {lab_pin.sym} 800 1530 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
T {w 10 um} 1020 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1470 0 0 {name=l101 lab=w}
C {lab_pin.sym} 1000 1530 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C8 model=cparasitic C=0.6f spiceprefix=X}
T {nr 6 um} 1220 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1470 0 0 {name=l103 lab=nr}
C {lab_pin.sym} 1200 1530 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
T {dump 50 um} 1420 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1470 0 0 {name=l105 lab=dump}
C {lab_pin.sym} 1400 1530 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
T {da 10 um} 1620 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1470 0 0 {name=l107 lab=da}
C {lab_pin.sym} 1600 1530 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
T {ot 10 um} 1820 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1470 0 0 {name=l109 lab=ot}
C {lab_pin.sym} 1800 1530 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
T {tail inside the block 20 um} 2020 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1470 0 0 {name=l111 lab=tail}
C {lab_pin.sym} 2000 1530 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 1500 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
T {pbias inside the block 30 um} 2220 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 1470 0 0 {name=l113 lab=pbias}
C {lab_pin.sym} 2200 1530 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X}
T {nbias inside the block 40 um} 2420 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 1470 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 2400 1530 0 0 {name=l116 lab=vss}
T {Dump holder} -40 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M23 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inputs from 0.5 to 0.85 V, hs clear of M27 when cold and of hd when hot} -40 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=lh1 lab=hd}
C {lab_pin.sym} -20 1800 0 0 {name=lh2 lab=tail}
C {lab_pin.sym} 20 1830 0 1 {name=lh3 lab=hs}
C {lab_pin.sym} 20 1800 0 1 {name=lh4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M24 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M23} 260 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1770 0 1 {name=lh5 lab=ho}
C {lab_pin.sym} 280 1800 0 0 {name=lh6 lab=dump}
C {lab_pin.sym} 320 1830 0 1 {name=lh7 lab=hs}
C {lab_pin.sym} 320 1800 0 1 {name=lh8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M25 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u keeps hd high enough for the pair at tail 0.85 V and 125 C} 560 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1770 0 1 {name=lh9 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=lh10 lab=hd}
C {lab_pin.sym} 620 1830 0 1 {name=lh11 lab=hd}
C {lab_pin.sym} 620 1800 0 1 {name=lh12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=M26 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M25} 860 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1770 0 1 {name=lh13 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=lh14 lab=hd}
C {lab_pin.sym} 920 1830 0 1 {name=lh15 lab=ho}
C {lab_pin.sym} 920 1800 0 1 {name=lh16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one N unit} 1160 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1770 0 1 {name=lh17 lab=hs}
C {lab_pin.sym} 1180 1800 0 0 {name=lh18 lab=nbias}
C {lab_pin.sym} 1220 1830 0 1 {name=lh19 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=lh20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M28 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice M25 for twice its current, so that ho rests at hd} -40 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2070 0 1 {name=lh21 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=lh22 lab=ho}
C {lab_pin.sym} 20 2130 0 1 {name=lh23 lab=hx}
C {lab_pin.sym} 20 2100 0 1 {name=lh24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=M33 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one N unit} 260 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2070 0 1 {name=lh25 lab=hx}
C {lab_pin.sym} 280 2100 0 0 {name=lh26 lab=nbias}
C {lab_pin.sym} 320 2130 0 1 {name=lh27 lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=lh28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=M30 l=1u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks the DAC full scale and the pump at dump 0.85 V when slow} 560 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2070 0 1 {name=lh29 lab=dump}
C {lab_pin.sym} 580 2100 0 0 {name=lh30 lab=hx}
C {lab_pin.sym} 620 2130 0 1 {name=lh31 lab=vss}
C {lab_pin.sym} 620 2100 0 1 {name=lh32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=M31 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {four P units, which keep M30 on when the follower and M22 draw from dump at tail 0.85 V} 860 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2070 0 1 {name=lh33 lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=lh34 lab=pbias}
C {lab_pin.sym} 920 2130 0 1 {name=lh35 lab=dump}
C {lab_pin.sym} 920 2100 0 1 {name=lh36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C15 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF with R1, a zero near 25 MHz. Without the zero a step
larger than the follower's current left dump in a limit cycle} 20 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2370 0 1 {name=lh37 lab=ho}
C {lab_pin.sym} 0 2430 0 1 {name=lh38 lab=hz}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=R1 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 6 kOhm} 420 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2370 0 1 {name=lh39 lab=hz}
C {lab_pin.sym} 400 2430 0 1 {name=lh40 lab=hx}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
T {hd 10 um} 820 2430 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2370 0 0 {name=lh41 lab=hd}
C {lab_pin.sym} 800 2430 0 0 {name=lh42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2400 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
T {ho 10 um} 1020 2430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 2370 0 0 {name=lh43 lab=ho}
C {lab_pin.sym} 1000 2430 0 0 {name=lh44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
T {hs 10 um} 1220 2430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2370 0 0 {name=lh45 lab=hs}
C {lab_pin.sym} 1200 2430 0 0 {name=lh46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2400 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
T {hx 20 um} 1420 2430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2370 0 0 {name=lh47 lab=hx}
C {lab_pin.sym} 1400 2430 0 0 {name=lh48 lab=vss}
