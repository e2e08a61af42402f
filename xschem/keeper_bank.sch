v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 220 0 0 {name=p3 lab=t}
C {ipin.sym} -200 280 0 0 {name=p4 lab=keeper0}
C {ipin.sym} -200 340 0 0 {name=p5 lab=keeper1}
C {ipin.sym} -200 400 0 0 {name=p6 lab=keeper2}
C {ipin.sym} -200 460 0 0 {name=p7 lab=keeper3}
T {Each set bit switches load onto the keeper node t, which slows its fall and lowers the gain.} -200 -60 0 0 0.15 0.15 {}
T {PMOS switches pass t over its whole swing, from vdd down to the keeper balance.} -200 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l8 lab=kb0}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=keeper0}
C {lab_pin.sym} 320 70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l11 lab=vdd}
T {code inverter, static} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l12 lab=kb0}
C {lab_pin.sym} 600 100 0 0 {name=l13 lab=keeper0}
C {lab_pin.sym} 640 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l15 lab=vss}
T {code inverter, static} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l16 lab=t}
C {lab_pin.sym} 920 100 0 0 {name=l17 lab=kb0}
C {lab_pin.sym} 960 70 0 0 {name=l18 lab=c0}
C {lab_pin.sym} 960 100 0 0 {name=l19 lab=vdd}
T {switch, RC under 15 ps, small junction on t} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 100 0 0 {name=C0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l20 lab=c0}
C {lab_pin.sym} 1260 130 0 0 {name=l21 lab=vss}
T {2 fF step} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 100 0 0 {name=CW0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1580 70 0 0 {name=l22 lab=c0}
C {lab_pin.sym} 1580 130 0 0 {name=l23 lab=vss}
T {wire estimate} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 0 {name=l24 lab=kb1}
C {lab_pin.sym} 1880 100 0 0 {name=l25 lab=keeper1}
C {lab_pin.sym} 1920 70 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l27 lab=vdd}
T {code inverter, static} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l28 lab=kb1}
C {lab_pin.sym} 280 320 0 0 {name=l29 lab=keeper1}
C {lab_pin.sym} 320 350 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l31 lab=vss}
T {code inverter, static} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MS1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 0 {name=l32 lab=t}
C {lab_pin.sym} 600 320 0 0 {name=l33 lab=kb1}
C {lab_pin.sym} 640 290 0 0 {name=l34 lab=c1}
C {lab_pin.sym} 640 320 0 0 {name=l35 lab=vdd}
T {switch, RC under 15 ps, small junction on t} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 320 0 0 {name=C1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 940 290 0 0 {name=l36 lab=c1}
C {lab_pin.sym} 940 350 0 0 {name=l37 lab=vss}
T {4 fF step} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 320 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 1260 350 0 0 {name=l39 lab=vss}
T {wire estimate} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l40 lab=kb2}
C {lab_pin.sym} 1560 320 0 0 {name=l41 lab=keeper2}
C {lab_pin.sym} 1600 290 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1600 320 0 0 {name=l43 lab=vdd}
T {code inverter, static} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l44 lab=kb2}
C {lab_pin.sym} 1880 320 0 0 {name=l45 lab=keeper2}
C {lab_pin.sym} 1920 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1920 320 0 0 {name=l47 lab=vss}
T {code inverter, static} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MS2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l48 lab=t}
C {lab_pin.sym} 280 540 0 0 {name=l49 lab=kb2}
C {lab_pin.sym} 320 510 0 0 {name=l50 lab=c2}
C {lab_pin.sym} 320 540 0 0 {name=l51 lab=vdd}
T {switch, RC under 15 ps, small junction on t} 240 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 540 0 0 {name=C2 model=cap_cmim w=2.25u l=2.25u m=1 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l52 lab=c2}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=vss}
T {8 fF step} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 540 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 940 510 0 0 {name=l54 lab=c2}
C {lab_pin.sym} 940 570 0 0 {name=l55 lab=vss}
T {wire estimate} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 540 0 0 {name=MPI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l56 lab=kb3}
C {lab_pin.sym} 1240 540 0 0 {name=l57 lab=keeper3}
C {lab_pin.sym} 1280 510 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1280 540 0 0 {name=l59 lab=vdd}
T {code inverter, static} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 540 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 510 0 0 {name=l60 lab=kb3}
C {lab_pin.sym} 1560 540 0 0 {name=l61 lab=keeper3}
C {lab_pin.sym} 1600 570 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1600 540 0 0 {name=l63 lab=vss}
T {code inverter, static} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 540 0 0 {name=MS3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l64 lab=t}
C {lab_pin.sym} 1880 540 0 0 {name=l65 lab=kb3}
C {lab_pin.sym} 1920 510 0 0 {name=l66 lab=c3}
C {lab_pin.sym} 1920 540 0 0 {name=l67 lab=vdd}
T {switch, RC under 15 ps, small junction on t} 1840 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 760 0 0 {name=C3 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 730 0 0 {name=l68 lab=c3}
C {lab_pin.sym} 300 790 0 0 {name=l69 lab=vss}
T {16 fF step} 240 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 760 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l70 lab=c3}
C {lab_pin.sym} 620 790 0 0 {name=l71 lab=vss}
T {wire estimate} 560 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 760 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 730 0 0 {name=l72 lab=t}
C {lab_pin.sym} 940 790 0 0 {name=l73 lab=vss}
T {shared line to the generator} 880 805 0 0 0.15 0.15 {}
