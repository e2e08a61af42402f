v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
T {Tile clock buffer: four inverters tapering up by about 3 into the 0.5 pF tile load} -400 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small input keeps the converter load near 5 fF} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {PMOS twice the NMOS for equal edges} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {fan-out of 3} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {PMOS twice the NMOS for equal edges} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=s3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {fan-out of 2.7} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=s3}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {PMOS twice the NMOS for equal edges} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {40 uA/ns of slew: 0.5 pF edges near 50 ps at 1.2 V} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
T {PMOS twice the NMOS for equal edges} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=CWS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 0 190 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 160 0 0 {name=CWS2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 200 190 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 160 0 0 {name=CWS3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 400 190 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 160 0 0 {name=CWOUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l39 lab=out}
C {lab_pin.sym} 600 190 0 0 {name=l40 lab=vss}
