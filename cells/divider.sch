v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -300 -1100 0 0 0.3 0.3 {}
T {divider.sch    TSPC divide-by-6, 7 or 8} -300 -1070 0 0 0.3 0.3 {}
T {============================================================} -300 -1040 0 0 0.3 0.3 {}
T {Floorplan about 25 x 15 um: mode gate, prescaler flops, toggle, output, left to right} -300 -990 0 0 0.2 0.2 {}
T {Divide by 3 or 4 (count_a, count_b), then a toggle on count_a. mode_four selects 4: always for ratio 2 and 3, never for 0, on alternate cycles for 1} -300 -960 0 0 0.2 0.2 {}

C {iopin.sym} -300 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -750 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -650 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -600 0 0 {name=p4 lab=ratio[1]}
C {ipin.sym} -300 -570 0 0 {name=p5 lab=ratio[0]}
C {opin.sym} -300 -520 0 0 {name=p6 lab=div}

T {mode gate, mode_four = ratio[1] | ratio[0] & toggle} -20 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=ratio[1]}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=mode_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=ratio[0]}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=mode_pullup}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=mode_four_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=toggle}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=mode_pullup}
C {lab_pin.sym} 320 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l12 lab=mode_four_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=ratio[1]}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=mode_four_n}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=ratio[0]}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=mode_four_n}
C {lab_pin.sym} 320 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l20 lab=mode_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=toggle}
C {lab_pin.sym} 320 270 0 1 {name=l22 lab=mode_stack}
C {lab_pin.sym} 320 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=mode_four_n}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l28 lab=mode_four}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=mode_four_n}
C {lab_pin.sym} 620 70 0 1 {name=l30 lab=mode_four}
C {lab_pin.sym} 620 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l32 lab=vss}
T {static and off the fast path. toggle moves two clk periods before mode_four is sampled} -20 400 0 0 0.2 0.2 {}

