v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=in}
C {opin.sym} -200 280 0 0 {name=p4 lab=tap0}
C {opin.sym} -200 340 0 0 {name=p5 lab=tap1}
C {opin.sym} -200 400 0 0 {name=p6 lab=tap2}
C {opin.sym} -200 460 0 0 {name=p7 lab=tap3}
T {tap0 lags in by about the SAFF aperture, so the sign sampler decides at equal edges.} -200 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l8 lab=m0}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=in}
C {lab_pin.sym} 320 70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l11 lab=vdd}
T {pre-delay matched to the SAFF aperture} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MN0 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l12 lab=m0}
C {lab_pin.sym} 600 100 0 0 {name=l13 lab=in}
C {lab_pin.sym} 640 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l15 lab=vss}
T {half the PMOS width} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l16 lab=tap0}
C {lab_pin.sym} 920 100 0 0 {name=l17 lab=m0}
C {lab_pin.sym} 960 70 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l19 lab=vdd}
T {sized as the tap stages, so every stage sees one edge rate} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l20 lab=tap0}
C {lab_pin.sym} 1240 100 0 0 {name=l21 lab=m0}
C {lab_pin.sym} 1280 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l23 lab=vss}
T {half the PMOS width} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l24 lab=m1}
C {lab_pin.sym} 1560 100 0 0 {name=l25 lab=tap0}
C {lab_pin.sym} 1600 70 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1600 100 0 0 {name=l27 lab=vdd}
T {two stages a tap set tau} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l28 lab=m1}
C {lab_pin.sym} 1880 100 0 0 {name=l29 lab=tap0}
C {lab_pin.sym} 1920 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l31 lab=vss}
T {half the PMOS width} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l32 lab=tap1}
C {lab_pin.sym} 280 320 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 320 290 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 320 0 0 {name=l35 lab=vdd}
T {two stages a tap set tau} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MN3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l36 lab=tap1}
C {lab_pin.sym} 600 320 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 640 350 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l39 lab=vss}
T {half the PMOS width} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MP4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 350 0 0 {name=l40 lab=m2}
C {lab_pin.sym} 920 320 0 0 {name=l41 lab=tap1}
C {lab_pin.sym} 960 290 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 960 320 0 0 {name=l43 lab=vdd}
T {two stages a tap set tau} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l44 lab=m2}
C {lab_pin.sym} 1240 320 0 0 {name=l45 lab=tap1}
C {lab_pin.sym} 1280 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l47 lab=vss}
T {half the PMOS width} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=MP5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l48 lab=tap2}
C {lab_pin.sym} 1560 320 0 0 {name=l49 lab=m2}
C {lab_pin.sym} 1600 290 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1600 320 0 0 {name=l51 lab=vdd}
T {two stages a tap set tau} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=MN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l52 lab=tap2}
C {lab_pin.sym} 1880 320 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 1920 350 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1920 320 0 0 {name=l55 lab=vss}
T {half the PMOS width} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MP6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l56 lab=m3}
C {lab_pin.sym} 280 540 0 0 {name=l57 lab=tap2}
C {lab_pin.sym} 320 510 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 320 540 0 0 {name=l59 lab=vdd}
T {two stages a tap set tau} 240 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=MN6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l60 lab=m3}
C {lab_pin.sym} 600 540 0 0 {name=l61 lab=tap2}
C {lab_pin.sym} 640 570 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 640 540 0 0 {name=l63 lab=vss}
T {half the PMOS width} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MP7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l64 lab=tap3}
C {lab_pin.sym} 920 540 0 0 {name=l65 lab=m3}
C {lab_pin.sym} 960 510 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 960 540 0 0 {name=l67 lab=vdd}
T {two stages a tap set tau} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 540 0 0 {name=MN7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 0 {name=l68 lab=tap3}
C {lab_pin.sym} 1240 540 0 0 {name=l69 lab=m3}
C {lab_pin.sym} 1280 570 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1280 540 0 0 {name=l71 lab=vss}
T {half the PMOS width} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 540 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l72 lab=m0}
C {lab_pin.sym} 1580 570 0 0 {name=l73 lab=vss}
T {wire estimate} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 540 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 510 0 0 {name=l74 lab=tap0}
C {lab_pin.sym} 1900 570 0 0 {name=l75 lab=vss}
T {wire estimate} 1840 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 760 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 730 0 0 {name=l76 lab=m1}
C {lab_pin.sym} 300 790 0 0 {name=l77 lab=vss}
T {wire estimate} 240 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 760 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l78 lab=tap1}
C {lab_pin.sym} 620 790 0 0 {name=l79 lab=vss}
T {wire estimate} 560 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 760 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 730 0 0 {name=l80 lab=m2}
C {lab_pin.sym} 940 790 0 0 {name=l81 lab=vss}
T {wire estimate} 880 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 760 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l82 lab=tap2}
C {lab_pin.sym} 1260 790 0 0 {name=l83 lab=vss}
T {wire estimate} 1200 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 760 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1580 730 0 0 {name=l84 lab=m3}
C {lab_pin.sym} 1580 790 0 0 {name=l85 lab=vss}
T {wire estimate} 1520 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 760 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l86 lab=tap3}
C {lab_pin.sym} 1900 790 0 0 {name=l87 lab=vss}
T {wire estimate} 1840 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=MP8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l88 lab=m4}
C {lab_pin.sym} 280 980 0 0 {name=l89 lab=tap3}
C {lab_pin.sym} 320 950 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 320 980 0 0 {name=l91 lab=vdd}
T {dummy stage, loads tap3 as the others} 240 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 980 0 0 {name=MN8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l92 lab=m4}
C {lab_pin.sym} 600 980 0 0 {name=l93 lab=tap3}
C {lab_pin.sym} 640 1010 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 640 980 0 0 {name=l95 lab=vss}
T {dummy stage} 560 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 980 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 950 0 0 {name=l96 lab=m4}
C {lab_pin.sym} 940 1010 0 0 {name=l97 lab=vss}
T {wire estimate} 880 1025 0 0 0.15 0.15 {}
