v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vdd_cml}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p7 lab=out}
T {CML to CMOS: the inputs are AC coupled and re-biased low enough for an NMOS pair on vdd} -400 -440 0 0 0.25 0.25 {}
T {Two five-transistor comparators with swapped inputs give complementary clocks, tied by weak keepers} -400 -480 0 0 0.25 0.25 {}
T {vdd_cml is not used inside: the bias current arrives from the bias cell on vdd_cml} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nb}
T {6 kohm: pair gates 0.3 V above the diode, which leaves 0.3 V on the tails} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
T {mirror diode at 50 uA} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CWNB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CCP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=ap}
T {100 fF against 10 fF of gate: 90% of the swing reaches the pair} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RGP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=ap}
T {20 kohm bias feed, corner 80 MHz} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWAP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=ap}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=vss}
T {both comparators' gates} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=an}
T {100 fF against 10 fF of gate: 90% of the swing reaches the pair} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RGN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=an}
T {20 kohm bias feed, corner 80 MHz} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=CWAN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l19 lab=an}
C {lab_pin.sym} 0 190 0 0 {name=l20 lab=vss}
T {both comparators' gates} -60 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MT1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 220 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l24 lab=vss}
T {100 uA tail, twice the diode} 140 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MI1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 380 160 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 420 190 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 420 160 0 0 {name=l28 lab=vss}
T {input pair: Vov near 0.12 V, steers fully on 0.5 V differential} 340 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MI1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 580 160 0 0 {name=l30 lab=an}
C {lab_pin.sym} 620 190 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 620 160 0 0 {name=l32 lab=vss}
T {input pair} 540 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=ML1A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 780 160 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 160 0 0 {name=l36 lab=vdd}
T {mirror diode: pole near 15 GHz} 740 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=ML1B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 980 160 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 1020 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=vdd}
T {mirror output pulls o up when the plus input is high} 940 205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 160 0 0 {name=CWT1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l41 lab=t1}
C {lab_pin.sym} 1200 190 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 160 0 0 {name=CWM1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l43 lab=m1}
C {lab_pin.sym} 1400 190 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=CWO1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 0 350 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MV1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l47 lab=i1}
C {lab_pin.sym} 180 320 0 0 {name=l48 lab=o1}
C {lab_pin.sym} 220 350 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l50 lab=vss}
T {restoring inverter, trip near mid-rail} 140 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MV1P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l51 lab=i1}
C {lab_pin.sym} 380 320 0 0 {name=l52 lab=o1}
C {lab_pin.sym} 420 290 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l54 lab=vdd}
T {2.4u centres the duty between slow-cold and fast-hot} 340 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 320 0 0 {name=CWI1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l55 lab=i1}
C {lab_pin.sym} 600 350 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MT2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l57 lab=t2}
C {lab_pin.sym} 780 320 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 820 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l60 lab=vss}
T {100 uA tail, twice the diode} 740 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MI2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 980 320 0 0 {name=l62 lab=an}
C {lab_pin.sym} 1020 350 0 0 {name=l63 lab=t2}
C {lab_pin.sym} 1020 320 0 0 {name=l64 lab=vss}
T {input pair: Vov near 0.12 V, steers fully on 0.5 V differential} 940 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MI2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=ap}
C {lab_pin.sym} 1220 350 0 0 {name=l67 lab=t2}
C {lab_pin.sym} 1220 320 0 0 {name=l68 lab=vss}
T {input pair} 1140 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=ML2A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 1380 320 0 0 {name=l70 lab=m2}
C {lab_pin.sym} 1420 290 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l72 lab=vdd}
T {mirror diode: pole near 15 GHz} 1340 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=ML2B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l73 lab=o2}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=m2}
C {lab_pin.sym} 20 450 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=vdd}
T {mirror output pulls o up when the plus input is high} -60 525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 480 0 0 {name=CWT2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 200 510 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 480 0 0 {name=CWM2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l79 lab=m2}
C {lab_pin.sym} 400 510 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 480 0 0 {name=CWO2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l81 lab=o2}
C {lab_pin.sym} 600 510 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MV2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l83 lab=i2}
C {lab_pin.sym} 780 480 0 0 {name=l84 lab=o2}
C {lab_pin.sym} 820 510 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l86 lab=vss}
T {restoring inverter, trip near mid-rail} 740 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MV2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l87 lab=i2}
C {lab_pin.sym} 980 480 0 0 {name=l88 lab=o2}
C {lab_pin.sym} 1020 450 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l90 lab=vdd}
T {2.4u centres the duty between slow-cold and fast-hot} 940 525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 480 0 0 {name=CWI2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l91 lab=i2}
C {lab_pin.sym} 1200 510 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MK1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l93 lab=i2}
C {lab_pin.sym} 1380 480 0 0 {name=l94 lab=i1}
C {lab_pin.sym} 1420 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l96 lab=vss}
T {keeper at half strength: averages the slow and fast comparator edges; at 1u it latches up at slow and cold} 1340 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MK1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l97 lab=i2}
C {lab_pin.sym} -20 640 0 0 {name=l98 lab=i1}
C {lab_pin.sym} 20 610 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l100 lab=vdd}
T {keeper} -60 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MK2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l101 lab=i1}
C {lab_pin.sym} 180 640 0 0 {name=l102 lab=i2}
C {lab_pin.sym} 220 670 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l104 lab=vss}
T {keeper} 140 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MK2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l105 lab=i1}
C {lab_pin.sym} 380 640 0 0 {name=l106 lab=i2}
C {lab_pin.sym} 420 610 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l108 lab=vdd}
T {keeper} 340 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MDN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l109 lab=out}
C {lab_pin.sym} 580 640 0 0 {name=l110 lab=i1}
C {lab_pin.sym} 620 670 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l112 lab=vss}
T {output driver for a few tens of fF of next-stage input} 540 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MDP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l113 lab=out}
C {lab_pin.sym} 780 640 0 0 {name=l114 lab=i1}
C {lab_pin.sym} 820 610 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 820 640 0 0 {name=l116 lab=vdd}
T {output driver} 740 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MDDN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l117 lab=dummy}
C {lab_pin.sym} 980 640 0 0 {name=l118 lab=i2}
C {lab_pin.sym} 1020 670 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l120 lab=vss}
T {dummy driver balances the two paths} 940 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MDDP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l121 lab=dummy}
C {lab_pin.sym} 1180 640 0 0 {name=l122 lab=i2}
C {lab_pin.sym} 1220 610 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 640 0 0 {name=l124 lab=vdd}
T {dummy driver} 1140 685 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 640 0 0 {name=CWOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l125 lab=out}
C {lab_pin.sym} 1400 670 0 0 {name=l126 lab=vss}
T {output wiring} 1340 685 0 0 0.15 0.15 {}