T {flop A, count_a <= ~(count_b & (mode_four | count_a))} 980 -820 0 0 0.25 0.25 {}
T {1.2 um pull-ups and 0.8 um pull-downs: with these sizes and no wire loads the divider still divided at 3.1 GHz at ss and failed at 3.5 GHz, above the 2.5 GHz needed} 980 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l33 lab=count_b}
C {lab_pin.sym} 1020 -530 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 -470 0 1 {name=l36 lab=a_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=M10 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -700 0 0 {name=l37 lab=mode_four}
C {lab_pin.sym} 1320 -730 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1320 -700 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1320 -670 0 1 {name=l40 lab=a_pullup_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M11 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l41 lab=count_a}
C {lab_pin.sym} 1320 -530 0 1 {name=l42 lab=a_pullup_mid}
C {lab_pin.sym} 1320 -500 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 -470 0 1 {name=l44 lab=a_pullup}
T {twice the width: with the clk device this is a stack of three, and it sets the divide-by-3 speed} 1360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -300 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 -300 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1170 -330 0 1 {name=l46 lab=a_pullup}
C {lab_pin.sym} 1170 -300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1170 -270 0 1 {name=l48 lab=a_stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -100 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 -100 0 0 {name=l49 lab=count_b}
C {lab_pin.sym} 1170 -130 0 1 {name=l50 lab=a_stage1}
C {lab_pin.sym} 1170 -100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1170 -70 0 1 {name=l52 lab=a_pulldown}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l53 lab=mode_four}
C {lab_pin.sym} 1020 70 0 1 {name=l54 lab=a_pulldown}
C {lab_pin.sym} 1020 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l57 lab=count_a}
C {lab_pin.sym} 1320 70 0 1 {name=l58 lab=a_pulldown}
C {lab_pin.sym} 1320 100 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 130 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 1620 -330 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l64 lab=a_stage2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l65 lab=a_stage1}
C {lab_pin.sym} 1620 -130 0 1 {name=l66 lab=a_stage2}
C {lab_pin.sym} 1620 -100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -70 0 1 {name=l68 lab=a_stage2_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1620 70 0 1 {name=l70 lab=a_stage2_stack}
C {lab_pin.sym} 1620 100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 130 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l73 lab=a_stage2}
C {lab_pin.sym} 1920 -330 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1920 -270 0 1 {name=l76 lab=count_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -100 0 0 {name=l77 lab=clk}
C {lab_pin.sym} 1920 -130 0 1 {name=l78 lab=count_a}
C {lab_pin.sym} 1920 -100 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1920 -70 0 1 {name=l80 lab=a_stage3_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l81 lab=a_stage2}
C {lab_pin.sym} 1920 70 0 1 {name=l82 lab=a_stage3_stack}
C {lab_pin.sym} 1920 100 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1920 130 0 1 {name=l84 lab=vss}
T {count_a drives flop A, the inverter and the toggle clock (about 8 fF), so its stage is wider than the toggle's} 1580 220 0 0 0.2 0.2 {}

T {inverter into flop B} 2180 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l85 lab=count_a}
C {lab_pin.sym} 2220 -330 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2220 -270 0 1 {name=l88 lab=count_a_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l89 lab=count_a}
C {lab_pin.sym} 2220 -130 0 1 {name=l90 lab=count_a_n}
C {lab_pin.sym} 2220 -100 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2220 -70 0 1 {name=l92 lab=vss}
T {a TSPC flop inverts, so flop B needs count_a inverted to give count_b = count_a one cycle later} 2180 0 0 0 0.2 0.2 {}

T {flop B, count_b <= count_a} 2480 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=M24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -500 0 0 {name=l93 lab=count_a_n}
C {lab_pin.sym} 2520 -530 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2520 -500 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2520 -470 0 1 {name=l96 lab=b_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -300 0 0 {name=l97 lab=clk}
C {lab_pin.sym} 2520 -330 0 1 {name=l98 lab=b_pullup}
C {lab_pin.sym} 2520 -300 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2520 -270 0 1 {name=l100 lab=b_stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -100 0 0 {name=l101 lab=count_a_n}
C {lab_pin.sym} 2520 -130 0 1 {name=l102 lab=b_stage1}
C {lab_pin.sym} 2520 -100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2520 -70 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 2820 -330 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2820 -300 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l108 lab=b_stage2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l109 lab=b_stage1}
C {lab_pin.sym} 2820 -130 0 1 {name=l110 lab=b_stage2}
C {lab_pin.sym} 2820 -100 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2820 -70 0 1 {name=l112 lab=b_stage2_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 2820 70 0 1 {name=l114 lab=b_stage2_stack}
C {lab_pin.sym} 2820 100 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2820 130 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=l117 lab=b_stage2}
C {lab_pin.sym} 3120 -330 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 3120 -300 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3120 -270 0 1 {name=l120 lab=count_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -100 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -100 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 3120 -130 0 1 {name=l122 lab=count_b}
C {lab_pin.sym} 3120 -100 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3120 -70 0 1 {name=l124 lab=b_stage3_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l125 lab=b_stage2}
C {lab_pin.sym} 3120 70 0 1 {name=l126 lab=b_stage3_stack}
C {lab_pin.sym} 3120 100 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3120 130 0 1 {name=l128 lab=vss}
T {same stage 2 and 3 as flop A, so count_a and count_b switch together} 2780 220 0 0 0.2 0.2 {}

T {toggle, clocked by count_a rising} 3480 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -500 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -500 0 0 {name=l129 lab=toggle}
C {lab_pin.sym} 3520 -530 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 3520 -500 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3520 -470 0 1 {name=l132 lab=toggle_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -300 0 0 {name=l133 lab=count_a}
C {lab_pin.sym} 3520 -330 0 1 {name=l134 lab=toggle_pullup}
C {lab_pin.sym} 3520 -300 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3520 -270 0 1 {name=l136 lab=toggle_stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -100 0 0 {name=l137 lab=toggle}
C {lab_pin.sym} 3520 -130 0 1 {name=l138 lab=toggle_stage1}
C {lab_pin.sym} 3520 -100 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3520 -70 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -300 0 0 {name=l141 lab=count_a}
C {lab_pin.sym} 3820 -330 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 3820 -300 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3820 -270 0 1 {name=l144 lab=toggle_stage2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -100 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 -100 0 0 {name=l145 lab=toggle_stage1}
C {lab_pin.sym} 3820 -130 0 1 {name=l146 lab=toggle_stage2}
C {lab_pin.sym} 3820 -100 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3820 -70 0 1 {name=l148 lab=toggle_stage2_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 100 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 100 0 0 {name=l149 lab=count_a}
C {lab_pin.sym} 3820 70 0 1 {name=l150 lab=toggle_stage2_stack}
C {lab_pin.sym} 3820 100 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3820 130 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -300 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -300 0 0 {name=l153 lab=toggle_stage2}
C {lab_pin.sym} 4120 -330 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 4120 -300 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 4120 -270 0 1 {name=l156 lab=toggle}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -100 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 -100 0 0 {name=l157 lab=count_a}
C {lab_pin.sym} 4120 -130 0 1 {name=l158 lab=toggle}
C {lab_pin.sym} 4120 -100 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 4120 -70 0 1 {name=l160 lab=toggle_stage3_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 100 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 100 0 0 {name=l161 lab=toggle_stage2}
C {lab_pin.sym} 4120 70 0 1 {name=l162 lab=toggle_stage3_stack}
C {lab_pin.sym} 4120 100 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4120 130 0 1 {name=l164 lab=vss}
T {runs at clk / 3 at most, so minimum-ratio sizes} 3780 220 0 0 0.2 0.2 {}

T {output inverter} 4380 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -300 0 0 {name=l165 lab=toggle}
C {lab_pin.sym} 4420 -330 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 4420 -300 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 4420 -270 0 1 {name=l168 lab=div}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -100 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -100 0 0 {name=l169 lab=toggle}
C {lab_pin.sym} 4420 -130 0 1 {name=l170 lab=div}
C {lab_pin.sym} 4420 -100 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 4420 -70 0 1 {name=l172 lab=vss}
T {toggle floats while count_a is low, so div is driven from it through a static stage} 4380 0 0 0 0.2 0.2 {}

T {wire loads} 980 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 550 0 0 {name=C1 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1000 520 0 1 {name=l173 lab=clk}
C {lab_pin.sym} 1000 580 0 1 {name=l174 lab=vss}
T {clk spine over both flops, 25 um, 2.5 fF} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 550 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 520 0 1 {name=l175 lab=count_a}
C {lab_pin.sym} 1600 580 0 1 {name=l176 lab=vss}
T {to flop A, inverter and toggle, 20 um, 2 fF} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 550 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2200 520 0 1 {name=l177 lab=count_b}
C {lab_pin.sym} 2200 580 0 1 {name=l178 lab=vss}
T {back to flop A, 15 um, 1.5 fF} 2240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 550 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 520 0 1 {name=l179 lab=count_a_n}
C {lab_pin.sym} 2800 580 0 1 {name=l180 lab=vss}
T {inverter to flop B, 5 um, 0.5 fF} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 550 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3400 520 0 1 {name=l181 lab=toggle}
C {lab_pin.sym} 3400 580 0 1 {name=l182 lab=vss}
T {to mode gate and output, 20 um, 2 fF} 3440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 550 0 0 {name=C6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 4000 520 0 1 {name=l183 lab=mode_four}
C {lab_pin.sym} 4000 580 0 1 {name=l184 lab=vss}
T {mode gate to flop A, 15 um, 1.5 fF} 4040 540 0 0 0.2 0.2 {}
