v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=modin}
C {opin.sym} -400 200 0 0 {name=p6 lab=modout}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {ipin.sym} -400 280 0 0 {name=p8 lab=restart_b}
T {on the rising edge of clk: out' = not out or e, modout' = not out and modin; e = modout and p} 0 -250 0 0 0.15 0.15 {}
T {restart_b low holds out and modout at 0 whatever the clock does; it must rise while clk is low} 0 -220 0 0 0.15 0.15 {}
T {output flop, the modulus loop closes through its first stage} 300 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 lab=a_A}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {stage 1 nor: three PMOS in series, so 1.5u} 340 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 0 {name=l5 lab=d_A}
C {lab_pin.sym} 280 150 0 0 {name=l6 lab=e}
C {lab_pin.sym} 320 120 0 0 {name=l7 lab=a_A}
C {lab_pin.sym} 320 150 0 0 {name=l8 lab=vdd}
T {series PMOS} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l9 lab=x_A}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=d_A}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=vdd}
T {clock switch, open while clk is low} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=x_A}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
T {parallel pull-down} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l17 lab=x_A}
C {lab_pin.sym} 280 450 0 0 {name=l18 lab=e}
C {lab_pin.sym} 320 480 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l20 lab=vss}
T {parallel pull-down} 340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=y_A}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
T {stage 2, precharged while clk is low} 640 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MA7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l25 lab=y_A}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=x_A}
C {lab_pin.sym} 620 180 0 0 {name=l27 lab=b_A}
C {lab_pin.sym} 620 150 0 0 {name=l28 lab=vss}
T {wide evaluate stack keeps the stage-3 glitch small} 640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MA8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=b_A}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
T {same as M7} 640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=y_A}
C {lab_pin.sym} 920 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vdd}
T {stage 3, holds while clk is low} 940 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MA10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 880 150 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 920 180 0 0 {name=l39 lab=c_A}
C {lab_pin.sym} 920 150 0 0 {name=l40 lab=vss}
T {narrower than stage 2 so y wins the race at the edge} 940 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MA11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=c_A}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=y_A}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=r_A}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vss}
T {same as M10} 940 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MA12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vdd}
T {output inverter} 1240 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MA13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1180 150 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1220 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l52 lab=vss}
T {half the PMOS width} 1240 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CA1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l53 lab=x_A}
C {lab_pin.sym} 1500 330 0 0 {name=l54 lab=vss}
T {wire} 1520 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 300 0 0 {name=CA2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 270 0 0 {name=l55 lab=y_A}
C {lab_pin.sym} 1650 330 0 0 {name=l56 lab=vss}
T {wire} 1670 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=CA3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1800 330 0 0 {name=l58 lab=vss}
T {wire} 1820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1950 300 0 0 {name=CA4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 270 0 0 {name=l59 lab=a_A}
C {lab_pin.sym} 1950 330 0 0 {name=l60 lab=vss}
T {wire} 1970 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CA5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l61 lab=b_A}
C {lab_pin.sym} 2100 330 0 0 {name=l62 lab=vss}
T {wire} 2120 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2250 300 0 0 {name=CA6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 270 0 0 {name=l63 lab=c_A}
C {lab_pin.sym} 2250 330 0 0 {name=l64 lab=vss}
T {wire} 2270 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=CA7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l65 lab=d_A}
C {lab_pin.sym} 2400 330 0 0 {name=l66 lab=vss}
T {wire} 2420 300 0 0 0.15 0.15 {}
T {modulus flop} 300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=a_B}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=qb}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=vdd}
T {stage 1 nand: parallel pull-up} 40 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l71 lab=a_B}
C {lab_pin.sym} 280 800 0 0 {name=l72 lab=modin}
C {lab_pin.sym} 320 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l74 lab=vdd}
T {parallel pull-up} 340 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 950 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 980 0 0 {name=l75 lab=x_B}
C {lab_pin.sym} 280 950 0 0 {name=l76 lab=clk}
C {lab_pin.sym} 320 920 0 0 {name=l77 lab=a_B}
C {lab_pin.sym} 320 950 0 0 {name=l78 lab=vdd}
T {clock switch, open while clk is low} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l79 lab=x_B}
C {lab_pin.sym} 280 1100 0 0 {name=l80 lab=qb}
C {lab_pin.sym} 320 1130 0 0 {name=l81 lab=d_B}
C {lab_pin.sym} 320 1100 0 0 {name=l82 lab=vss}
T {series pull-down, so twice the single width} 340 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l83 lab=d_B}
C {lab_pin.sym} 280 1250 0 0 {name=l84 lab=modin}
C {lab_pin.sym} 320 1280 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 320 1250 0 0 {name=l86 lab=vss}
T {series pull-down} 340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l87 lab=y_B}
C {lab_pin.sym} 580 800 0 0 {name=l88 lab=clk}
C {lab_pin.sym} 620 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=vdd}
T {stage 2, precharged while clk is low} 640 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 950 0 0 {name=MB7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l91 lab=y_B}
C {lab_pin.sym} 580 950 0 0 {name=l92 lab=x_B}
C {lab_pin.sym} 620 980 0 0 {name=l93 lab=b_B}
C {lab_pin.sym} 620 950 0 0 {name=l94 lab=vss}
T {wide evaluate stack keeps the stage-3 glitch small} 640 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MB8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l95 lab=b_B}
C {lab_pin.sym} 580 1100 0 0 {name=l96 lab=clk}
C {lab_pin.sym} 620 1130 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l98 lab=vss}
T {same as M7} 640 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l99 lab=mb}
C {lab_pin.sym} 880 800 0 0 {name=l100 lab=y_B}
C {lab_pin.sym} 920 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l102 lab=vdd}
T {stage 3, holds while clk is low} 940 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=MB10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l103 lab=mb}
C {lab_pin.sym} 880 950 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 920 980 0 0 {name=l105 lab=c_B}
C {lab_pin.sym} 920 950 0 0 {name=l106 lab=vss}
T {narrower than stage 2 so y wins the race at the edge} 940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MB11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l107 lab=c_B}
C {lab_pin.sym} 880 1100 0 0 {name=l108 lab=y_B}
C {lab_pin.sym} 920 1130 0 0 {name=l109 lab=r_B}
C {lab_pin.sym} 920 1100 0 0 {name=l110 lab=vss}
T {same as M10} 940 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MB12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=modout}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=mb}
C {lab_pin.sym} 1220 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l114 lab=vdd}
T {output inverter} 1240 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=MB13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 0 {name=l115 lab=modout}
C {lab_pin.sym} 1180 950 0 0 {name=l116 lab=mb}
C {lab_pin.sym} 1220 980 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1220 950 0 0 {name=l118 lab=vss}
T {half the PMOS width} 1240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1100 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 0 {name=l119 lab=x_B}
C {lab_pin.sym} 1500 1130 0 0 {name=l120 lab=vss}
T {wire} 1520 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1100 0 0 {name=CB2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 1070 0 0 {name=l121 lab=y_B}
C {lab_pin.sym} 1650 1130 0 0 {name=l122 lab=vss}
T {wire} 1670 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CB3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l123 lab=mb}
C {lab_pin.sym} 1800 1130 0 0 {name=l124 lab=vss}
T {wire} 1820 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1100 0 0 {name=CB4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 1070 0 0 {name=l125 lab=a_B}
C {lab_pin.sym} 1950 1130 0 0 {name=l126 lab=vss}
T {wire} 1970 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1100 0 0 {name=CB5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 0 {name=l127 lab=b_B}
C {lab_pin.sym} 2100 1130 0 0 {name=l128 lab=vss}
T {wire} 2120 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2250 1100 0 0 {name=CB6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 1070 0 0 {name=l129 lab=c_B}
C {lab_pin.sym} 2250 1130 0 0 {name=l130 lab=vss}
T {wire} 2270 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=CB7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l131 lab=d_B}
C {lab_pin.sym} 2400 1130 0 0 {name=l132 lab=vss}
T {wire} 2420 1100 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 1600 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 1580 0 0 {name=l133 lab=modout}
C {lab_pin.sym} 240 1620 0 0 {name=l134 lab=p}
C {lab_pin.sym} 360 1600 0 0 {name=l135 lab=e}
T {swallow request, one gate} 370 1630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l136 lab=clk}
C {lab_pin.sym} 600 1630 0 0 {name=l137 lab=vss}
T {clock wire to two flops} 620 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 1600 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 750 1570 0 0 {name=l138 lab=out}
C {lab_pin.sym} 750 1630 0 0 {name=l139 lab=vss}
T {output wire to the next cell} 770 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l140 lab=modout}
C {lab_pin.sym} 900 1630 0 0 {name=l141 lab=vss}
T {wire to the faster cell} 920 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 1570 0 0 {name=l142 lab=e}
C {lab_pin.sym} 1050 1630 0 0 {name=l143 lab=vss}
T {wire} 1070 1600 0 0 0.15 0.15 {}
T {restart: qb and mb held high, their pull-downs cut, so nothing fights the hold} 1300 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MA14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l144 lab=r_A}
C {lab_pin.sym} 880 450 0 0 {name=l145 lab=restart_b}
C {lab_pin.sym} 920 480 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=l147 lab=vss}
T {cuts qb's pull-down in restart; twice M11, so the out edge slows only a few ps} 940 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MA15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l148 lab=qb}
C {lab_pin.sym} 1280 0 0 0 {name=l149 lab=restart_b}
C {lab_pin.sym} 1320 -30 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l151 lab=vdd}
T {holds qb high (out low) in restart; no fight, so small} 1340 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MB14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l152 lab=r_B}
C {lab_pin.sym} 880 1250 0 0 {name=l153 lab=restart_b}
C {lab_pin.sym} 920 1280 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 920 1250 0 0 {name=l155 lab=vss}
T {cuts mb's pull-down in restart, as MA14} 940 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MB15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l156 lab=mb}
C {lab_pin.sym} 1280 800 0 0 {name=l157 lab=restart_b}
C {lab_pin.sym} 1320 770 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l159 lab=vdd}
T {holds mb high (modout low) in restart, as MA15} 1340 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l160 lab=r_A}
C {lab_pin.sym} 1200 1630 0 0 {name=l161 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1600 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1570 0 0 {name=l162 lab=r_B}
C {lab_pin.sym} 1350 1630 0 0 {name=l163 lab=vss}
T {restart wire, each} 1220 1650 0 0 0.15 0.15 {}
