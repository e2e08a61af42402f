v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=in1}
C {ipin.sym} -200 280 0 0 {name=p4 lab=in2}
C {opin.sym} -200 340 0 0 {name=p5 lab=y}
C {iopin.sym} -200 400 0 0 {name=p6 lab=t}
T {Keepers take their gate from t itself, not through a buffer, because the t-to-s loop of the buffered form oscillated} -200 -80 0 0 0.15 0.15 {}
T {in its balance state. The load that the keeper bank switches onto t sets the gain, and MKC on r stretches the saturated tail.} -200 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP1A l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=t}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=in1}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l10 lab=vdd}
T {nand1 pull-up, fast reset of ct} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MP1B l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l11 lab=t}
C {lab_pin.sym} 600 100 0 0 {name=l12 lab=r}
C {lab_pin.sym} 640 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l14 lab=vdd}
T {nand1 feedback pull-up} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MN1A l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l15 lab=t}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=in1}
C {lab_pin.sym} 960 130 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 960 100 0 0 {name=l18 lab=vss}
T {nand1: with ct sets the fall of t, wide for matching} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MN1B l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1240 100 0 0 {name=l20 lab=r}
C {lab_pin.sym} 1280 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l22 lab=vss}
T {nand1 stack, as MN1A} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=MKB l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l23 lab=t}
C {lab_pin.sym} 1560 100 0 0 {name=l24 lab=t}
C {lab_pin.sym} 1600 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 100 0 0 {name=l26 lab=vdd}
T {b keeper, diode: holds t at balance, highest gain at code 0} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CT model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l27 lab=t}
C {lab_pin.sym} 1900 130 0 0 {name=l28 lab=vss}
T {46 fF: with the bank, sets the fall of t} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MP2A l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l29 lab=r}
C {lab_pin.sym} 280 320 0 0 {name=l30 lab=in2}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 320 0 0 {name=l32 lab=vdd}
T {nand2 pull-up, fast reset of cr} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MP2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 0 {name=l33 lab=r}
C {lab_pin.sym} 600 320 0 0 {name=l34 lab=t}
C {lab_pin.sym} 640 290 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l36 lab=vdd}
T {nand2 feedback pull-up, weak} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=MN2A l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l37 lab=r}
C {lab_pin.sym} 920 320 0 0 {name=l38 lab=in2}
C {lab_pin.sym} 960 350 0 0 {name=l39 lab=n2}
C {lab_pin.sym} 960 320 0 0 {name=l40 lab=vss}
T {nand2: fast discharge of r, wide for matching} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MN2B l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 1240 320 0 0 {name=l42 lab=t}
C {lab_pin.sym} 1280 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l44 lab=vss}
T {nand2: r current follows t} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=MKC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l45 lab=r}
C {lab_pin.sym} 1560 320 0 0 {name=l46 lab=t}
C {lab_pin.sym} 1600 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1600 320 0 0 {name=l48 lab=vdd}
T {c keeper: slows the tail of r} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 320 0 0 {name=CR model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l49 lab=r}
C {lab_pin.sym} 1900 350 0 0 {name=l50 lab=vss}
T {120 fF: integrates the t-dependent current} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l51 lab=ro}
C {lab_pin.sym} 280 540 0 0 {name=l52 lab=r}
C {lab_pin.sym} 320 510 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 540 0 0 {name=l54 lab=vdd}
T {output buffer, first stage} 240 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l55 lab=ro}
C {lab_pin.sym} 600 540 0 0 {name=l56 lab=r}
C {lab_pin.sym} 640 570 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 640 540 0 0 {name=l58 lab=vss}
T {output buffer, first stage} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l59 lab=rob}
C {lab_pin.sym} 920 540 0 0 {name=l60 lab=ro}
C {lab_pin.sym} 960 510 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 960 540 0 0 {name=l62 lab=vdd}
T {output buffer, taper} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 540 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 0 {name=l63 lab=rob}
C {lab_pin.sym} 1240 540 0 0 {name=l64 lab=ro}
C {lab_pin.sym} 1280 570 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1280 540 0 0 {name=l66 lab=vss}
T {output buffer, taper} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 540 0 0 {name=MPO3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l67 lab=y}
C {lab_pin.sym} 1560 540 0 0 {name=l68 lab=rob}
C {lab_pin.sym} 1600 510 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1600 540 0 0 {name=l70 lab=vdd}
T {sharp clock edge into 4 SAFFs and the line} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 540 0 0 {name=MNO3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 510 0 0 {name=l71 lab=y}
C {lab_pin.sym} 1880 540 0 0 {name=l72 lab=rob}
C {lab_pin.sym} 1920 570 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1920 540 0 0 {name=l74 lab=vss}
T {sharp clock edge into 4 SAFFs and the line} 1840 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 760 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 730 0 0 {name=l75 lab=t}
C {lab_pin.sym} 300 790 0 0 {name=l76 lab=vss}
T {wire estimate} 240 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 760 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l77 lab=r}
C {lab_pin.sym} 620 790 0 0 {name=l78 lab=vss}
T {wire estimate} 560 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 760 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 940 730 0 0 {name=l79 lab=n1}
C {lab_pin.sym} 940 790 0 0 {name=l80 lab=vss}
T {wire estimate} 880 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 760 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 1260 790 0 0 {name=l82 lab=vss}
T {wire estimate} 1200 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 760 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1580 730 0 0 {name=l83 lab=ro}
C {lab_pin.sym} 1580 790 0 0 {name=l84 lab=vss}
T {wire estimate} 1520 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 760 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l85 lab=rob}
C {lab_pin.sym} 1900 790 0 0 {name=l86 lab=vss}
T {wire estimate} 1840 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 980 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 950 0 0 {name=l87 lab=y}
C {lab_pin.sym} 300 1010 0 0 {name=l88 lab=vss}
T {wire estimate} 240 1025 0 0 0.15 0.15 {}
