v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_cml}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -320 0 0 {name=p3 lab=ib_dco}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ib_div2}
C {opin.sym} -400 -240 0 0 {name=p5 lab=ib_divcml}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ib_conv_out}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ib_conv_div}
T {Bias: beta multiplier at 10 uA a branch with an rsil source resistor} -400 -440 0 0 0.25 0.25 {}
T {rsil rises with temperature about as fast as the pair's drive, so the current stays nearly flat} -400 -480 0 0 0.25 0.25 {}
T {Start-up: st is high while no current flows and feeds n1 through an hv NMOS until M2 runs} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit NMOS, 1 um for square-law and matching} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {four units: K = 4} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RS w=0.5u l=550u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {sets 10 uA; rsil's +3100 ppm/K cancels the drop in mobility} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd_cml}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd_cml}
T {hv PMOS diode of the M2 branch: the mirror sees up to 1.4 V, over the lv rating} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd_cml}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd_cml}
T {hv mirror into M1} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWRS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=rs}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vss}
T {long resistor} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CWPG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=vss}
T {gate line to every output} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MS1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=st}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l27 lab=vdd_cml}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vdd_cml}
T {hv: weak pull-up near 0.5 uA, takes the full supply on its gate} -60 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=st}
C {lab_pin.sym} 180 160 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 220 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=vss}
T {pulls st low once n1 carries the loop current} 140 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 lab=vdd_cml}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=st}
C {lab_pin.sym} 420 190 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 420 160 0 0 {name=l36 lab=vss}
T {hv: injects into n1 while st is high, sees the full supply on its gate} 340 205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 160 0 0 {name=CWST model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l37 lab=st}
C {lab_pin.sym} 600 190 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=MO_ib_dco l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l39 lab=ib_dco}
C {lab_pin.sym} 780 160 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 820 130 0 0 {name=l41 lab=vdd_cml}
C {lab_pin.sym} 820 160 0 0 {name=l42 lab=vdd_cml}
T {five units: 50 uA, hv for 1.4 V across it at 1.89 V} 740 205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 160 0 0 {name=CW_ib_dco model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l43 lab=ib_dco}
C {lab_pin.sym} 1000 190 0 0 {name=l44 lab=vss}
T {route to the served block} 940 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 160 0 0 {name=MO_ib_div2 l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l45 lab=ib_div2}
C {lab_pin.sym} 1180 160 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=vdd_cml}
C {lab_pin.sym} 1220 160 0 0 {name=l48 lab=vdd_cml}
T {five units: 50 uA, hv for 1.4 V across it at 1.89 V} 1140 205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 160 0 0 {name=CW_ib_div2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l49 lab=ib_div2}
C {lab_pin.sym} 1400 190 0 0 {name=l50 lab=vss}
T {route to the served block} 1340 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MO_ib_divcml l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=ib_divcml}
C {lab_pin.sym} -20 320 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 20 290 0 0 {name=l53 lab=vdd_cml}
C {lab_pin.sym} 20 320 0 0 {name=l54 lab=vdd_cml}
T {five units: 50 uA, hv for 1.4 V across it at 1.89 V} -60 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 320 0 0 {name=CW_ib_divcml model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l55 lab=ib_divcml}
C {lab_pin.sym} 200 350 0 0 {name=l56 lab=vss}
T {route to the served block} 140 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MO_ib_conv_out l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l57 lab=ib_conv_out}
C {lab_pin.sym} 380 320 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 420 290 0 0 {name=l59 lab=vdd_cml}
C {lab_pin.sym} 420 320 0 0 {name=l60 lab=vdd_cml}
T {five units: 50 uA, hv for 1.4 V across it at 1.89 V} 340 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 320 0 0 {name=CW_ib_conv_out model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l61 lab=ib_conv_out}
C {lab_pin.sym} 600 350 0 0 {name=l62 lab=vss}
T {route to the served block} 540 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MO_ib_conv_div l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l63 lab=ib_conv_div}
C {lab_pin.sym} 780 320 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 820 290 0 0 {name=l65 lab=vdd_cml}
C {lab_pin.sym} 820 320 0 0 {name=l66 lab=vdd_cml}
T {five units: 50 uA, hv for 1.4 V across it at 1.89 V} 740 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 320 0 0 {name=CW_ib_conv_div model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l67 lab=ib_conv_div}
C {lab_pin.sym} 1000 350 0 0 {name=l68 lab=vss}
T {route to the served block} 940 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=CPG w=74.3u l=74.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l69 lab=vdd_cml}
C {lab_pin.sym} 1200 350 0 0 {name=l70 lab=pg}
T {8.3 pF across the mirror's VSG: takes the loop's noise off every output above a few MHz and moves no current} 1140 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MS4 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 1380 320 0 0 {name=l72 lab=st}
C {lab_pin.sym} 1420 350 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l74 lab=vss}
T {hv: pulls pg and its capacitor down while st is high, so the cell starts within the supply ramp} 1340 365 0 0 0.15 0.15 {}
