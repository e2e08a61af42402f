v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=d}
C {ipin.sym} -200 280 0 0 {name=p4 lab=clk}
C {opin.sym} -200 340 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=db}
C {lab_pin.sym} 280 100 0 0 {name=l7 lab=d}
C {lab_pin.sym} 320 70 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l9 lab=vdd}
T {complement of d for the pair} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l10 lab=db}
C {lab_pin.sym} 600 100 0 0 {name=l11 lab=d}
C {lab_pin.sym} 640 130 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l13 lab=vss}
T {complement of d for the pair} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=M0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 920 100 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 960 130 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 960 100 0 0 {name=l17 lab=vss}
T {tail: fast evaluation} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 1240 100 0 0 {name=l19 lab=d}
C {lab_pin.sym} 1280 130 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 1280 100 0 0 {name=l21 lab=vss}
T {input pair, light load on the line} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 1560 100 0 0 {name=l23 lab=db}
C {lab_pin.sym} 1600 130 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1600 100 0 0 {name=l25 lab=vss}
T {input pair, light load on the line} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 1880 100 0 0 {name=l27 lab=o2}
C {lab_pin.sym} 1920 130 0 0 {name=l28 lab=x1}
C {lab_pin.sym} 1920 100 0 0 {name=l29 lab=vss}
T {cross-coupled NMOS} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l30 lab=o2}
C {lab_pin.sym} 280 320 0 0 {name=l31 lab=o1}
C {lab_pin.sym} 320 350 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 320 320 0 0 {name=l33 lab=vss}
T {cross-coupled NMOS} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 600 320 0 0 {name=l35 lab=o2}
C {lab_pin.sym} 640 290 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l37 lab=vdd}
T {cross-coupled PMOS} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 350 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 920 320 0 0 {name=l39 lab=o1}
C {lab_pin.sym} 960 290 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 960 320 0 0 {name=l41 lab=vdd}
T {cross-coupled PMOS} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 1240 320 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1280 290 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 320 0 0 {name=l45 lab=vdd}
T {precharge} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l46 lab=o2}
C {lab_pin.sym} 1560 320 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 1600 290 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1600 320 0 0 {name=l49 lab=vdd}
T {precharge} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 320 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 350 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 1880 320 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 1920 290 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1920 320 0 0 {name=l53 lab=vdd}
T {precharge, no memory} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 280 540 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 320 510 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 320 540 0 0 {name=l57 lab=vdd}
T {precharge, no memory} 240 585 0 0 0.15 0.15 {}
T {Inverters isolate o1 and o2 from the output latch, so its state loads neither side and the decision keeps no memory.} -200 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 600 540 0 0 {name=l59 lab=o1}
C {lab_pin.sym} 640 510 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 640 540 0 0 {name=l61 lab=vdd}
T {isolating inverter, equal load} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 540 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 510 0 0 {name=l62 lab=s1}
C {lab_pin.sym} 920 540 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 960 570 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 960 540 0 0 {name=l65 lab=vss}
T {isolating inverter, equal load} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 540 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l66 lab=s2}
C {lab_pin.sym} 1240 540 0 0 {name=l67 lab=o2}
C {lab_pin.sym} 1280 510 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1280 540 0 0 {name=l69 lab=vdd}
T {isolating inverter, equal load} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 540 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 510 0 0 {name=l70 lab=s2}
C {lab_pin.sym} 1560 540 0 0 {name=l71 lab=o2}
C {lab_pin.sym} 1600 570 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1600 540 0 0 {name=l73 lab=vss}
T {isolating inverter, equal load} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 540 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 1880 540 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1920 510 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1920 540 0 0 {name=l77 lab=vdd}
T {NOR latch, series PMOS} 1840 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 280 760 0 0 {name=l79 lab=s1}
C {lab_pin.sym} 320 730 0 0 {name=l80 lab=p1}
C {lab_pin.sym} 320 760 0 0 {name=l81 lab=vdd}
T {NOR latch, series PMOS} 240 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 600 760 0 0 {name=l83 lab=s1}
C {lab_pin.sym} 640 790 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 640 760 0 0 {name=l85 lab=vss}
T {NOR latch: s1 resets qb} 560 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 760 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 730 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 920 760 0 0 {name=l87 lab=q}
C {lab_pin.sym} 960 790 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 960 760 0 0 {name=l89 lab=vss}
T {NOR latch} 880 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 760 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 790 0 0 {name=l90 lab=p2}
C {lab_pin.sym} 1240 760 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1280 730 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1280 760 0 0 {name=l93 lab=vdd}
T {NOR latch, series PMOS} 1200 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 760 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 790 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1560 760 0 0 {name=l95 lab=s2}
C {lab_pin.sym} 1600 730 0 0 {name=l96 lab=p2}
C {lab_pin.sym} 1600 760 0 0 {name=l97 lab=vdd}
T {NOR latch, series PMOS} 1520 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 760 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 730 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1880 760 0 0 {name=l99 lab=s2}
C {lab_pin.sym} 1920 790 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1920 760 0 0 {name=l101 lab=vss}
T {NOR latch: s2 clears q} 1840 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 980 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l102 lab=q}
C {lab_pin.sym} 280 980 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 320 1010 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 320 980 0 0 {name=l105 lab=vss}
T {NOR latch} 240 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 980 0 0 {name=CW0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l106 lab=db}
C {lab_pin.sym} 620 1010 0 0 {name=l107 lab=vss}
T {wire estimate} 560 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 980 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 950 0 0 {name=l108 lab=tail}
C {lab_pin.sym} 940 1010 0 0 {name=l109 lab=vss}
T {wire estimate} 880 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 980 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 950 0 0 {name=l110 lab=x1}
C {lab_pin.sym} 1260 1010 0 0 {name=l111 lab=vss}
T {wire estimate} 1200 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 980 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1580 950 0 0 {name=l112 lab=x2}
C {lab_pin.sym} 1580 1010 0 0 {name=l113 lab=vss}
T {wire estimate} 1520 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 980 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 950 0 0 {name=l114 lab=o1}
C {lab_pin.sym} 1900 1010 0 0 {name=l115 lab=vss}
T {wire estimate} 1840 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l116 lab=o2}
C {lab_pin.sym} 300 1230 0 0 {name=l117 lab=vss}
T {wire estimate} 240 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 1200 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l118 lab=s1}
C {lab_pin.sym} 620 1230 0 0 {name=l119 lab=vss}
T {wire estimate} 560 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 1200 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l120 lab=s2}
C {lab_pin.sym} 940 1230 0 0 {name=l121 lab=vss}
T {wire estimate} 880 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1200 0 0 {name=CW8 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l122 lab=p1}
C {lab_pin.sym} 1260 1230 0 0 {name=l123 lab=vss}
T {wire estimate} 1200 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 1200 0 0 {name=CW9 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l124 lab=p2}
C {lab_pin.sym} 1580 1230 0 0 {name=l125 lab=vss}
T {wire estimate} 1520 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1200 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 1900 1230 0 0 {name=l127 lab=vss}
T {wire estimate} 1840 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1420 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1390 0 0 {name=l128 lab=q}
C {lab_pin.sym} 300 1450 0 0 {name=l129 lab=vss}
T {wire estimate} 240 1465 0 0 0.15 0.15 {}
