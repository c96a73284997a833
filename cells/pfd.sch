v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pfd.sch    Tri-state phase-frequency detector
============================================================} -800 -600 0 0 0.3 0.3 {}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=enable}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=ref}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=div}
C {opin.sym} -500 -320 0 0 {name=p5 lab=up}
C {opin.sym} -500 -280 0 0 {name=p6 lab=upb}
C {opin.sym} -500 -240 0 0 {name=p7 lab=dn}
C {opin.sym} -500 -200 0 0 {name=p8 lab=dnb}
T {Reference half} -40 -120 0 0 0.3 0.3 {}
T {Divided-clock half} -40 480 0 0 0.3 0.3 {}
T {Reset} -40 1080 0 0 0.3 0.3 {}
T {Wire loads} -40 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {blocks precharge during reset} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mr}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {arms ar while ref is low} 260 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=mr}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=ar}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u, fast disarm sets the reset delay} 560 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ar}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u so br rises fast on reset} 860 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ar}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=br}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8u stack so br settles before reset} 1160 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=br}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=xr}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 1460 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=xr}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ar}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M7 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate matches M11/M12 delay} -40 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=br}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=tr}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5u so up falls as upb rises} 260 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=br}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=tr}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6u/3u for about 30 fF of switch gates} 560 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=tr}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=up}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up driver} 860 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=up}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=tr}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/2u, light load on br} 1160 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=br}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=ir}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverts br for upb} 1460 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=ir}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=br}
C {lab_pin.sym} 1520 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the up driver} 1760 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 220 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 250 0 0 {name=l50 lab=ir}
C {lab_pin.sym} 1820 280 0 1 {name=l51 lab=upb}
C {lab_pin.sym} 1820 250 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {upb driver} 2060 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 220 0 1 {name=l53 lab=upb}
C {lab_pin.sym} 2080 250 0 0 {name=l54 lab=ir}
C {lab_pin.sym} 2120 280 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2120 250 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of the reference half} -40 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=md}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l61 lab=md}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=div}
C {lab_pin.sym} 320 630 0 1 {name=l63 lab=ad}
C {lab_pin.sym} 320 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M17 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l65 lab=ad}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 620 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M18 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=ad}
C {lab_pin.sym} 920 630 0 1 {name=l71 lab=bd}
C {lab_pin.sym} 920 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M19 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=bd}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=div}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=xd}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M20 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l77 lab=xd}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=ad}
C {lab_pin.sym} 1520 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M21 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l81 lab=bd}
C {lab_pin.sym} -20 850 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l83 lab=td}
C {lab_pin.sym} 20 850 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 850 0 0 {name=M22 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l85 lab=bd}
C {lab_pin.sym} 280 850 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l87 lab=td}
C {lab_pin.sym} 320 850 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 850 0 0 {name=l90 lab=td}
C {lab_pin.sym} 620 880 0 1 {name=l91 lab=dn}
C {lab_pin.sym} 620 850 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 850 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l93 lab=dn}
C {lab_pin.sym} 880 850 0 0 {name=l94 lab=td}
C {lab_pin.sym} 920 880 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 850 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 850 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 850 0 0 {name=l98 lab=bd}
C {lab_pin.sym} 1220 880 0 1 {name=l99 lab=id}
C {lab_pin.sym} 1220 850 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 850 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 820 0 1 {name=l101 lab=id}
C {lab_pin.sym} 1480 850 0 0 {name=l102 lab=bd}
C {lab_pin.sym} 1520 880 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 850 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 850 0 0 {name=M27 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1780 850 0 0 {name=l106 lab=id}
C {lab_pin.sym} 1820 880 0 1 {name=l107 lab=dnb}
C {lab_pin.sym} 1820 850 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 850 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 820 0 1 {name=l109 lab=dnb}
C {lab_pin.sym} 2080 850 0 0 {name=l110 lab=id}
C {lab_pin.sym} 2120 880 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 850 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M29 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6u series pair asserts rst in about 60 ps} -40 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=br}
C {lab_pin.sym} 20 1230 0 1 {name=l115 lab=rn}
C {lab_pin.sym} 20 1200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M30 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset pulse 135 ps at tt} 260 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1170 0 1 {name=l117 lab=rn}
C {lab_pin.sym} 280 1200 0 0 {name=l118 lab=bd}
C {lab_pin.sym} 320 1230 0 1 {name=l119 lab=rst}
C {lab_pin.sym} 320 1200 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u, release is not timed and br stays light} 560 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 1 {name=l121 lab=rst}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=br}
C {lab_pin.sym} 620 1230 0 1 {name=l123 lab=rs}
C {lab_pin.sym} 620 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l125 lab=rst}
C {lab_pin.sym} 880 1200 0 0 {name=l126 lab=bd}
C {lab_pin.sym} 920 1230 0 1 {name=l127 lab=rs}
C {lab_pin.sym} 920 1200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the pull-down pair, so enable adds little to the release} 1160 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l147 lab=rs}
C {lab_pin.sym} 1180 1200 0 0 {name=l148 lab=enable}
C {lab_pin.sym} 1220 1230 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Holds rst high while enable is low, so both
flip-flops stay clear and the pump idles.
Small, it only needs to win a static state} 1460 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l152 lab=enable}
C {lab_pin.sym} 1520 1230 0 1 {name=l153 lab=rst}
C {lab_pin.sym} 1520 1200 0 1 {name=l154 lab=vdd}
T {Floorplan of two 12 x 15 um halves side by side, reset gate between them} -40 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C1 model=cparasitic C=0.8f spiceprefix=X}
T {ar 8 um} 20 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1470 0 0 {name=l129 lab=ar}
C {lab_pin.sym} 0 1530 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=C2 model=cparasitic C=1.5f spiceprefix=X}
T {br 15 um} 220 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 1470 0 0 {name=l131 lab=br}
C {lab_pin.sym} 200 1530 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
T {tr 5 um} 420 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1470 0 0 {name=l133 lab=tr}
C {lab_pin.sym} 400 1530 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C4 model=cparasitic C=0.6f spiceprefix=X}
T {ir 6 um} 620 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1470 0 0 {name=l135 lab=ir}
C {lab_pin.sym} 600 1530 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C5 model=cparasitic C=0.8f spiceprefix=X}
T {ad 8 um} 820 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1470 0 0 {name=l137 lab=ad}
C {lab_pin.sym} 800 1530 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C6 model=cparasitic C=1.5f spiceprefix=X}
T {bd 15 um} 1020 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1470 0 0 {name=l139 lab=bd}
C {lab_pin.sym} 1000 1530 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
T {td 5 um} 1220 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1470 0 0 {name=l141 lab=td}
C {lab_pin.sym} 1200 1530 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=C8 model=cparasitic C=0.6f spiceprefix=X}
T {id 6 um} 1420 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1470 0 0 {name=l143 lab=id}
C {lab_pin.sym} 1400 1530 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
T {rst 30 um, reaches both halves} 1620 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1470 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 1600 1530 0 0 {name=l146 lab=vss}
