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
C {iopin.sym} -200 400 0 0 {name=p6 lab=s}
C {iopin.sym} -200 460 0 0 {name=p7 lab=r}
T {The B-PMOS and the C-PMOS take their gate from s, an NMOS follower of t. The follower and the load on s make the} -200 -105 0 0 0.15 0.15 {}
T {slowest pole of the loop t, s, B-PMOS, and its gain below one keeps the loop from ringing. The keeper bank adds C-PMOS on r.} -200 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MP1A l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l1 lab=t}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=in1}
C {lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=vdd}
T {nand1 pull-up, fast reset of t} 240 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MP1B l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l5 lab=t}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=r}
C {lab_pin.sym} 640 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vdd}
T {nand1 feedback pull-up} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MN1A l=0.3u w=1.40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l9 lab=t}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=in1}
C {lab_pin.sym} 960 130 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=vss}
T {nand1: fall of t, long for matching} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MN1B l=0.3u w=1.40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 1240 100 0 0 {name=l14 lab=r}
C {lab_pin.sym} 1280 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=vss}
T {nand1 stack, as MN1A} 1200 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=MKB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l17 lab=t}
C {lab_pin.sym} 1560 100 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1600 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1600 100 0 0 {name=l20 lab=vdd}
T {B-PMOS: holds t at balance near 0.8 V} 1520 145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CT model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l21 lab=t}
C {lab_pin.sym} 1900 130 0 0 {name=l22 lab=vss}
T {14 fF: with the MN2B gate, the fall of t} 1840 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MP2A l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l23 lab=r}
C {lab_pin.sym} 280 320 0 0 {name=l24 lab=in2}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 320 0 0 {name=l26 lab=vdd}
T {nand2 pull-up, fast reset of r} 240 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MP2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 0 {name=l27 lab=r}
C {lab_pin.sym} 600 320 0 0 {name=l28 lab=t}
C {lab_pin.sym} 640 290 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l30 lab=vdd}
T {nand2 feedback pull-up, minimum} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=MN2A l=0.3u w=2.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l31 lab=r}
C {lab_pin.sym} 920 320 0 0 {name=l32 lab=in2}
C {lab_pin.sym} 960 350 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 960 320 0 0 {name=l34 lab=vss}
T {nand2: discharges r, long for matching} 880 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MN2B l=0.3u w=2.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1240 320 0 0 {name=l36 lab=t}
C {lab_pin.sym} 1280 350 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l38 lab=vss}
T {nand2: r current follows t, the largest offset term} 1200 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=MKC l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 350 0 0 {name=l39 lab=r}
C {lab_pin.sym} 1560 320 0 0 {name=l40 lab=s}
C {lab_pin.sym} 1600 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1600 320 0 0 {name=l42 lab=vdd}
T {C-PMOS base: sets the gain at code 0} 1520 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 320 0 0 {name=CR model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l43 lab=r}
C {lab_pin.sym} 1900 350 0 0 {name=l44 lab=vss}
T {80 fF: saturated resolve under 1.6 ns at slow} 1840 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 280 540 0 0 {name=l46 lab=t}
C {lab_pin.sym} 320 570 0 0 {name=l47 lab=s}
C {lab_pin.sym} 320 540 0 0 {name=l48 lab=vss}
T {follower t to s, gain below one} 240 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=ML l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l49 lab=s}
C {lab_pin.sym} 600 540 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 640 570 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 640 540 0 0 {name=l52 lab=vss}
T {follower load, long channel, about 15 uA} 560 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 540 0 0 {name=CS model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 940 510 0 0 {name=l53 lab=s}
C {lab_pin.sym} 940 570 0 0 {name=l54 lab=vss}
T {10 fF: puts the loop's slow pole on s} 880 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 540 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l55 lab=ro}
C {lab_pin.sym} 1240 540 0 0 {name=l56 lab=r}
C {lab_pin.sym} 1280 510 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 540 0 0 {name=l58 lab=vdd}
T {output buffer, first stage} 1200 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 540 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 510 0 0 {name=l59 lab=ro}
C {lab_pin.sym} 1560 540 0 0 {name=l60 lab=r}
C {lab_pin.sym} 1600 570 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1600 540 0 0 {name=l62 lab=vss}
T {output buffer, first stage} 1520 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 540 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l63 lab=rob}
C {lab_pin.sym} 1880 540 0 0 {name=l64 lab=ro}
C {lab_pin.sym} 1920 510 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1920 540 0 0 {name=l66 lab=vdd}
T {output buffer, taper} 1840 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l67 lab=rob}
C {lab_pin.sym} 280 760 0 0 {name=l68 lab=ro}
C {lab_pin.sym} 320 790 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 320 760 0 0 {name=l70 lab=vss}
T {output buffer, taper} 240 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MPO3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l71 lab=y}
C {lab_pin.sym} 600 760 0 0 {name=l72 lab=rob}
C {lab_pin.sym} 640 730 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 640 760 0 0 {name=l74 lab=vdd}
T {sharp clock edge into 4 SAFFs and the line} 560 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 760 0 0 {name=MNO3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 730 0 0 {name=l75 lab=y}
C {lab_pin.sym} 920 760 0 0 {name=l76 lab=rob}
C {lab_pin.sym} 960 790 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 960 760 0 0 {name=l78 lab=vss}
T {sharp clock edge into 4 SAFFs and the line} 880 805 0 0 0.15 0.15 {}
