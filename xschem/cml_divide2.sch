v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_cml}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clkp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clkn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=outn}
T {CML divide-by-2: master-slave latches, npn13G2 data and latch pairs over an NMOS clock pair} -400 -440 0 0 0.25 0.25 {}
T {The clock is AC coupled and re-biased so the clock pair and tail keep headroom at 1.71 V and -40 C} -400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=1u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nb}
T {9.5 kohm lifts the clock bias 0.47 V above the mirror diode, which sets the tail node} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
T {mirror diode at 50 uA, long L for matching} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CCP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=clkp}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=cp}
T {100 fF keeps 80% of the clock swing against 25 fF of gates} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CCN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=cn}
T {100 fF keeps 80% of the clock swing against 25 fF of gates} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RCP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=cp}
T {20 kohm bias feed, 2.4 ns against the coupling cap} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RCN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=cn}
T {20 kohm bias feed, 2.4 ns against the coupling cap} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT1 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=tail1}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {300 uA tail, 6 times the diode} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MK1A l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l19 lab=et1}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=cp}
C {lab_pin.sym} 1420 30 0 0 {name=l21 lab=tail1}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=vss}
T {clock pair: Vov near 0.15 V at full current} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MK1B l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l23 lab=el1}
C {lab_pin.sym} -20 160 0 0 {name=l24 lab=cn}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=tail1}
C {lab_pin.sym} 20 160 0 0 {name=l26 lab=vss}
T {clock pair: Vov near 0.15 V at full current} -60 205 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 160 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 130 0 0 {name=l27 lab=mp}
C {lab_pin.sym} 180 160 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 220 190 0 0 {name=l29 lab=et1}
C {lab_pin.sym} 220 160 0 0 {name=l30 lab=vss}
T {one emitter: 300 uA is well under peak fT current} 140 205 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 160 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 130 0 0 {name=l31 lab=mn}
C {lab_pin.sym} 380 160 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 420 190 0 0 {name=l33 lab=et1}
C {lab_pin.sym} 420 160 0 0 {name=l34 lab=vss}
T {track pair} 340 205 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 160 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 130 0 0 {name=l35 lab=mn}
C {lab_pin.sym} 580 160 0 0 {name=l36 lab=mp}
C {lab_pin.sym} 620 190 0 0 {name=l37 lab=el1}
C {lab_pin.sym} 620 160 0 0 {name=l38 lab=vss}
T {latch pair} 540 205 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 160 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=mp}
C {lab_pin.sym} 780 160 0 0 {name=l40 lab=mn}
C {lab_pin.sym} 820 190 0 0 {name=l41 lab=el1}
C {lab_pin.sym} 820 160 0 0 {name=l42 lab=vss}
T {latch pair} 740 205 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=RL1P w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 130 0 0 {name=l43 lab=vdd_cml}
C {lab_pin.sym} 1000 190 0 0 {name=l44 lab=mp}
T {1 kohm: 0.3 V swing at 300 uA} 940 205 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RL1N w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l45 lab=vdd_cml}
C {lab_pin.sym} 1200 190 0 0 {name=l46 lab=mn}
T {1 kohm: 0.3 V swing at 300 uA} 1140 205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 160 0 0 {name=CW1T model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l47 lab=tail1}
C {lab_pin.sym} 1400 190 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=CW1E model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l49 lab=et1}
C {lab_pin.sym} 0 350 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 320 0 0 {name=CW1L model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l51 lab=el1}
C {lab_pin.sym} 200 350 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MT2 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l53 lab=tail2}
C {lab_pin.sym} 380 320 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 420 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l56 lab=vss}
T {300 uA tail, 6 times the diode} 340 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MK2A l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l57 lab=et2}
C {lab_pin.sym} 580 320 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 620 350 0 0 {name=l59 lab=tail2}
C {lab_pin.sym} 620 320 0 0 {name=l60 lab=vss}
T {clock pair: Vov near 0.15 V at full current} 540 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MK2B l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l61 lab=el2}
C {lab_pin.sym} 780 320 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 820 350 0 0 {name=l63 lab=tail2}
C {lab_pin.sym} 820 320 0 0 {name=l64 lab=vss}
T {clock pair: Vov near 0.15 V at full current} 740 365 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 320 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 290 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 980 320 0 0 {name=l66 lab=mp}
C {lab_pin.sym} 1020 350 0 0 {name=l67 lab=et2}
C {lab_pin.sym} 1020 320 0 0 {name=l68 lab=vss}
T {one emitter: 300 uA is well under peak fT current} 940 365 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 320 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 290 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 1180 320 0 0 {name=l70 lab=mn}
C {lab_pin.sym} 1220 350 0 0 {name=l71 lab=et2}
C {lab_pin.sym} 1220 320 0 0 {name=l72 lab=vss}
T {track pair} 1140 365 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 320 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 290 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1380 320 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1420 350 0 0 {name=l75 lab=el2}
C {lab_pin.sym} 1420 320 0 0 {name=l76 lab=vss}
T {latch pair} 1340 365 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 450 0 0 {name=l77 lab=outp}
C {lab_pin.sym} -20 480 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 20 510 0 0 {name=l79 lab=el2}
C {lab_pin.sym} 20 480 0 0 {name=l80 lab=vss}
T {latch pair} -60 525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RL2N w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 0 {name=l81 lab=vdd_cml}
C {lab_pin.sym} 200 510 0 0 {name=l82 lab=outn}
T {1 kohm: 0.3 V swing at 300 uA} 140 525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=RL2P w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 450 0 0 {name=l83 lab=vdd_cml}
C {lab_pin.sym} 400 510 0 0 {name=l84 lab=outp}
T {1 kohm: 0.3 V swing at 300 uA} 340 525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 480 0 0 {name=CW2T model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l85 lab=tail2}
C {lab_pin.sym} 600 510 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=CW2E model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l87 lab=et2}
C {lab_pin.sym} 800 510 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 480 0 0 {name=CW2L model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l89 lab=el2}
C {lab_pin.sym} 1000 510 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 480 0 0 {name=CWMP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l91 lab=mp}
C {lab_pin.sym} 1200 510 0 0 {name=l92 lab=vss}
T {master to slave wiring} 1140 525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 480 0 0 {name=CWMN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l93 lab=mn}
C {lab_pin.sym} 1400 510 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CWOP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 0 670 0 0 {name=l96 lab=vss}
T {outputs leave the cell} -60 685 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 640 0 0 {name=CWON model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 200 670 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 640 0 0 {name=CWCP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l99 lab=cp}
C {lab_pin.sym} 400 670 0 0 {name=l100 lab=vss}
T {clock runs to both latches} 340 685 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 640 0 0 {name=CWCN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 610 0 0 {name=l101 lab=cn}
C {lab_pin.sym} 600 670 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 640 0 0 {name=CWNB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l103 lab=nb}
C {lab_pin.sym} 800 670 0 0 {name=l104 lab=vss}
