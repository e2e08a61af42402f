v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=s}
C {iopin.sym} -200 280 0 0 {name=p4 lab=r}
C {ipin.sym} -200 340 0 0 {name=p5 lab=seg1}
C {ipin.sym} -200 400 0 0 {name=p6 lab=seg2}
C {ipin.sym} -200 460 0 0 {name=p7 lab=seg3}
C {ipin.sym} -200 520 0 0 {name=p8 lab=seg4}
C {ipin.sym} -200 580 0 0 {name=p9 lab=seg5}
C {ipin.sym} -200 640 0 0 {name=p10 lab=seg6}
C {ipin.sym} -200 700 0 0 {name=p11 lab=seg7}
C {ipin.sym} -200 760 0 0 {name=p12 lab=seg8}
C {ipin.sym} -200 820 0 0 {name=p13 lab=seg9}
C {ipin.sym} -200 880 0 0 {name=p14 lab=seg10}
C {ipin.sym} -200 940 0 0 {name=p15 lab=seg11}
C {ipin.sym} -200 1000 0 0 {name=p16 lab=seg12}
C {ipin.sym} -200 1060 0 0 {name=p17 lab=seg13}
C {ipin.sym} -200 1120 0 0 {name=p18 lab=seg14}
C {ipin.sym} -200 1180 0 0 {name=p19 lab=seg15}
T {Fifteen C-PMOS segments on r, each switched at its source, so r sees the same drains at every code.} -200 -105 0 0 0.15 0.15 {}
T {seg k is low for code k and above; the widths fall with k so each code raises the gain by about 10%.} -200 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MC1 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l1 lab=r}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=s}
C {lab_pin.sym} 320 70 0 0 {name=l3 lab=k1}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=vdd}
T {segment, widest at code 1} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l5 lab=k1}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=seg1}
C {lab_pin.sym} 640 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vdd}
T {switch, small drop} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MC2 l=0.13u w=0.49u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l9 lab=r}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=s}
C {lab_pin.sym} 960 70 0 0 {name=l11 lab=k2}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=vdd}
T {segment} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 100 0 0 {name=MS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l13 lab=k2}
C {lab_pin.sym} 1240 100 0 0 {name=l14 lab=seg2}
C {lab_pin.sym} 1280 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=vdd}
T {switch, small drop} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=MC3 l=0.13u w=0.47u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l17 lab=r}
C {lab_pin.sym} 1560 100 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1600 70 0 0 {name=l19 lab=k3}
C {lab_pin.sym} 1600 100 0 0 {name=l20 lab=vdd}
T {segment} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MS3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 0 {name=l21 lab=k3}
C {lab_pin.sym} 1880 100 0 0 {name=l22 lab=seg3}
C {lab_pin.sym} 1920 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l24 lab=vdd}
T {switch, small drop} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MC4 l=0.13u w=0.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l25 lab=r}
C {lab_pin.sym} 280 320 0 0 {name=l26 lab=s}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=k4}
C {lab_pin.sym} 320 320 0 0 {name=l28 lab=vdd}
T {segment} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MS4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 0 {name=l29 lab=k4}
C {lab_pin.sym} 600 320 0 0 {name=l30 lab=seg4}
C {lab_pin.sym} 640 290 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l32 lab=vdd}
T {switch, small drop} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MC5 l=0.13u w=0.41u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 350 0 0 {name=l33 lab=r}
C {lab_pin.sym} 920 320 0 0 {name=l34 lab=s}
C {lab_pin.sym} 960 290 0 0 {name=l35 lab=k5}
C {lab_pin.sym} 960 320 0 0 {name=l36 lab=vdd}
T {segment} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=MS5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l37 lab=k5}
C {lab_pin.sym} 1240 320 0 0 {name=l38 lab=seg5}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 320 0 0 {name=l40 lab=vdd}
T {switch, small drop} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=MC6 l=0.13u w=0.39u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l41 lab=r}
C {lab_pin.sym} 1560 320 0 0 {name=l42 lab=s}
C {lab_pin.sym} 1600 290 0 0 {name=l43 lab=k6}
C {lab_pin.sym} 1600 320 0 0 {name=l44 lab=vdd}
T {segment} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 320 0 0 {name=MS6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 350 0 0 {name=l45 lab=k6}
C {lab_pin.sym} 1880 320 0 0 {name=l46 lab=seg6}
C {lab_pin.sym} 1920 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1920 320 0 0 {name=l48 lab=vdd}
T {switch, small drop} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MC7 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l49 lab=r}
C {lab_pin.sym} 280 540 0 0 {name=l50 lab=s}
C {lab_pin.sym} 320 510 0 0 {name=l51 lab=k7}
C {lab_pin.sym} 320 540 0 0 {name=l52 lab=vdd}
T {segment} 240 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=MS7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l53 lab=k7}
C {lab_pin.sym} 600 540 0 0 {name=l54 lab=seg7}
C {lab_pin.sym} 640 510 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 640 540 0 0 {name=l56 lab=vdd}
T {switch, small drop} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MC8 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l57 lab=r}
C {lab_pin.sym} 920 540 0 0 {name=l58 lab=s}
C {lab_pin.sym} 960 510 0 0 {name=l59 lab=k8}
C {lab_pin.sym} 960 540 0 0 {name=l60 lab=vdd}
T {segment} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 540 0 0 {name=MS8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=k8}
C {lab_pin.sym} 1240 540 0 0 {name=l62 lab=seg8}
C {lab_pin.sym} 1280 510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 540 0 0 {name=l64 lab=vdd}
T {switch, small drop} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 540 0 0 {name=MC9 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l65 lab=r}
C {lab_pin.sym} 1560 540 0 0 {name=l66 lab=s}
C {lab_pin.sym} 1600 510 0 0 {name=l67 lab=k9}
C {lab_pin.sym} 1600 540 0 0 {name=l68 lab=vdd}
T {segment} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 540 0 0 {name=MS9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l69 lab=k9}
C {lab_pin.sym} 1880 540 0 0 {name=l70 lab=seg9}
C {lab_pin.sym} 1920 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1920 540 0 0 {name=l72 lab=vdd}
T {switch, small drop} 1840 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 0 {name=MC10 l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 0 {name=l73 lab=r}
C {lab_pin.sym} 280 760 0 0 {name=l74 lab=s}
C {lab_pin.sym} 320 730 0 0 {name=l75 lab=k10}
C {lab_pin.sym} 320 760 0 0 {name=l76 lab=vdd}
T {segment} 240 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MS10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l77 lab=k10}
C {lab_pin.sym} 600 760 0 0 {name=l78 lab=seg10}
C {lab_pin.sym} 640 730 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 640 760 0 0 {name=l80 lab=vdd}
T {switch, small drop} 560 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 760 0 0 {name=MC11 l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 790 0 0 {name=l81 lab=r}
C {lab_pin.sym} 920 760 0 0 {name=l82 lab=s}
C {lab_pin.sym} 960 730 0 0 {name=l83 lab=k11}
C {lab_pin.sym} 960 760 0 0 {name=l84 lab=vdd}
T {segment} 880 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 760 0 0 {name=MS11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 790 0 0 {name=l85 lab=k11}
C {lab_pin.sym} 1240 760 0 0 {name=l86 lab=seg11}
C {lab_pin.sym} 1280 730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 760 0 0 {name=l88 lab=vdd}
T {switch, small drop} 1200 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 760 0 0 {name=MC12 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 790 0 0 {name=l89 lab=r}
C {lab_pin.sym} 1560 760 0 0 {name=l90 lab=s}
C {lab_pin.sym} 1600 730 0 0 {name=l91 lab=k12}
C {lab_pin.sym} 1600 760 0 0 {name=l92 lab=vdd}
T {segment} 1520 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 760 0 0 {name=MS12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 790 0 0 {name=l93 lab=k12}
C {lab_pin.sym} 1880 760 0 0 {name=l94 lab=seg12}
C {lab_pin.sym} 1920 730 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1920 760 0 0 {name=l96 lab=vdd}
T {switch, small drop} 1840 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=MC13 l=0.15u w=0.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l97 lab=r}
C {lab_pin.sym} 280 980 0 0 {name=l98 lab=s}
C {lab_pin.sym} 320 950 0 0 {name=l99 lab=k13}
C {lab_pin.sym} 320 980 0 0 {name=l100 lab=vdd}
T {segment, longer channel: below about 0.2u the current no longer falls with width} 240 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 980 0 0 {name=MS13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l101 lab=k13}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=seg13}
C {lab_pin.sym} 640 950 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 640 980 0 0 {name=l104 lab=vdd}
T {switch, small drop} 560 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 980 0 0 {name=MC14 l=0.19u w=0.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l105 lab=r}
C {lab_pin.sym} 920 980 0 0 {name=l106 lab=s}
C {lab_pin.sym} 960 950 0 0 {name=l107 lab=k14}
C {lab_pin.sym} 960 980 0 0 {name=l108 lab=vdd}
T {segment, longer channel} 880 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 980 0 0 {name=MS14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l109 lab=k14}
C {lab_pin.sym} 1240 980 0 0 {name=l110 lab=seg14}
C {lab_pin.sym} 1280 950 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 980 0 0 {name=l112 lab=vdd}
T {switch, small drop} 1200 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 980 0 0 {name=MC15 l=0.22u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 0 {name=l113 lab=r}
C {lab_pin.sym} 1560 980 0 0 {name=l114 lab=s}
C {lab_pin.sym} 1600 950 0 0 {name=l115 lab=k15}
C {lab_pin.sym} 1600 980 0 0 {name=l116 lab=vdd}
T {segment, longer channel} 1520 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 980 0 0 {name=MS15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l117 lab=k15}
C {lab_pin.sym} 1880 980 0 0 {name=l118 lab=seg15}
C {lab_pin.sym} 1920 950 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1920 980 0 0 {name=l120 lab=vdd}
T {switch, small drop} 1840 1025 0 0 0.15 0.15 {}
