v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vtail}
C {ipin.sym} -400 30 0 0 {name=p6 lab=vstat}
C {ipin.sym} -400 60 0 0 {name=p7 lab=b0}
C {ipin.sym} -400 90 0 0 {name=p8 lab=b1}
C {ipin.sym} -400 120 0 0 {name=p10 lab=b01}
C {ipin.sym} -400 150 0 0 {name=p9 lab=vcas}
C {ipin.sym} -400 180 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 210 0 0 {name=p3 lab=vpl}
C {iopin.sym} -400 240 0 0 {name=p4 lab=vdd_cml}
C {iopin.sym} -400 270 0 0 {name=p5 lab=vss}
T {DCO swing replica: sets the load gate so eight half stages at full current drop 0.4 V} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd_cml}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rtail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {eight half stages fully switched, as the ON side of four stages: four emitters keep the ring's current density} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1 w=100u l=1u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=rfoot}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vstat}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {static tail of eight half stages} 220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 w=32u l=0.26u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=rep}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vpl}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd_cml}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd_cml}
T {eight half loads: the loop writes this load's flicker onto vpl one for one, so its gate area sets the bias noise of all four stages} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M3 w=32u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=vpl}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=gatef}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=rep}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd_cml}
T {common-gate amplifier: holds rep at ref; wide, because its own VSG noise and its sink's current noise reach rep} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M4 w=32u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd_cml}
T {diode matched to M3, cancels its VSG} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=vdd_cml}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=ref}
T {10 kOhm x 40 uA sets the 0.4 V swing} 1260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M5 w=178.2u l=1u ng=594 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=sr}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
T {reference sink, 594 of the bias diode's 0.3 um by 1 um fingers: 47 uA that tracks ibias at every corner} 1520 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M8 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=sr}
C {lab_pin.sym} 1840 0 0 0 {name=l30 lab=vss}
T {cascode, so M5 sees the drain voltage of M6} 1780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C7 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l31 lab=sr}
C {lab_pin.sym} 0 290 0 0 {name=l32 lab=vss}
T {cascode node} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 260 0 0 {name=M6 w=178.2u l=1u ng=594 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l33 lab=sk}
C {lab_pin.sym} 240 260 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 280 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l36 lab=vss}
T {amplifier load, equal to M5} 220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M7 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l37 lab=vpl}
C {lab_pin.sym} 500 260 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 540 290 0 0 {name=l39 lab=sk}
C {lab_pin.sym} 540 260 0 0 {name=l40 lab=vss}
T {cascode hides the wide M6 from vpl} 480 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 260 0 0 {name=C6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l41 lab=sk}
C {lab_pin.sym} 780 290 0 0 {name=l42 lab=vss}
T {cascode node} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 260 0 0 {name=M9 w=178.2u l=1u ng=594 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 1020 260 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1060 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l46 lab=vss}
T {third copy of the reference sink} 1000 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M10 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 1280 260 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 1320 290 0 0 {name=l49 lab=sp}
C {lab_pin.sym} 1320 260 0 0 {name=l50 lab=vss}
T {cascode, as M7} 1260 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=M11 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 1540 260 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 1580 230 0 0 {name=l53 lab=vdd_cml}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=vdd_cml}
T {diode of the make-up source} 1520 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=M12 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l55 lab=rep}
C {lab_pin.sym} 1800 260 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=vdd_cml}
C {lab_pin.sym} 1840 260 0 0 {name=l58 lab=vdd_cml}
T {returns the amplifier current to rep, so the replica load carries the tail current alone} 1780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C8 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 0 550 0 0 {name=l60 lab=vss}
T {cascode node} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 520 0 0 {name=C9 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 260 550 0 0 {name=l62 lab=vss}
T {make-up bias} 220 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=C1 w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 490 0 0 {name=l63 lab=vpl}
C {lab_pin.sym} 520 550 0 0 {name=l64 lab=vss}
T {dominant pole of the swing loop} 480 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 520 0 0 {name=C2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l65 lab=vpl}
C {lab_pin.sym} 780 550 0 0 {name=l66 lab=vss}
T {vpl runs to all eight loads} 740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 520 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l67 lab=rep}
C {lab_pin.sym} 1040 550 0 0 {name=l68 lab=vss}
T {replica node, eight loads wide} 1000 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=C4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l69 lab=gate}
C {lab_pin.sym} 1300 550 0 0 {name=l70 lab=vss}
T {amplifier gate} 1260 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 520 0 0 {name=C5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 490 0 0 {name=l71 lab=ref}
C {lab_pin.sym} 1560 550 0 0 {name=l72 lab=vss}
T {reference node} 1520 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=M13 w=24u l=0.26u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l1074 lab=rfoot}
C {lab_pin.sym} -20 4000 0 0 {name=l1075 lab=vtail}
C {lab_pin.sym} 20 4030 0 0 {name=l1076 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l1077 lab=vss}
T {code tail of eight half stages} -40 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4000 0 0 {name=M14 w=35u l=1u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3970 0 0 {name=l1078 lab=rfoot}
C {lab_pin.sym} 240 4000 0 0 {name=l1079 lab=vstat}
C {lab_pin.sym} 280 4030 0 0 {name=l1080 lab=rs0}
C {lab_pin.sym} 280 4000 0 0 {name=l1081 lab=vss}
T {band 0 segment, static, eight half stages} 220 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=M15 w=8.4u l=0.26u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3970 0 0 {name=l1082 lab=rfoot}
C {lab_pin.sym} 500 4000 0 0 {name=l1083 lab=vtail}
C {lab_pin.sym} 540 4030 0 0 {name=l1084 lab=rs0}
C {lab_pin.sym} 540 4000 0 0 {name=l1085 lab=vss}
T {band 0 segment, code} 480 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4000 0 0 {name=M16 w=12u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3970 0 0 {name=l1086 lab=rs0}
C {lab_pin.sym} 760 4000 0 0 {name=l1087 lab=b0}
C {lab_pin.sym} 800 4030 0 0 {name=l1088 lab=vss}
C {lab_pin.sym} 800 4000 0 0 {name=l1089 lab=vss}
T {segment switch, eight half stages} 740 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4000 0 0 {name=M17 w=80u l=1u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 0 {name=l1090 lab=rfoot}
C {lab_pin.sym} 1020 4000 0 0 {name=l1091 lab=vstat}
C {lab_pin.sym} 1060 4030 0 0 {name=l1092 lab=rs1}
C {lab_pin.sym} 1060 4000 0 0 {name=l1093 lab=vss}
T {band 1 segment, static} 1000 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4000 0 0 {name=M18 w=19.2u l=0.26u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3970 0 0 {name=l1094 lab=rfoot}
C {lab_pin.sym} 1280 4000 0 0 {name=l1095 lab=vtail}
C {lab_pin.sym} 1320 4030 0 0 {name=l1096 lab=rs1}
C {lab_pin.sym} 1320 4000 0 0 {name=l1097 lab=vss}
T {band 1 segment, code} 1260 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4000 0 0 {name=M19 w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3970 0 0 {name=l1098 lab=rs1}
C {lab_pin.sym} 1540 4000 0 0 {name=l1099 lab=b1}
C {lab_pin.sym} 1580 4030 0 0 {name=l1100 lab=vss}
C {lab_pin.sym} 1580 4000 0 0 {name=l1101 lab=vss}
T {segment switch} 1520 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4430 0 0 {name=M20 w=160u l=0.13u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4400 0 0 {name=l2103 lab=rtail}
C {lab_pin.sym} -20 4430 0 0 {name=l2104 lab=vcas}
C {lab_pin.sym} 20 4460 0 0 {name=l2105 lab=rfoot}
C {lab_pin.sym} 20 4430 0 0 {name=l2106 lab=vss}
T {tail cascode, eight half stages} -40 4480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 4430 0 0 {name=C10 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 4400 0 0 {name=l2107 lab=rfoot}
C {lab_pin.sym} 260 4460 0 0 {name=l2108 lab=vss}
T {cascode node} 220 4480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4860 0 0 {name=M21 w=25u l=1u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 0 {name=l3110 lab=rfoot}
C {lab_pin.sym} -20 4860 0 0 {name=l3111 lab=vstat}
C {lab_pin.sym} 20 4890 0 0 {name=l3112 lab=rsy}
C {lab_pin.sym} 20 4860 0 0 {name=l3113 lab=vss}
T {AND segment, static, eight half stages} -40 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4860 0 0 {name=M22 w=6u l=0.26u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4830 0 0 {name=l3114 lab=rfoot}
C {lab_pin.sym} 240 4860 0 0 {name=l3115 lab=vtail}
C {lab_pin.sym} 280 4890 0 0 {name=l3116 lab=rsy}
C {lab_pin.sym} 280 4860 0 0 {name=l3117 lab=vss}
T {AND segment, code} 220 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4860 0 0 {name=M23 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4830 0 0 {name=l3118 lab=rsy}
C {lab_pin.sym} 500 4860 0 0 {name=l3119 lab=b01}
C {lab_pin.sym} 540 4890 0 0 {name=l3120 lab=vss}
C {lab_pin.sym} 540 4860 0 0 {name=l3121 lab=vss}
T {switch of the shared segment, on when both band bits are 1} 480 4910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5290 0 0 {name=MD0 w=15u l=1u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5260 0 0 {name=l4123 lab=b0}
C {lab_pin.sym} -20 5290 0 0 {name=l4124 lab=vstat}
C {lab_pin.sym} 20 5320 0 0 {name=l4125 lab=b0}
C {lab_pin.sym} 20 5290 0 0 {name=l4126 lab=vss}
T {gate charge dummy, as in the stage} -40 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5290 0 0 {name=MD1 w=37.5u l=1u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5260 0 0 {name=l4127 lab=b1}
C {lab_pin.sym} 240 5290 0 0 {name=l4128 lab=vstat}
C {lab_pin.sym} 280 5320 0 0 {name=l4129 lab=b1}
C {lab_pin.sym} 280 5290 0 0 {name=l4130 lab=vss}
T {gate charge dummy, as in the stage} 220 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5720 0 0 {name=MD2 w=12u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l5132 lab=b01}
C {lab_pin.sym} -20 5720 0 0 {name=l5133 lab=vstat}
C {lab_pin.sym} 20 5750 0 0 {name=l5134 lab=b01}
C {lab_pin.sym} 20 5720 0 0 {name=l5135 lab=vss}
T {gate charge dummy, as in the stage} -40 5770 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 6150 0 0 {name=R2 w=0.5e-6 l=48.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6120 0 0 {name=l6136 lab=gate}
C {lab_pin.sym} 0 6180 0 0 {name=l6137 lab=gatef}
T {amplifier gate filter, about 25 kOhm: rep no longer carries the reference sink's, R1's and M4's noise above 0.5 MHz} -40 6200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 6150 0 0 {name=C11 w=74.3u l=74.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 6120 0 0 {name=l6138 lab=gatef}
C {lab_pin.sym} 260 6180 0 0 {name=l6139 lab=vdd_cml}
T {8.3 pF to vdd_cml, so rep still follows the supply; M3's gate draws no current and a code step does not move it, so the filter costs the replica loop no speed} 220 6200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 6150 0 0 {name=C12 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 6120 0 0 {name=l6140 lab=gatef}
C {lab_pin.sym} 520 6180 0 0 {name=l6141 lab=vss}
T {filtered gate} 480 6200 0 0 0.15 0.15 {}
