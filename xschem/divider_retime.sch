v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d}
C {opin.sym} -400 160 0 0 {name=p5 lab=q}
T {retiming flop, rising edge} 0 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a_A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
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
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=d}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l37 lab=q}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 920 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
T {output inverter} 940 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MA11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l41 lab=q}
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
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l57 lab=q}
C {lab_pin.sym} 0 530 0 0 {name=l58 lab=vss}
T {wire to the detector} 20 500 0 0 0.15 0.15 {}
