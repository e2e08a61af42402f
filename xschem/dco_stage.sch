v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vtail}
C {ipin.sym} -400 150 0 0 {name=p12 lab=vstat}
C {ipin.sym} -400 180 0 0 {name=p13 lab=b0}
C {ipin.sym} -400 210 0 0 {name=p14 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p16 lab=b01}
C {ipin.sym} -400 270 0 0 {name=p15 lab=vcas}
C {ipin.sym} -400 300 0 0 {name=p6 lab=vpl}
C {ipin.sym} -400 330 0 0 {name=p7 lab=capon}
C {iopin.sym} -400 360 0 0 {name=p8 lab=vdd_cml}
C {iopin.sym} -400 390 0 0 {name=p9 lab=vss}
C {iopin.sym} -400 420 0 0 {name=p10 lab=fixp}
C {iopin.sym} -400 450 0 0 {name=p11 lab=fixn}
T {DCO ring stage: npn13G2 pair, replica-biased PMOS triode loads, switched band capacitor} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum emitter; 0.3 to 0.5 mA stays below the peak-fT current} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {pair with Q1} 220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1 w=25u l=1u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=foot}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vstat}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {static tail, 40 units of 0.625 um by 1 um: 150 uA, two thirds or more of the current in every band} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M2 w=8u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vpl}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd_cml}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd_cml}
T {triode load, gate from the replica; twice the minimum length for its flicker} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3 w=8u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vpl}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd_cml}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd_cml}
T {load, as M2} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1 w=7.35u l=7.35u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=cbn}
T {band 2 capacitor: sized so that bands 3 to 4 step like the others} 1260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C2 w=7.35u l=7.35u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1560 30 0 0 {name=l24 lab=cbp}
T {as C1} 1520 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M4 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l25 lab=cbn}
C {lab_pin.sym} 1800 0 0 0 {name=l26 lab=capon}
C {lab_pin.sym} 1840 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l28 lab=vss}
T {switch, 16 um keeps its resistance well below the capacitor's reactance} 1780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=cbp}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=capon}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l32 lab=vss}
T {as M4} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=C8 w=5.2u l=5.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 230 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 260 290 0 0 {name=l34 lab=fixn}
T {fixed load to fixn (vss in the ring); the buffer ties it to its own output, so it carries only the /2} 220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C9 w=5.2u l=5.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 230 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 520 290 0 0 {name=l36 lab=fixp}
T {as C8} 480 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 260 0 0 {name=C3 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 780 290 0 0 {name=l38 lab=vss}
T {wire to the next stage} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 260 0 0 {name=C4 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1040 290 0 0 {name=l40 lab=vss}
T {wire to the next stage} 1000 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 260 0 0 {name=C5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1300 290 0 0 {name=l42 lab=vss}
T {emitter node} 1260 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 260 0 0 {name=C6 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l43 lab=cbn}
C {lab_pin.sym} 1560 290 0 0 {name=l44 lab=vss}
T {switch node} 1520 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 260 0 0 {name=C7 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=cbp}
C {lab_pin.sym} 1820 290 0 0 {name=l46 lab=vss}
T {switch node} 1780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=M6 w=6u l=0.26u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l1048 lab=foot}
C {lab_pin.sym} -20 4000 0 0 {name=l1049 lab=vtail}
C {lab_pin.sym} 20 4030 0 0 {name=l1050 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l1051 lab=vss}
T {code tail, 40 units of 0.15 um by 0.26 um: up to 72 uA} -40 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4000 0 0 {name=M7 w=8.75u l=1u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3970 0 0 {name=l1052 lab=foot}
C {lab_pin.sym} 240 4000 0 0 {name=l1053 lab=vstat}
C {lab_pin.sym} 280 4030 0 0 {name=l1054 lab=s0}
C {lab_pin.sym} 280 4000 0 0 {name=l1055 lab=vss}
T {band 0 segment, static: 0.35 of the main tail} 220 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=M8 w=2.1u l=0.26u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3970 0 0 {name=l1056 lab=foot}
C {lab_pin.sym} 500 4000 0 0 {name=l1057 lab=vtail}
C {lab_pin.sym} 540 4030 0 0 {name=l1058 lab=s0}
C {lab_pin.sym} 540 4000 0 0 {name=l1059 lab=vss}
T {band 0 segment, code} 480 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4000 0 0 {name=M9 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3970 0 0 {name=l1060 lab=s0}
C {lab_pin.sym} 760 4000 0 0 {name=l1061 lab=b0}
C {lab_pin.sym} 800 4030 0 0 {name=l1062 lab=vss}
C {lab_pin.sym} 800 4000 0 0 {name=l1063 lab=vss}
T {segment switch, a few mV at full current} 740 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4000 0 0 {name=M10 w=20u l=1u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 0 {name=l1064 lab=foot}
C {lab_pin.sym} 1020 4000 0 0 {name=l1065 lab=vstat}
C {lab_pin.sym} 1060 4030 0 0 {name=l1066 lab=s1}
C {lab_pin.sym} 1060 4000 0 0 {name=l1067 lab=vss}
T {band 1 segment, static: 0.8 of the main tail} 1000 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4000 0 0 {name=M11 w=4.8u l=0.26u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3970 0 0 {name=l1068 lab=foot}
C {lab_pin.sym} 1280 4000 0 0 {name=l1069 lab=vtail}
C {lab_pin.sym} 1320 4030 0 0 {name=l1070 lab=s1}
C {lab_pin.sym} 1320 4000 0 0 {name=l1071 lab=vss}
T {band 1 segment, code} 1260 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4000 0 0 {name=M12 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3970 0 0 {name=l1072 lab=s1}
C {lab_pin.sym} 1540 4000 0 0 {name=l1073 lab=b1}
C {lab_pin.sym} 1580 4030 0 0 {name=l1074 lab=vss}
C {lab_pin.sym} 1580 4000 0 0 {name=l1075 lab=vss}
T {segment switch} 1520 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 4000 0 0 {name=C10 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 0 {name=l1076 lab=s0}
C {lab_pin.sym} 1820 4030 0 0 {name=l1077 lab=vss}
T {segment node} 1780 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 4260 0 0 {name=C11 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4230 0 0 {name=l1078 lab=s1}
C {lab_pin.sym} 0 4290 0 0 {name=l1079 lab=vss}
T {segment node} -40 4310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4690 0 0 {name=M13 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4660 0 0 {name=l2081 lab=tail}
C {lab_pin.sym} -20 4690 0 0 {name=l2082 lab=vcas}
C {lab_pin.sym} 20 4720 0 0 {name=l2083 lab=foot}
C {lab_pin.sym} 20 4690 0 0 {name=l2084 lab=vss}
T {tail cascode: the tails see a fixed drain, so vdd_cml and the swing no longer move the current} -40 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 4690 0 0 {name=C12 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 4660 0 0 {name=l2085 lab=foot}
C {lab_pin.sym} 260 4720 0 0 {name=l2086 lab=vss}
T {cascode node} 220 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5120 0 0 {name=M14 w=6.25u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5090 0 0 {name=l3088 lab=foot}
C {lab_pin.sym} -20 5120 0 0 {name=l3089 lab=vstat}
C {lab_pin.sym} 20 5150 0 0 {name=l3090 lab=sy}
C {lab_pin.sym} 20 5120 0 0 {name=l3091 lab=vss}
T {segment under both band bits, static: 0.25, so the four levels step by 1.35, 1.33 and 1.33} -40 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5120 0 0 {name=M15 w=1.5u l=0.26u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5090 0 0 {name=l3092 lab=foot}
C {lab_pin.sym} 240 5120 0 0 {name=l3093 lab=vtail}
C {lab_pin.sym} 280 5150 0 0 {name=l3094 lab=sy}
C {lab_pin.sym} 280 5120 0 0 {name=l3095 lab=vss}
T {as M14, code} 220 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5120 0 0 {name=M16 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5090 0 0 {name=l3096 lab=sy}
C {lab_pin.sym} 500 5120 0 0 {name=l3097 lab=b01}
C {lab_pin.sym} 540 5150 0 0 {name=l3098 lab=vss}
C {lab_pin.sym} 540 5120 0 0 {name=l3099 lab=vss}
T {switch of the shared segment, on when both band bits are 1} 480 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 5120 0 0 {name=C13 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 5090 0 0 {name=l3100 lab=sy}
C {lab_pin.sym} 780 5150 0 0 {name=l3101 lab=vss}
T {segment node} 740 5170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5550 0 0 {name=MD0 w=3.75u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5520 0 0 {name=l4103 lab=b0}
C {lab_pin.sym} -20 5550 0 0 {name=l4104 lab=vstat}
C {lab_pin.sym} 20 5580 0 0 {name=l4105 lab=b0}
C {lab_pin.sym} 20 5550 0 0 {name=l4106 lab=vss}
T {dummy with source and drain on b0: takes back the gate charge that the band 0 segment draws from the filtered vstat when it switches} -40 5600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5550 0 0 {name=MD1 w=9.375u l=1u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5520 0 0 {name=l4107 lab=b1}
C {lab_pin.sym} 240 5550 0 0 {name=l4108 lab=vstat}
C {lab_pin.sym} 280 5580 0 0 {name=l4109 lab=b1}
C {lab_pin.sym} 280 5550 0 0 {name=l4110 lab=vss}
T {dummy for the band 1 segment, as MD0} 220 5600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5980 0 0 {name=MD2 w=3.125u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5950 0 0 {name=l5112 lab=b01}
C {lab_pin.sym} -20 5980 0 0 {name=l5113 lab=vstat}
C {lab_pin.sym} 20 6010 0 0 {name=l5114 lab=b01}
C {lab_pin.sym} 20 5980 0 0 {name=l5115 lab=vss}
T {dummy for the shared segment, as MD0} -40 6030 0 0 0.15 0.15 {}
