v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=in}
C {opin.sym} -200 280 0 0 {name=p4 lab=tap1}
C {opin.sym} -200 340 0 0 {name=p5 lab=tap2}
C {opin.sym} -200 400 0 0 {name=p6 lab=tap3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP0 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=m1}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=in}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l10 lab=vdd}
T {long l sets tau near 40 ps at two stages} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MN0 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 600 100 0 0 {name=l12 lab=in}
C {lab_pin.sym} 640 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l14 lab=vss}
T {as the PMOS, half width} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MP1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l15 lab=tap1}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=m1}
C {lab_pin.sym} 960 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l18 lab=vdd}
T {long l sets tau near 40 ps at two stages} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MN1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l19 lab=tap1}
C {lab_pin.sym} 1240 100 0 0 {name=l20 lab=m1}
C {lab_pin.sym} 1280 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l22 lab=vss}
T {as the PMOS, half width} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=MP2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l23 lab=m2}
C {lab_pin.sym} 1560 100 0 0 {name=l24 lab=tap1}
C {lab_pin.sym} 1600 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 100 0 0 {name=l26 lab=vdd}
T {long l sets tau near 40 ps at two stages} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MN2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 1880 100 0 0 {name=l28 lab=tap1}
C {lab_pin.sym} 1920 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l30 lab=vss}
T {as the PMOS, half width} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MP3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l31 lab=tap2}
C {lab_pin.sym} 280 320 0 0 {name=l32 lab=m2}
C {lab_pin.sym} 320 290 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 320 320 0 0 {name=l34 lab=vdd}
T {long l sets tau near 40 ps at two stages} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MN3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l35 lab=tap2}
C {lab_pin.sym} 600 320 0 0 {name=l36 lab=m2}
C {lab_pin.sym} 640 350 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=vss}
T {as the PMOS, half width} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MP4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 350 0 0 {name=l39 lab=m3}
C {lab_pin.sym} 920 320 0 0 {name=l40 lab=tap2}
C {lab_pin.sym} 960 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 960 320 0 0 {name=l42 lab=vdd}
T {long l sets tau near 40 ps at two stages} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MN4 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l43 lab=m3}
C {lab_pin.sym} 1240 320 0 0 {name=l44 lab=tap2}
C {lab_pin.sym} 1280 350 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l46 lab=vss}
T {as the PMOS, half width} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=MP5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l47 lab=tap3}
C {lab_pin.sym} 1560 320 0 0 {name=l48 lab=m3}
C {lab_pin.sym} 1600 290 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1600 320 0 0 {name=l50 lab=vdd}
T {long l sets tau near 40 ps at two stages} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=MN5 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l51 lab=tap3}
C {lab_pin.sym} 1880 320 0 0 {name=l52 lab=m3}
C {lab_pin.sym} 1920 350 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1920 320 0 0 {name=l54 lab=vss}
T {as the PMOS, half width} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 540 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 510 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 300 570 0 0 {name=l56 lab=vss}
T {wire estimate} 240 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 540 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l57 lab=tap1}
C {lab_pin.sym} 620 570 0 0 {name=l58 lab=vss}
T {wire estimate} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 540 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 510 0 0 {name=l59 lab=m2}
C {lab_pin.sym} 940 570 0 0 {name=l60 lab=vss}
T {wire estimate} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 540 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 510 0 0 {name=l61 lab=tap2}
C {lab_pin.sym} 1260 570 0 0 {name=l62 lab=vss}
T {wire estimate} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 540 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l63 lab=m3}
C {lab_pin.sym} 1580 570 0 0 {name=l64 lab=vss}
T {wire estimate} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 540 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 510 0 0 {name=l65 lab=tap3}
C {lab_pin.sym} 1900 570 0 0 {name=l66 lab=vss}
T {wire estimate} 1840 585 0 0 0.15 0.15 {}
