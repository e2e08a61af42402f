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
T {out: q' = not q or e; e' = not q and modin and p; modout' = not q and modin, all on the rising edge of clk} 0 -200 0 0 0.15 0.15 {}
T {q flop} 0 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a_A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dq}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1, open while clk is low} 40 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l5 lab=x_A}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=a_A}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {stage 1 clock switch, as wide as M1} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=x_A}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=dq}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {half the PMOS stack width for even edges} 40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=y_A}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {stage 2, precharged while clk is low} 340 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MA5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l17 lab=y_A}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=x_A}
C {lab_pin.sym} 320 180 0 0 {name=l19 lab=b_A}
C {lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
T {wide evaluate stack keeps the stage-3 glitch small} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MA6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=b_A}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {same as M5} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=y_A}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {stage 3, holds while clk is low} 640 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MA8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=c_A}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
T {narrower than stage 2 so y wins the race at the edge} 640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MA9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=c_A}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=y_A}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {same as M8} 640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 920 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
T {output inverter} 940 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MA11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l41 lab=out}
C {lab_pin.sym} 880 150 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 920 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l44 lab=vss}
T {half the PMOS width} 940 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CA1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=x_A}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=vss}
T {wire} 1220 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 300 0 0 {name=CA2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 270 0 0 {name=l47 lab=y_A}
C {lab_pin.sym} 1350 330 0 0 {name=l48 lab=vss}
T {wire} 1370 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CA3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 1500 330 0 0 {name=l50 lab=vss}
T {wire} 1520 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 300 0 0 {name=CA4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 270 0 0 {name=l51 lab=a_A}
C {lab_pin.sym} 1650 330 0 0 {name=l52 lab=vss}
T {wire} 1670 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=CA5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l53 lab=b_A}
C {lab_pin.sym} 1800 330 0 0 {name=l54 lab=vss}
T {wire} 1820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1950 300 0 0 {name=CA6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 270 0 0 {name=l55 lab=c_A}
C {lab_pin.sym} 1950 330 0 0 {name=l56 lab=vss}
T {wire} 1970 300 0 0 0.15 0.15 {}
T {e flop} 0 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=a_B}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=de}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
T {stage 1, open while clk is low} 40 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l61 lab=x_B}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 20 720 0 0 {name=l63 lab=a_B}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=vdd}
T {stage 1 clock switch, as wide as M1} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=x_B}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=de}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
T {half the PMOS stack width for even edges} 40 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l69 lab=y_B}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vdd}
T {stage 2, precharged while clk is low} 340 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MB5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l73 lab=y_B}
C {lab_pin.sym} 280 750 0 0 {name=l74 lab=x_B}
C {lab_pin.sym} 320 780 0 0 {name=l75 lab=b_B}
C {lab_pin.sym} 320 750 0 0 {name=l76 lab=vss}
T {wide evaluate stack keeps the stage-3 glitch small} 340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MB6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l77 lab=b_B}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 320 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=vss}
T {same as M5} 340 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l81 lab=eb}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=y_B}
C {lab_pin.sym} 620 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=vdd}
T {stage 3, holds while clk is low} 640 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MB8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l85 lab=eb}
C {lab_pin.sym} 580 750 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 620 780 0 0 {name=l87 lab=c_B}
C {lab_pin.sym} 620 750 0 0 {name=l88 lab=vss}
T {narrower than stage 2 so y wins the race at the edge} 640 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MB9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l89 lab=c_B}
C {lab_pin.sym} 580 900 0 0 {name=l90 lab=y_B}
C {lab_pin.sym} 620 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l92 lab=vss}
T {same as M8} 640 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MB10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l93 lab=e}
C {lab_pin.sym} 880 600 0 0 {name=l94 lab=eb}
C {lab_pin.sym} 920 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l96 lab=vdd}
T {output inverter} 940 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MB11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l97 lab=e}
C {lab_pin.sym} 880 750 0 0 {name=l98 lab=eb}
C {lab_pin.sym} 920 780 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=l100 lab=vss}
T {half the PMOS width} 940 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l101 lab=x_B}
C {lab_pin.sym} 1200 930 0 0 {name=l102 lab=vss}
T {wire} 1220 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 900 0 0 {name=CB2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 870 0 0 {name=l103 lab=y_B}
C {lab_pin.sym} 1350 930 0 0 {name=l104 lab=vss}
T {wire} 1370 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=CB3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l105 lab=eb}
C {lab_pin.sym} 1500 930 0 0 {name=l106 lab=vss}
T {wire} 1520 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 900 0 0 {name=CB4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 870 0 0 {name=l107 lab=a_B}
C {lab_pin.sym} 1650 930 0 0 {name=l108 lab=vss}
T {wire} 1670 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=CB5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l109 lab=b_B}
C {lab_pin.sym} 1800 930 0 0 {name=l110 lab=vss}
T {wire} 1820 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1950 900 0 0 {name=CB6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 870 0 0 {name=l111 lab=c_B}
C {lab_pin.sym} 1950 930 0 0 {name=l112 lab=vss}
T {wire} 1970 900 0 0 0.15 0.15 {}
T {modout flop} 0 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l113 lab=a_C}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=dm}
C {lab_pin.sym} 20 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vdd}
T {stage 1, open while clk is low} 40 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1380 0 0 {name=l117 lab=x_C}
C {lab_pin.sym} -20 1350 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 20 1320 0 0 {name=l119 lab=a_C}
C {lab_pin.sym} 20 1350 0 0 {name=l120 lab=vdd}
T {stage 1 clock switch, as wide as M1} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=x_C}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=dm}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=vss}
T {half the PMOS stack width for even edges} 40 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l125 lab=y_C}
C {lab_pin.sym} 280 1200 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 320 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l128 lab=vdd}
T {stage 2, precharged while clk is low} 340 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MC5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 0 {name=l129 lab=y_C}
C {lab_pin.sym} 280 1350 0 0 {name=l130 lab=x_C}
C {lab_pin.sym} 320 1380 0 0 {name=l131 lab=b_C}
C {lab_pin.sym} 320 1350 0 0 {name=l132 lab=vss}
T {wide evaluate stack keeps the stage-3 glitch small} 340 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MC6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l133 lab=b_C}
C {lab_pin.sym} 280 1500 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 320 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l136 lab=vss}
T {same as M5} 340 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l137 lab=mb}
C {lab_pin.sym} 580 1200 0 0 {name=l138 lab=y_C}
C {lab_pin.sym} 620 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l140 lab=vdd}
T {stage 3, holds while clk is low} 640 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=MC8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 0 {name=l141 lab=mb}
C {lab_pin.sym} 580 1350 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 620 1380 0 0 {name=l143 lab=c_C}
C {lab_pin.sym} 620 1350 0 0 {name=l144 lab=vss}
T {narrower than stage 2 so y wins the race at the edge} 640 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MC9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l145 lab=c_C}
C {lab_pin.sym} 580 1500 0 0 {name=l146 lab=y_C}
C {lab_pin.sym} 620 1530 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l148 lab=vss}
T {same as M8} 640 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MC10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l149 lab=modout}
C {lab_pin.sym} 880 1200 0 0 {name=l150 lab=mb}
C {lab_pin.sym} 920 1170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l152 lab=vdd}
T {output inverter} 940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=MC11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 0 {name=l153 lab=modout}
C {lab_pin.sym} 880 1350 0 0 {name=l154 lab=mb}
C {lab_pin.sym} 920 1380 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 920 1350 0 0 {name=l156 lab=vss}
T {half the PMOS width} 940 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CC1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l157 lab=x_C}
C {lab_pin.sym} 1200 1530 0 0 {name=l158 lab=vss}
T {wire} 1220 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1500 0 0 {name=CC2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1470 0 0 {name=l159 lab=y_C}
C {lab_pin.sym} 1350 1530 0 0 {name=l160 lab=vss}
T {wire} 1370 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=CC3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l161 lab=mb}
C {lab_pin.sym} 1500 1530 0 0 {name=l162 lab=vss}
T {wire} 1520 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1500 0 0 {name=CC4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 1470 0 0 {name=l163 lab=a_C}
C {lab_pin.sym} 1650 1530 0 0 {name=l164 lab=vss}
T {wire} 1670 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=CC5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l165 lab=b_C}
C {lab_pin.sym} 1800 1530 0 0 {name=l166 lab=vss}
T {wire} 1820 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1950 1500 0 0 {name=CC6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 1470 0 0 {name=l167 lab=c_C}
C {lab_pin.sym} 1950 1530 0 0 {name=l168 lab=vss}
T {wire} 1970 1500 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1800 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1780 0 0 {name=l169 lab=qb}
C {lab_pin.sym} -60 1820 0 0 {name=l170 lab=e}
C {lab_pin.sym} 60 1800 0 0 {name=l171 lab=dq}
T {modulus loop, one gate} 70 1830 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 300 1800 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 1760 0 0 {name=l172 lab=qb}
C {lab_pin.sym} 240 1800 0 0 {name=l173 lab=modin}
C {lab_pin.sym} 240 1840 0 0 {name=l174 lab=p}
C {lab_pin.sym} 360 1800 0 0 {name=l175 lab=de}
T {swallow request} 370 1830 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 1800 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1780 0 0 {name=l176 lab=qb}
C {lab_pin.sym} 540 1820 0 0 {name=l177 lab=modin}
C {lab_pin.sym} 660 1800 0 0 {name=l178 lab=dm}
T {modulus pulse to the faster cell} 670 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l179 lab=clk}
C {lab_pin.sym} 900 1830 0 0 {name=l180 lab=vss}
T {clock wire to three flops} 920 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1800 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1050 1770 0 0 {name=l181 lab=out}
C {lab_pin.sym} 1050 1830 0 0 {name=l182 lab=vss}
T {output wire to the next cell} 1070 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l183 lab=modout}
C {lab_pin.sym} 1200 1830 0 0 {name=l184 lab=vss}
T {wire to the faster cell} 1220 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1800 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1770 0 0 {name=l185 lab=dq}
C {lab_pin.sym} 1350 1830 0 0 {name=l186 lab=vss}
T {wire} 1370 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l187 lab=de}
C {lab_pin.sym} 1500 1830 0 0 {name=l188 lab=vss}
T {wire} 1520 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1800 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 1770 0 0 {name=l189 lab=dm}
C {lab_pin.sym} 1650 1830 0 0 {name=l190 lab=vss}
T {wire} 1670 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l191 lab=e}
C {lab_pin.sym} 1800 1830 0 0 {name=l192 lab=vss}
T {wire} 1820 1800 0 0 0.15 0.15 {}
