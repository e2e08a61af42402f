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
C {ipin.sym} -400 150 0 0 {name=p6 lab=vpl}
C {ipin.sym} -400 180 0 0 {name=p7 lab=capon}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vdd_cml}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vss}
C {iopin.sym} -400 270 0 0 {name=p10 lab=fixp}
C {iopin.sym} -400 300 0 0 {name=p11 lab=fixn}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1 w=20u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {tail, 5x the DAC diode, about 0.5 mA at full scale; 0.8 V headroom allows a short L} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M2 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vpl}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd_cml}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd_cml}
T {triode load, gate from the replica for 0.4 V swing} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3 w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vpl}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd_cml}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd_cml}
T {load, as M2} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1 w=7.8u l=7.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=cbn}
T {band 2 capacitor: bands 0 to 3 run about 2.05 times slower} 1260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C2 w=7.8u l=7.8u model=cap_cmim spiceprefix=X m=1}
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
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=C8 w=5.5u l=5.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 260 230 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 260 290 0 0 {name=l34 lab=fixn}
T {fixed load to fixn (vss in the ring); the buffer ties it to its own output, so it carries only the /2} 220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C9 w=5.5u l=5.5u model=cap_cmim spiceprefix=X m=1}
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
