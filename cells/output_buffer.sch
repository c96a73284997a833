v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
output_buffer.sch    Ring output to full-swing CMOS clock
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -440 0 0 {name=p6 lab=out}
T {Input stage} -400 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.3u w=16u ng=2 m=28 model=sg13_lv_pmos spiceprefix=X}
T {28 units of 16u/0.3u, 140 uA. Half the current density of a 0.5 um
unit keeps it saturated at ss, -40 C, 1.14 V with best-case passives,
where nbuffer runs 45% above its worst-case current} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=src}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M13 l=0.3u w=16u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
T {Local diode, four units, so M1 mirrors it seven times. The kickback of src
lands here and not on a shared line: a line of the bias core moved by
3 mV when the tails hung on it, and every tail source with it} -420 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} -180 -170 0 0 {name=l55 lab=pgate}
C {lab_pin.sym} -180 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -40 0 0 {name=M12 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {two nbias units, 20 uA for the local diode} -420 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -70 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} -220 -40 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} -180 -10 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -180 -40 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16u in its own well on src, so that src sits low enough for M1} -300 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 0 {name=l5 lab=src}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -80 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} -80 0 0 0 {name=l8 lab=src}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=src}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=src}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M4 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small mirror so that x falls without a long turn-on delay} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M5 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l17 lab=x}
C {lab_pin.sym} -120 200 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} -80 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -80 200 0 0 {name=l20 lab=vss}
T {Inverter chain} 500 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.8:1 centres the duty cycle at tt over 750 to 1350 MHz} 540 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=x}
C {lab_pin.sym} 520 -70 0 0 {name=l23 lab=y1}
C {lab_pin.sym} 520 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=x}
C {lab_pin.sym} 520 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout of about 4} 840 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=y1}
C {lab_pin.sym} 820 -70 0 0 {name=l31 lab=y2}
C {lab_pin.sym} 820 -100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=y2}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for clk_out, 200 fF} 1140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l38 lab=y2}
C {lab_pin.sym} 1120 -70 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1120 -100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1080 100 0 0 {name=l42 lab=y2}
C {lab_pin.sym} 1120 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l44 lab=vss}
T {Wire loads} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
T {src routed 10 um, 1 fF} 20 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l45 lab=src}
C {lab_pin.sym} 0 530 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
T {x routed 10 um, 1 fF} 320 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 0 {name=l47 lab=x}
C {lab_pin.sym} 300 530 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
T {y2 routed 15 um, 1.5 fF} 620 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 470 0 0 {name=l49 lab=y2}
C {lab_pin.sym} 600 530 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
T {out routed 10 um to the cell edge, 1 fF} 920 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 470 0 0 {name=l51 lab=out}
C {lab_pin.sym} 900 530 0 0 {name=l52 lab=vss}
