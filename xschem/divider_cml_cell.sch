v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd_cml}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clkp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clkn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=p}
C {ipin.sym} -400 280 0 0 {name=p8 lab=modin}
C {opin.sym} -400 320 0 0 {name=p9 lab=outp}
C {opin.sym} -400 360 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {50 uA diode, long L for mirror accuracy, Vov near 0.2 V} 40 10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vdd_cml}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vref}
T {2.4 kohm: the 50 uA mirror runs near 65 uA at this drain voltage, so vref sits half a swing down} 320 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 280 150 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 320 180 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l10 lab=vss}
T {50 uA for vref} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=vss}
T {vref wire to two latches} 520 0 0 0 0.15 0.15 {}
T {clock followers: drop the CML clock about 0.6 V so the NMOS clock pairs fit under the npn emitters} 0 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=vdd_cml}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=clkp}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=cfp}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {source follower, 8u for a small drop so the tails keep 0.2 V at 1.71 V and -40 C} 40 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l17 lab=cfp}
C {lab_pin.sym} -20 550 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 580 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l20 lab=vss}
T {100 uA follower bias} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=vdd_cml}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=clkn}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=cfn}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
T {source follower, 8u for a small drop so the tails keep 0.2 V at 1.71 V and -40 C} 440 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l25 lab=cfn}
C {lab_pin.sym} 380 550 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 420 580 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 550 0 0 {name=l28 lab=vss}
T {100 uA follower bias} 440 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l29 lab=cfp}
C {lab_pin.sym} 700 430 0 0 {name=l30 lab=vss}
T {clock wire to four latches} 720 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 550 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l31 lab=cfn}
C {lab_pin.sym} 700 580 0 0 {name=l32 lab=vss}
T {clock wire to four latches} 720 550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 800 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 780 0 0 {name=l33 lab=modin}
C {lab_pin.sym} -60 820 0 0 {name=l34 lab=p}
C {lab_pin.sym} 60 800 0 0 {name=l35 lab=w}
T {w = modin and p, on vdd} 70 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l36 lab=w}
C {lab_pin.sym} 200 830 0 0 {name=l37 lab=vss}
T {wire} 220 800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 750 0 0 {name=R2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 720 0 0 {name=l38 lab=vdd_cml}
C {lab_pin.sym} 400 780 0 0 {name=l39 lab=wb}
T {2 kohm, same swing as the latches} 420 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l40 lab=wb}
C {lab_pin.sym} 380 850 0 0 {name=l41 lab=w}
C {lab_pin.sym} 420 880 0 0 {name=l42 lab=ws}
C {lab_pin.sym} 420 850 0 0 {name=l43 lab=vss}
T {switch, 1.2 V gate drive is ample} 440 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M8 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l44 lab=ws}
C {lab_pin.sym} 380 1000 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 420 1030 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l47 lab=vss}
T {150 uA, equal to a latch tail} 440 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 650 800 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 650 770 0 0 {name=l48 lab=wb}
C {lab_pin.sym} 650 830 0 0 {name=l49 lab=vss}
T {wire} 670 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 650 950 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 650 920 0 0 {name=l50 lab=ws}
C {lab_pin.sym} 650 980 0 0 {name=l51 lab=vss}
T {wire} 670 950 0 0 0.15 0.15 {}
T {q master: not q or e against vref, one emitter-coupled level} 1200 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RA1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l52 lab=vdd_cml}
C {lab_pin.sym} 1200 30 0 0 {name=l53 lab=qmp}
T {2 kohm x 150 uA = 0.3 V swing} 1220 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RA2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l54 lab=vdd_cml}
C {lab_pin.sym} 1400 30 0 0 {name=l55 lab=qmn}
T {2 kohm x 150 uA = 0.3 V swing} 1420 0 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 150 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 120 0 0 {name=l56 lab=qmn}
C {lab_pin.sym} 1180 150 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1220 180 0 0 {name=l58 lab=es_A}
C {lab_pin.sym} 1220 150 0 0 {name=l59 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 1240 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 150 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 120 0 0 {name=l60 lab=qmn}
C {lab_pin.sym} 1380 150 0 0 {name=l61 lab=ep}
C {lab_pin.sym} 1420 180 0 0 {name=l62 lab=es_A}
C {lab_pin.sym} 1420 150 0 0 {name=l63 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 1440 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 150 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 120 0 0 {name=l64 lab=qmp}
C {lab_pin.sym} 1580 150 0 0 {name=l65 lab=vref}
C {lab_pin.sym} 1620 180 0 0 {name=l66 lab=es_A}
C {lab_pin.sym} 1620 150 0 0 {name=l67 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 1640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1800 150 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 120 0 0 {name=l68 lab=qmn}
C {lab_pin.sym} 1780 150 0 0 {name=l69 lab=qmp}
C {lab_pin.sym} 1820 180 0 0 {name=l70 lab=eh_A}
C {lab_pin.sym} 1820 150 0 0 {name=l71 lab=vss}
T {hold pair} 1840 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 150 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 120 0 0 {name=l72 lab=qmp}
C {lab_pin.sym} 1980 150 0 0 {name=l73 lab=qmn}
C {lab_pin.sym} 2020 180 0 0 {name=l74 lab=eh_A}
C {lab_pin.sym} 2020 150 0 0 {name=l75 lab=vss}
T {hold pair} 2040 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MA1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l76 lab=es_A}
C {lab_pin.sym} 1180 300 0 0 {name=l77 lab=cfn}
C {lab_pin.sym} 1220 330 0 0 {name=l78 lab=t_A}
C {lab_pin.sym} 1220 300 0 0 {name=l79 lab=vss}
T {clock pair, 8u: low Vgs leaves the tail 0.24 V at ss, 1.71 V, -40 C} 1240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MA2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l80 lab=eh_A}
C {lab_pin.sym} 1480 300 0 0 {name=l81 lab=cfp}
C {lab_pin.sym} 1520 330 0 0 {name=l82 lab=t_A}
C {lab_pin.sym} 1520 300 0 0 {name=l83 lab=vss}
T {clock pair} 1540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 450 0 0 {name=MA3 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 420 0 0 {name=l84 lab=t_A}
C {lab_pin.sym} 1330 450 0 0 {name=l85 lab=ibias}
C {lab_pin.sym} 1370 480 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1370 450 0 0 {name=l87 lab=vss}
T {150 uA tail, 3 x the diode, Vdsat near 0.2 V} 1390 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=CA1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l88 lab=qmp}
C {lab_pin.sym} 2200 30 0 0 {name=l89 lab=vss}
T {wire and next latch} 2220 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2350 0 0 0 {name=CA2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2350 -30 0 0 {name=l90 lab=qmn}
C {lab_pin.sym} 2350 30 0 0 {name=l91 lab=vss}
T {wire and next latch} 2370 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=CA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l92 lab=es_A}
C {lab_pin.sym} 2200 330 0 0 {name=l93 lab=vss}
T {wire} 2220 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2350 300 0 0 {name=CA4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2350 270 0 0 {name=l94 lab=eh_A}
C {lab_pin.sym} 2350 330 0 0 {name=l95 lab=vss}
T {wire} 2370 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 450 0 0 {name=CA5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=l96 lab=t_A}
C {lab_pin.sym} 2200 480 0 0 {name=l97 lab=vss}
T {wire} 2220 450 0 0 0.15 0.15 {}
T {q slave} 1200 620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RB1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l98 lab=vdd_cml}
C {lab_pin.sym} 1200 730 0 0 {name=l99 lab=outp}
T {2 kohm x 150 uA = 0.3 V swing} 1220 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 700 0 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 670 0 0 {name=l100 lab=vdd_cml}
C {lab_pin.sym} 1400 730 0 0 {name=l101 lab=outn}
T {2 kohm x 150 uA = 0.3 V swing} 1420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 850 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 820 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 1180 850 0 0 {name=l103 lab=qmp}
C {lab_pin.sym} 1220 880 0 0 {name=l104 lab=es_B}
C {lab_pin.sym} 1220 850 0 0 {name=l105 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 1240 860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 850 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 820 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 1380 850 0 0 {name=l107 lab=qmn}
C {lab_pin.sym} 1420 880 0 0 {name=l108 lab=es_B}
C {lab_pin.sym} 1420 850 0 0 {name=l109 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 1440 860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 850 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 820 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 1580 850 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 1620 880 0 0 {name=l112 lab=eh_B}
C {lab_pin.sym} 1620 850 0 0 {name=l113 lab=vss}
T {hold pair} 1640 860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1800 850 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 820 0 0 {name=l114 lab=outp}
C {lab_pin.sym} 1780 850 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 1820 880 0 0 {name=l116 lab=eh_B}
C {lab_pin.sym} 1820 850 0 0 {name=l117 lab=vss}
T {hold pair} 1840 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MB1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l118 lab=es_B}
C {lab_pin.sym} 1180 1000 0 0 {name=l119 lab=cfp}
C {lab_pin.sym} 1220 1030 0 0 {name=l120 lab=t_B}
C {lab_pin.sym} 1220 1000 0 0 {name=l121 lab=vss}
T {clock pair, 8u: low Vgs leaves the tail 0.24 V at ss, 1.71 V, -40 C} 1240 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MB2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l122 lab=eh_B}
C {lab_pin.sym} 1480 1000 0 0 {name=l123 lab=cfn}
C {lab_pin.sym} 1520 1030 0 0 {name=l124 lab=t_B}
C {lab_pin.sym} 1520 1000 0 0 {name=l125 lab=vss}
T {clock pair} 1540 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1150 0 0 {name=MB3 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1120 0 0 {name=l126 lab=t_B}
C {lab_pin.sym} 1330 1150 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 1370 1180 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1370 1150 0 0 {name=l129 lab=vss}
T {150 uA tail, 3 x the diode, Vdsat near 0.2 V} 1390 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=CB1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l130 lab=outp}
C {lab_pin.sym} 2000 730 0 0 {name=l131 lab=vss}
T {wire and next latch} 2020 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2150 700 0 0 {name=CB2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2150 670 0 0 {name=l132 lab=outn}
C {lab_pin.sym} 2150 730 0 0 {name=l133 lab=vss}
T {wire and next latch} 2170 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=CB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l134 lab=es_B}
C {lab_pin.sym} 2000 1030 0 0 {name=l135 lab=vss}
T {wire} 2020 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2150 1000 0 0 {name=CB4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2150 970 0 0 {name=l136 lab=eh_B}
C {lab_pin.sym} 2150 1030 0 0 {name=l137 lab=vss}
T {wire} 2170 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1150 0 0 {name=CB5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1120 0 0 {name=l138 lab=t_B}
C {lab_pin.sym} 2000 1180 0 0 {name=l139 lab=vss}
T {wire} 2020 1150 0 0 0.15 0.15 {}
T {e master: nor of q and wb against vref} 2800 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RC1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l140 lab=vdd_cml}
C {lab_pin.sym} 2800 30 0 0 {name=l141 lab=emp}
T {2 kohm x 150 uA = 0.3 V swing} 2820 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RC2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l142 lab=vdd_cml}
C {lab_pin.sym} 3000 30 0 0 {name=l143 lab=emn}
T {2 kohm x 150 uA = 0.3 V swing} 3020 0 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2800 150 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 120 0 0 {name=l144 lab=emp}
C {lab_pin.sym} 2780 150 0 0 {name=l145 lab=outp}
C {lab_pin.sym} 2820 180 0 0 {name=l146 lab=es_C}
C {lab_pin.sym} 2820 150 0 0 {name=l147 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 2840 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3000 150 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 120 0 0 {name=l148 lab=emp}
C {lab_pin.sym} 2980 150 0 0 {name=l149 lab=wb}
C {lab_pin.sym} 3020 180 0 0 {name=l150 lab=es_C}
C {lab_pin.sym} 3020 150 0 0 {name=l151 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 3040 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3200 150 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 120 0 0 {name=l152 lab=emn}
C {lab_pin.sym} 3180 150 0 0 {name=l153 lab=vref}
C {lab_pin.sym} 3220 180 0 0 {name=l154 lab=es_C}
C {lab_pin.sym} 3220 150 0 0 {name=l155 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 3240 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3400 150 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 120 0 0 {name=l156 lab=emn}
C {lab_pin.sym} 3380 150 0 0 {name=l157 lab=emp}
C {lab_pin.sym} 3420 180 0 0 {name=l158 lab=eh_C}
C {lab_pin.sym} 3420 150 0 0 {name=l159 lab=vss}
T {hold pair} 3440 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3600 150 0 0 {name=QC5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 120 0 0 {name=l160 lab=emp}
C {lab_pin.sym} 3580 150 0 0 {name=l161 lab=emn}
C {lab_pin.sym} 3620 180 0 0 {name=l162 lab=eh_C}
C {lab_pin.sym} 3620 150 0 0 {name=l163 lab=vss}
T {hold pair} 3640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MC1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l164 lab=es_C}
C {lab_pin.sym} 2780 300 0 0 {name=l165 lab=cfn}
C {lab_pin.sym} 2820 330 0 0 {name=l166 lab=t_C}
C {lab_pin.sym} 2820 300 0 0 {name=l167 lab=vss}
T {clock pair, 8u: low Vgs leaves the tail 0.24 V at ss, 1.71 V, -40 C} 2840 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 300 0 0 {name=MC2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 270 0 0 {name=l168 lab=eh_C}
C {lab_pin.sym} 3080 300 0 0 {name=l169 lab=cfp}
C {lab_pin.sym} 3120 330 0 0 {name=l170 lab=t_C}
C {lab_pin.sym} 3120 300 0 0 {name=l171 lab=vss}
T {clock pair} 3140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 450 0 0 {name=MC3 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 420 0 0 {name=l172 lab=t_C}
C {lab_pin.sym} 2930 450 0 0 {name=l173 lab=ibias}
C {lab_pin.sym} 2970 480 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2970 450 0 0 {name=l175 lab=vss}
T {150 uA tail, 3 x the diode, Vdsat near 0.2 V} 2990 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CC1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l176 lab=emp}
C {lab_pin.sym} 3800 30 0 0 {name=l177 lab=vss}
T {wire and next latch} 3820 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3950 0 0 0 {name=CC2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3950 -30 0 0 {name=l178 lab=emn}
C {lab_pin.sym} 3950 30 0 0 {name=l179 lab=vss}
T {wire and next latch} 3970 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3800 300 0 0 {name=CC3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 270 0 0 {name=l180 lab=es_C}
C {lab_pin.sym} 3800 330 0 0 {name=l181 lab=vss}
T {wire} 3820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3950 300 0 0 {name=CC4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3950 270 0 0 {name=l182 lab=eh_C}
C {lab_pin.sym} 3950 330 0 0 {name=l183 lab=vss}
T {wire} 3970 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3800 450 0 0 {name=CC5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 420 0 0 {name=l184 lab=t_C}
C {lab_pin.sym} 3800 480 0 0 {name=l185 lab=vss}
T {wire} 3820 450 0 0 0.15 0.15 {}
T {e slave} 2800 620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 700 0 0 {name=RD1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 670 0 0 {name=l186 lab=vdd_cml}
C {lab_pin.sym} 2800 730 0 0 {name=l187 lab=ep}
T {2 kohm x 150 uA = 0.3 V swing} 2820 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=RD2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 670 0 0 {name=l188 lab=vdd_cml}
C {lab_pin.sym} 3000 730 0 0 {name=l189 lab=en}
T {2 kohm x 150 uA = 0.3 V swing} 3020 700 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2800 850 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 820 0 0 {name=l190 lab=en}
C {lab_pin.sym} 2780 850 0 0 {name=l191 lab=emp}
C {lab_pin.sym} 2820 880 0 0 {name=l192 lab=es_D}
C {lab_pin.sym} 2820 850 0 0 {name=l193 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 2840 860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3000 850 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 820 0 0 {name=l194 lab=ep}
C {lab_pin.sym} 2980 850 0 0 {name=l195 lab=emn}
C {lab_pin.sym} 3020 880 0 0 {name=l196 lab=es_D}
C {lab_pin.sym} 3020 850 0 0 {name=l197 lab=vss}
T {Nx=1: 150 uA sits well below its peak-fT current and is ample for 1.6 GHz} 3040 860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3200 850 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 820 0 0 {name=l198 lab=en}
C {lab_pin.sym} 3180 850 0 0 {name=l199 lab=ep}
C {lab_pin.sym} 3220 880 0 0 {name=l200 lab=eh_D}
C {lab_pin.sym} 3220 850 0 0 {name=l201 lab=vss}
T {hold pair} 3240 860 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 3400 850 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 820 0 0 {name=l202 lab=ep}
C {lab_pin.sym} 3380 850 0 0 {name=l203 lab=en}
C {lab_pin.sym} 3420 880 0 0 {name=l204 lab=eh_D}
C {lab_pin.sym} 3420 850 0 0 {name=l205 lab=vss}
T {hold pair} 3440 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MD1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l206 lab=es_D}
C {lab_pin.sym} 2780 1000 0 0 {name=l207 lab=cfp}
C {lab_pin.sym} 2820 1030 0 0 {name=l208 lab=t_D}
C {lab_pin.sym} 2820 1000 0 0 {name=l209 lab=vss}
T {clock pair, 8u: low Vgs leaves the tail 0.24 V at ss, 1.71 V, -40 C} 2840 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1000 0 0 {name=MD2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 970 0 0 {name=l210 lab=eh_D}
C {lab_pin.sym} 3080 1000 0 0 {name=l211 lab=cfn}
C {lab_pin.sym} 3120 1030 0 0 {name=l212 lab=t_D}
C {lab_pin.sym} 3120 1000 0 0 {name=l213 lab=vss}
T {clock pair} 3140 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1150 0 0 {name=MD3 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 1120 0 0 {name=l214 lab=t_D}
C {lab_pin.sym} 2930 1150 0 0 {name=l215 lab=ibias}
C {lab_pin.sym} 2970 1180 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 2970 1150 0 0 {name=l217 lab=vss}
T {150 uA tail, 3 x the diode, Vdsat near 0.2 V} 2990 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 700 0 0 {name=CD1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3600 670 0 0 {name=l218 lab=ep}
C {lab_pin.sym} 3600 730 0 0 {name=l219 lab=vss}
T {wire and next latch} 3620 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3750 700 0 0 {name=CD2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3750 670 0 0 {name=l220 lab=en}
C {lab_pin.sym} 3750 730 0 0 {name=l221 lab=vss}
T {wire and next latch} 3770 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1000 0 0 {name=CD3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 970 0 0 {name=l222 lab=es_D}
C {lab_pin.sym} 3600 1030 0 0 {name=l223 lab=vss}
T {wire} 3620 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3750 1000 0 0 {name=CD4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3750 970 0 0 {name=l224 lab=eh_D}
C {lab_pin.sym} 3750 1030 0 0 {name=l225 lab=vss}
T {wire} 3770 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1150 0 0 {name=CD5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 1120 0 0 {name=l226 lab=t_D}
C {lab_pin.sym} 3600 1180 0 0 {name=l227 lab=vss}
T {wire} 3620 1150 0 0 0.15 0.15 {}
