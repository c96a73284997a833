v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -300 -900 0 0 0.3 0.3 {}
T {sampler.sch    Sense-amplifier flip-flop for the bang-bang path} -300 -870 0 0 0.3 0.3 {}
T {============================================================} -300 -840 0 0 0.3 0.3 {}
T {Floorplan about 16 x 12 um: dummies, latch, then SR latch, left to right} -300 -790 0 0 0.2 0.2 {}

C {iopin.sym} -300 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -650 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -550 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=div}
C {opin.sym} -300 -450 0 0 {name=p5 lab=early}

T {div load} -40 -520 0 0 0.25 0.25 {}
T {The latch compares div with ref itself. The two input devices see the same edge shape from matched buffers, so the threshold sits at equal timing whatever the corner, and no delay has to track the aperture} -40 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=div}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
T {dummy as the tail device, so div carries the load that M5 puts on ref} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=div}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=vdd}
T {dummy as the four precharge devices} 60 -30 0 0 0.2 0.2 {}

T {StrongARM latch} 280 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 320 -630 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -600 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -570 0 1 {name=l20 lab=set_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 320 -430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l24 lab=set_n}
T {precharge, small to keep the ref load low} 360 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l25 lab=reset_n}
C {lab_pin.sym} 320 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l28 lab=set_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=reset_n}
C {lab_pin.sym} 320 -30 0 1 {name=l30 lab=set_n}
C {lab_pin.sym} 320 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l32 lab=set_drain}
T {regeneration pair at half the input width} 360 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l33 lab=div}
C {lab_pin.sym} 320 170 0 1 {name=l34 lab=set_drain}
C {lab_pin.sym} 320 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=l36 lab=tail}
T {input pair 2u for a fast first phase} 360 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 620 -630 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 -570 0 1 {name=l40 lab=reset_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l41 lab=ref}
C {lab_pin.sym} 620 -430 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l44 lab=reset_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=set_n}
C {lab_pin.sym} 620 -230 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l48 lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l49 lab=set_n}
C {lab_pin.sym} 620 -30 0 1 {name=l50 lab=reset_n}
C {lab_pin.sym} 620 0 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l52 lab=reset_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 620 170 0 1 {name=l54 lab=reset_drain}
C {lab_pin.sym} 620 200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l56 lab=tail}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 400 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 770 370 0 1 {name=l102 lab=set_drain}
C {lab_pin.sym} 770 400 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 770 430 0 1 {name=l104 lab=reset_drain}
T {always-on link between the drains. When div moves during evaluation the winning side keeps a path to tail and resolves (without it 3 ns at the threshold)} 810 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 400 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 470 370 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 470 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 470 430 0 1 {name=l60 lab=vss}
T {tail as wide as one input device} 510 460 0 0 0.2 0.2 {}

T {SR latch, NAND pair} 880 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l61 lab=set_n}
C {lab_pin.sym} 920 -430 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l64 lab=early}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l65 lab=late}
C {lab_pin.sym} 920 -230 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l68 lab=early}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l69 lab=late}
C {lab_pin.sym} 920 -30 0 1 {name=l70 lab=early}
C {lab_pin.sym} 920 0 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l72 lab=early_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l73 lab=set_n}
C {lab_pin.sym} 920 170 0 1 {name=l74 lab=early_stack}
C {lab_pin.sym} 920 200 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 230 0 1 {name=l76 lab=vss}
T {set_n gates the device at vss. Its channel is then on whatever the latch holds, so the load on set_n does not depend on the last decision (else 3.5 ps of hysteresis)} 960 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l77 lab=reset_n}
C {lab_pin.sym} 1220 -430 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l80 lab=late}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l81 lab=early}
C {lab_pin.sym} 1220 -230 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 -200 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l84 lab=late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l85 lab=early}
C {lab_pin.sym} 1220 -30 0 1 {name=l86 lab=late}
C {lab_pin.sym} 1220 0 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l88 lab=late_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l89 lab=reset_n}
C {lab_pin.sym} 1220 170 0 1 {name=l90 lab=late_stack}
C {lab_pin.sym} 1220 200 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=l92 lab=vss}
T {late mirrors early, so set_n and reset_n see equal loads} 1260 100 0 0 0.2 0.2 {}

T {wire loads} 1480 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l93 lab=set_n}
C {lab_pin.sym} 1500 -370 0 1 {name=l94 lab=vss}
T {latch to SR latch, 10 um, 1 fF} 1540 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l95 lab=reset_n}
C {lab_pin.sym} 1500 -170 0 1 {name=l96 lab=vss}
T {latch to SR latch, 10 um, 1 fF} 1540 -210 0 0 0.2 0.2 {}
