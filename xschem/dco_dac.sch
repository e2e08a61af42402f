v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 30 0 0 {name=p2 lab=seg0}
C {ipin.sym} -400 60 0 0 {name=p3 lab=seg1}
C {ipin.sym} -400 90 0 0 {name=p4 lab=q0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=q1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=q2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=q3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=q4}
C {ipin.sym} -400 240 0 0 {name=p9 lab=q5}
C {ipin.sym} -400 270 0 0 {name=p10 lab=q6}
C {ipin.sym} -400 300 0 0 {name=p11 lab=q7}
C {ipin.sym} -400 330 0 0 {name=p12 lab=q8}
C {ipin.sym} -400 360 0 0 {name=p13 lab=qn0}
C {ipin.sym} -400 390 0 0 {name=p14 lab=qn1}
C {ipin.sym} -400 420 0 0 {name=p15 lab=qn2}
C {ipin.sym} -400 450 0 0 {name=p16 lab=qn3}
C {ipin.sym} -400 480 0 0 {name=p17 lab=qn4}
C {ipin.sym} -400 510 0 0 {name=p18 lab=qn5}
C {ipin.sym} -400 540 0 0 {name=p19 lab=qn6}
C {ipin.sym} -400 570 0 0 {name=p20 lab=qn7}
C {ipin.sym} -400 600 0 0 {name=p21 lab=qn8}
C {opin.sym} -400 630 0 0 {name=p22 lab=vtail}
C {opin.sym} -400 660 0 0 {name=p26 lab=vstat}
C {opin.sym} -400 690 0 0 {name=p27 lab=b0}
C {opin.sym} -400 720 0 0 {name=p28 lab=b1}
C {opin.sym} -400 750 0 0 {name=p30 lab=b01}
C {opin.sym} -400 780 0 0 {name=p29 lab=vcas}
C {iopin.sym} -400 810 0 0 {name=p23 lab=vdd}
C {iopin.sym} -400 840 0 0 {name=p24 lab=vdd_cml}
C {iopin.sym} -400 870 0 0 {name=p25 lab=vss}
T {DCO tail DAC: a static base through an RC filter, and a 9-bit binary steering DAC into the code diode} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=189u l=1u ng=630 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 50 uA bias, unit current 79 nA} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 w=132u l=1u ng=440 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=isums}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {static base, 440 units (35 uA) into its own mirror: the stage tails take it through the filter} 220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M10 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=h0}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {bit 0: 1 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M20 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=isum}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=q0}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=s0}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M30 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=qn0}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=s0}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {dump switch, as the steering switch} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C10 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=s0}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=vss}
T {steering node} 1260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M11 w=0.6u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=h1}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
T {bit 1: 2 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 1520 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M21 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 lab=isum}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=q1}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 1840 0 0 0 {name=l30 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 1780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M31 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=qn1}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=vss}
T {dump switch, as the steering switch} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 260 0 0 {name=C11 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 260 290 0 0 {name=l36 lab=vss}
T {steering node} 220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=M12 w=1.2u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l37 lab=h2}
C {lab_pin.sym} 500 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 540 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l40 lab=vss}
T {bit 2: 4 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 480 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=M22 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=isum}
C {lab_pin.sym} 760 260 0 0 {name=l42 lab=q2}
C {lab_pin.sym} 800 290 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 800 260 0 0 {name=l44 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M32 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l46 lab=qn2}
C {lab_pin.sym} 1060 290 0 0 {name=l47 lab=s2}
C {lab_pin.sym} 1060 260 0 0 {name=l48 lab=vss}
T {dump switch, as the steering switch} 1000 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 260 0 0 {name=C12 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l49 lab=s2}
C {lab_pin.sym} 1300 290 0 0 {name=l50 lab=vss}
T {steering node} 1260 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 0 {name=M13 w=2.4u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l51 lab=h3}
C {lab_pin.sym} 1540 260 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 1580 290 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=vss}
T {bit 3: 8 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 1520 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=M23 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l55 lab=isum}
C {lab_pin.sym} 1800 260 0 0 {name=l56 lab=q3}
C {lab_pin.sym} 1840 290 0 0 {name=l57 lab=s3}
C {lab_pin.sym} 1840 260 0 0 {name=l58 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 1780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M33 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=qn3}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=s3}
C {lab_pin.sym} 20 520 0 0 {name=l62 lab=vss}
T {dump switch, as the steering switch} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 520 0 0 {name=C13 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l63 lab=s3}
C {lab_pin.sym} 260 550 0 0 {name=l64 lab=vss}
T {steering node} 220 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 520 0 0 {name=M14 w=4.8u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l65 lab=h4}
C {lab_pin.sym} 500 520 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 540 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l68 lab=vss}
T {bit 4: 16 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 480 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M24 w=0.25u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l69 lab=isum}
C {lab_pin.sym} 760 520 0 0 {name=l70 lab=q4}
C {lab_pin.sym} 800 550 0 0 {name=l71 lab=s4}
C {lab_pin.sym} 800 520 0 0 {name=l72 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M34 w=0.25u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l74 lab=qn4}
C {lab_pin.sym} 1060 550 0 0 {name=l75 lab=s4}
C {lab_pin.sym} 1060 520 0 0 {name=l76 lab=vss}
T {dump switch, as the steering switch} 1000 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=C14 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l77 lab=s4}
C {lab_pin.sym} 1300 550 0 0 {name=l78 lab=vss}
T {steering node} 1260 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 520 0 0 {name=M15 w=9.6u l=1u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l79 lab=h5}
C {lab_pin.sym} 1540 520 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 1580 550 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l82 lab=vss}
T {bit 5: 32 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 1520 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=M25 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l83 lab=isum}
C {lab_pin.sym} 1800 520 0 0 {name=l84 lab=q5}
C {lab_pin.sym} 1840 550 0 0 {name=l85 lab=s5}
C {lab_pin.sym} 1840 520 0 0 {name=l86 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 1780 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M35 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l88 lab=qn5}
C {lab_pin.sym} 20 810 0 0 {name=l89 lab=s5}
C {lab_pin.sym} 20 780 0 0 {name=l90 lab=vss}
T {dump switch, as the steering switch} -40 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 780 0 0 {name=C15 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l91 lab=s5}
C {lab_pin.sym} 260 810 0 0 {name=l92 lab=vss}
T {steering node} 220 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=M16 w=19.2u l=1u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l93 lab=h6}
C {lab_pin.sym} 500 780 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 540 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l96 lab=vss}
T {bit 6: 64 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 480 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=M26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l97 lab=isum}
C {lab_pin.sym} 760 780 0 0 {name=l98 lab=q6}
C {lab_pin.sym} 800 810 0 0 {name=l99 lab=s6}
C {lab_pin.sym} 800 780 0 0 {name=l100 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 740 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=M36 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=l102 lab=qn6}
C {lab_pin.sym} 1060 810 0 0 {name=l103 lab=s6}
C {lab_pin.sym} 1060 780 0 0 {name=l104 lab=vss}
T {dump switch, as the steering switch} 1000 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 780 0 0 {name=C16 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l105 lab=s6}
C {lab_pin.sym} 1300 810 0 0 {name=l106 lab=vss}
T {steering node} 1260 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 780 0 0 {name=M17 w=38.4u l=1u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l107 lab=h7}
C {lab_pin.sym} 1540 780 0 0 {name=l108 lab=ibias}
C {lab_pin.sym} 1580 810 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1580 780 0 0 {name=l110 lab=vss}
T {bit 7: 128 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 1520 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 780 0 0 {name=M27 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 750 0 0 {name=l111 lab=isum}
C {lab_pin.sym} 1800 780 0 0 {name=l112 lab=q7}
C {lab_pin.sym} 1840 810 0 0 {name=l113 lab=s7}
C {lab_pin.sym} 1840 780 0 0 {name=l114 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 1780 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M37 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l116 lab=qn7}
C {lab_pin.sym} 20 1070 0 0 {name=l117 lab=s7}
C {lab_pin.sym} 20 1040 0 0 {name=l118 lab=vss}
T {dump switch, as the steering switch} -40 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1040 0 0 {name=C17 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 1010 0 0 {name=l119 lab=s7}
C {lab_pin.sym} 260 1070 0 0 {name=l120 lab=vss}
T {steering node} 220 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=M18 w=76.8u l=1u ng=256 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l121 lab=h8}
C {lab_pin.sym} 500 1040 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 540 1070 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l124 lab=vss}
T {bit 8: 256 unit fingers of 0.3 um, as the diode, so narrow-width effects match} 480 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=M28 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l125 lab=isum}
C {lab_pin.sym} 760 1040 0 0 {name=l126 lab=q8}
C {lab_pin.sym} 800 1070 0 0 {name=l127 lab=s8}
C {lab_pin.sym} 800 1040 0 0 {name=l128 lab=vss}
T {steering switch, width in step with the current above bit 3, so the flop edges couple a carry into isum in proportion} 740 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=M38 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l130 lab=qn8}
C {lab_pin.sym} 1060 1070 0 0 {name=l131 lab=s8}
C {lab_pin.sym} 1060 1040 0 0 {name=l132 lab=vss}
T {dump switch, as the steering switch} 1000 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1040 0 0 {name=C18 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l133 lab=s8}
C {lab_pin.sym} 1300 1070 0 0 {name=l134 lab=vss}
T {steering node} 1260 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1040 0 0 {name=M3 w=4u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l135 lab=isd}
C {lab_pin.sym} 1540 1040 0 0 {name=l136 lab=isum}
C {lab_pin.sym} 1580 1010 0 0 {name=l137 lab=vdd_cml}
C {lab_pin.sym} 1580 1040 0 0 {name=l138 lab=vdd_cml}
T {summing diode of the code part, 0.3 um for a fast summing node} 1520 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=M4 w=12.4u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l139 lab=itd}
C {lab_pin.sym} 1800 1040 0 0 {name=l140 lab=isum}
C {lab_pin.sym} 1840 1010 0 0 {name=l141 lab=vdd_cml}
C {lab_pin.sym} 1840 1040 0 0 {name=l142 lab=vdd_cml}
T {1:3.1 copy into the code diode: the code part is a third of the current at full scale, and the code diode runs faster} 1780 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M5 w=6.9u l=0.26u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l143 lab=vtail}
C {lab_pin.sym} -20 1300 0 0 {name=l144 lab=vtail}
C {lab_pin.sym} 20 1330 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l146 lab=vss}
T {code diode, 46 of the stage code units: 1.8 uA a unit at full scale} -40 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1300 0 0 {name=C1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l163 lab=isum}
C {lab_pin.sym} 1300 1330 0 0 {name=l164 lab=vss}
T {summing bus along the DAC} 1260 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1300 0 0 {name=C2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l165 lab=vtail}
C {lab_pin.sym} 1560 1330 0 0 {name=l166 lab=vss}
T {vtail runs to five tails} 1520 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1300 0 0 {name=C3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l167 lab=ibias}
C {lab_pin.sym} 1820 1330 0 0 {name=l168 lab=vss}
T {unit bias bus} 1780 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=M40 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l1000 lab=s0}
C {lab_pin.sym} -20 1560 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 20 1590 0 0 {name=l1002 lab=h0}
C {lab_pin.sym} 20 1560 0 0 {name=l1003 lab=vss}
T {bit 0 cascode, gate on vdd, one 0.3 um finger a unit: every source sees one drain voltage, so the carries match} -40 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1560 0 0 {name=C20 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 1530 0 0 {name=l1004 lab=h0}
C {lab_pin.sym} 260 1590 0 0 {name=l1005 lab=vss}
T {cascode node} 220 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1560 0 0 {name=M41 w=0.6u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l1006 lab=s1}
C {lab_pin.sym} 500 1560 0 0 {name=l1007 lab=vdd}
C {lab_pin.sym} 540 1590 0 0 {name=l1008 lab=h1}
C {lab_pin.sym} 540 1560 0 0 {name=l1009 lab=vss}
T {as M40, 2 fingers} 480 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 1560 0 0 {name=C21 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 1530 0 0 {name=l1010 lab=h1}
C {lab_pin.sym} 780 1590 0 0 {name=l1011 lab=vss}
T {cascode node} 740 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1560 0 0 {name=M42 w=1.2u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l1012 lab=s2}
C {lab_pin.sym} 1020 1560 0 0 {name=l1013 lab=vdd}
C {lab_pin.sym} 1060 1590 0 0 {name=l1014 lab=h2}
C {lab_pin.sym} 1060 1560 0 0 {name=l1015 lab=vss}
T {as M40, 4 fingers} 1000 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1560 0 0 {name=C22 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l1016 lab=h2}
C {lab_pin.sym} 1300 1590 0 0 {name=l1017 lab=vss}
T {cascode node} 1260 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1560 0 0 {name=M43 w=2.4u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 0 {name=l1018 lab=s3}
C {lab_pin.sym} 1540 1560 0 0 {name=l1019 lab=vdd}
C {lab_pin.sym} 1580 1590 0 0 {name=l1020 lab=h3}
C {lab_pin.sym} 1580 1560 0 0 {name=l1021 lab=vss}
T {as M40, 8 fingers} 1520 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1560 0 0 {name=C23 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l1022 lab=h3}
C {lab_pin.sym} 1820 1590 0 0 {name=l1023 lab=vss}
T {cascode node} 1780 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1560 0 0 {name=M44 w=4.8u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 0 {name=l1024 lab=s4}
C {lab_pin.sym} 2060 1560 0 0 {name=l1025 lab=vdd}
C {lab_pin.sym} 2100 1590 0 0 {name=l1026 lab=h4}
C {lab_pin.sym} 2100 1560 0 0 {name=l1027 lab=vss}
T {as M40, 16 fingers} 2040 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1560 0 0 {name=C24 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2340 1530 0 0 {name=l1028 lab=h4}
C {lab_pin.sym} 2340 1590 0 0 {name=l1029 lab=vss}
T {cascode node} 2300 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=M45 w=9.6u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l1030 lab=s5}
C {lab_pin.sym} -20 1820 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 20 1850 0 0 {name=l1032 lab=h5}
C {lab_pin.sym} 20 1820 0 0 {name=l1033 lab=vss}
T {as M40, 32 fingers} -40 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1820 0 0 {name=C25 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 1790 0 0 {name=l1034 lab=h5}
C {lab_pin.sym} 260 1850 0 0 {name=l1035 lab=vss}
T {cascode node} 220 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1820 0 0 {name=M46 w=19.2u l=0.45u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l1036 lab=s6}
C {lab_pin.sym} 500 1820 0 0 {name=l1037 lab=vdd}
C {lab_pin.sym} 540 1850 0 0 {name=l1038 lab=h6}
C {lab_pin.sym} 540 1820 0 0 {name=l1039 lab=vss}
T {as M40, 64 fingers} 480 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 1820 0 0 {name=C26 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 1790 0 0 {name=l1040 lab=h6}
C {lab_pin.sym} 780 1850 0 0 {name=l1041 lab=vss}
T {cascode node} 740 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1820 0 0 {name=M47 w=38.4u l=0.45u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l1042 lab=s7}
C {lab_pin.sym} 1020 1820 0 0 {name=l1043 lab=vdd}
C {lab_pin.sym} 1060 1850 0 0 {name=l1044 lab=h7}
C {lab_pin.sym} 1060 1820 0 0 {name=l1045 lab=vss}
T {as M40, 128 fingers} 1000 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1820 0 0 {name=C27 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l1046 lab=h7}
C {lab_pin.sym} 1300 1850 0 0 {name=l1047 lab=vss}
T {cascode node} 1260 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1820 0 0 {name=M48 w=76.8u l=0.45u ng=256 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 0 {name=l1048 lab=s8}
C {lab_pin.sym} 1540 1820 0 0 {name=l1049 lab=vdd}
C {lab_pin.sym} 1580 1850 0 0 {name=l1050 lab=h8}
C {lab_pin.sym} 1580 1820 0 0 {name=l1051 lab=vss}
T {as M40, 256 fingers} 1520 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1820 0 0 {name=C28 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l1052 lab=h8}
C {lab_pin.sym} 1820 1850 0 0 {name=l1053 lab=vss}
T {cascode node} 1780 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=M19 w=2.4u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l2055 lab=h9}
C {lab_pin.sym} -20 4000 0 0 {name=l2056 lab=ibias}
C {lab_pin.sym} 20 4030 0 0 {name=l2057 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l2058 lab=vss}
T {keep-alive, 8 units always on, so the summing diode never runs dry at code 0} -40 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 4000 0 0 {name=M49 w=2.4u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3970 0 0 {name=l2059 lab=isum}
C {lab_pin.sym} 240 4000 0 0 {name=l2060 lab=vdd}
C {lab_pin.sym} 280 4030 0 0 {name=l2061 lab=h9}
C {lab_pin.sym} 280 4000 0 0 {name=l2062 lab=vss}
T {its cascode, as M40} 220 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 4000 0 0 {name=C29 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=l2063 lab=h9}
C {lab_pin.sym} 520 4030 0 0 {name=l2064 lab=vss}
T {cascode node} 480 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4000 0 0 {name=M50 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3970 0 0 {name=l2065 lab=vdd_cml}
C {lab_pin.sym} 760 4000 0 0 {name=l2066 lab=isums}
C {lab_pin.sym} 800 4030 0 0 {name=l2067 lab=ssd}
C {lab_pin.sym} 800 4000 0 0 {name=l2068 lab=vdd_cml}
T {static diode of the base current} 740 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4000 0 0 {name=M51 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 0 {name=l2069 lab=vdd_cml}
C {lab_pin.sym} 1020 4000 0 0 {name=l2070 lab=isums}
C {lab_pin.sym} 1060 4030 0 0 {name=l2071 lab=std}
C {lab_pin.sym} 1060 4000 0 0 {name=l2072 lab=vdd_cml}
T {1:1 copy into the static diode} 1000 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4000 0 0 {name=M52 w=5u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3970 0 0 {name=l2073 lab=vsd}
C {lab_pin.sym} 1280 4000 0 0 {name=l2074 lab=vsd}
C {lab_pin.sym} 1320 4030 0 0 {name=l2075 lab=vss}
C {lab_pin.sym} 1320 4000 0 0 {name=l2076 lab=vss}
T {static diode, 8 of the stage static units of 0.625 um by 1 um} 1260 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 4000 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 3970 0 0 {name=l2077 lab=vsd}
C {lab_pin.sym} 1560 4030 0 0 {name=l2078 lab=vstat}
T {filter, about 10 kOhm} 1520 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 4000 0 0 {name=C30 w=74.3u l=74.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1820 3970 0 0 {name=l2079 lab=vstat}
C {lab_pin.sym} 1820 4030 0 0 {name=l2080 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 4000 0 0 {name=C36 w=74.3u l=74.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2080 3970 0 0 {name=l5160 lab=vstat}
C {lab_pin.sym} 2080 4030 0 0 {name=l5161 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 4000 0 0 {name=C37 w=74.3u l=74.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2340 3970 0 0 {name=l5162 lab=vstat}
C {lab_pin.sym} 2340 4030 0 0 {name=l5163 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 4000 0 0 {name=C38 w=74.3u l=74.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2600 3970 0 0 {name=l5164 lab=vstat}
C {lab_pin.sym} 2600 4030 0 0 {name=l5165 lab=vss}
T {filter, four of 8.3 pF, about 33 pF: corner near 0.48 MHz, far below the loop bandwidth} 1780 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 4260 0 0 {name=C31 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4230 0 0 {name=l2081 lab=isums}
C {lab_pin.sym} 0 4290 0 0 {name=l2082 lab=vss}
T {static mirror gate} -40 4310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4260 0 0 {name=M60 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4230 0 0 {name=l2083 lab=vdd}
C {lab_pin.sym} 240 4260 0 0 {name=l2084 lab=seg0}
C {lab_pin.sym} 280 4290 0 0 {name=l2085 lab=b0}
C {lab_pin.sym} 280 4260 0 0 {name=l2086 lab=vdd}
T {band bit 0 back to true level for the tail segments; strong, because it drives the segment switches and dummies of six stages} 220 4310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4260 0 0 {name=M61 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4230 0 0 {name=l2087 lab=b0}
C {lab_pin.sym} 500 4260 0 0 {name=l2088 lab=seg0}
C {lab_pin.sym} 540 4290 0 0 {name=l2089 lab=vss}
C {lab_pin.sym} 540 4260 0 0 {name=l2090 lab=vss}
T {as M60} 480 4310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4260 0 0 {name=M62 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4230 0 0 {name=l2091 lab=vdd}
C {lab_pin.sym} 760 4260 0 0 {name=l2092 lab=seg1}
C {lab_pin.sym} 800 4290 0 0 {name=l2093 lab=b1}
C {lab_pin.sym} 800 4260 0 0 {name=l2094 lab=vdd}
T {band bit 1, as M60} 740 4310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4260 0 0 {name=M63 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4230 0 0 {name=l2095 lab=b1}
C {lab_pin.sym} 1020 4260 0 0 {name=l2096 lab=seg1}
C {lab_pin.sym} 1060 4290 0 0 {name=l2097 lab=vss}
C {lab_pin.sym} 1060 4260 0 0 {name=l2098 lab=vss}
T {as M60} 1000 4310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4690 0 0 {name=M56 w=4u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4660 0 0 {name=l3100 lab=isd}
C {lab_pin.sym} -20 4690 0 0 {name=l3101 lab=vpc}
C {lab_pin.sym} 20 4720 0 0 {name=l3102 lab=isum}
C {lab_pin.sym} 20 4690 0 0 {name=l3103 lab=vdd_cml}
T {summing cascode: the diode sees the drain voltage of its copy} -40 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4690 0 0 {name=M57 w=12.4u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4660 0 0 {name=l3104 lab=itd}
C {lab_pin.sym} 240 4690 0 0 {name=l3105 lab=vpc}
C {lab_pin.sym} 280 4720 0 0 {name=l3106 lab=vtail}
C {lab_pin.sym} 280 4690 0 0 {name=l3107 lab=vdd_cml}
T {cascode of the copy} 220 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4690 0 0 {name=M58 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4660 0 0 {name=l3108 lab=ssd}
C {lab_pin.sym} 500 4690 0 0 {name=l3109 lab=vpc}
C {lab_pin.sym} 540 4720 0 0 {name=l3110 lab=isums}
C {lab_pin.sym} 540 4690 0 0 {name=l3111 lab=vdd_cml}
T {static cascode, as M56} 480 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4690 0 0 {name=M59 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4660 0 0 {name=l3112 lab=std}
C {lab_pin.sym} 760 4690 0 0 {name=l3113 lab=vpc}
C {lab_pin.sym} 800 4720 0 0 {name=l3114 lab=vsd}
C {lab_pin.sym} 800 4690 0 0 {name=l3115 lab=vdd_cml}
T {static cascode of the copy} 740 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 4690 0 0 {name=M64 w=19.2u l=1u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4660 0 0 {name=l3116 lab=vpc}
C {lab_pin.sym} 1020 4690 0 0 {name=l3117 lab=ibias}
C {lab_pin.sym} 1060 4720 0 0 {name=l3118 lab=vss}
C {lab_pin.sym} 1060 4690 0 0 {name=l3119 lab=vss}
T {PMOS cascode bias, 64 units (5 uA)} 1000 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4690 0 0 {name=M65 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4660 0 0 {name=l3120 lab=vdd_cml}
C {lab_pin.sym} 1280 4690 0 0 {name=l3121 lab=vpc}
C {lab_pin.sym} 1320 4720 0 0 {name=l3122 lab=vpc}
C {lab_pin.sym} 1320 4690 0 0 {name=l3123 lab=vdd_cml}
T {narrow diode: vpc sits about 1 V below vdd_cml, 0.3 V under the mirror gates} 1260 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4690 0 0 {name=M67 w=0.4u l=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4660 0 0 {name=l3128 lab=vcas}
C {lab_pin.sym} 1800 4690 0 0 {name=l3129 lab=vcas}
C {lab_pin.sym} 1840 4720 0 0 {name=l3130 lab=vss}
C {lab_pin.sym} 1840 4690 0 0 {name=l3131 lab=vss}
T {narrow long diode: vcas about 0.9 V, so the tails keep 0.3 V; the cascodes hide its supply term} 1780 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 4950 0 0 {name=C32 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4920 0 0 {name=l3132 lab=vpc}
C {lab_pin.sym} 0 4980 0 0 {name=l3133 lab=vss}
T {cascode bias line} -40 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 4950 0 0 {name=C33 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 4920 0 0 {name=l3134 lab=vcas}
C {lab_pin.sym} 260 4980 0 0 {name=l3135 lab=vss}
T {cascode bias line to five stages} 220 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 4950 0 0 {name=C34 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 520 4920 0 0 {name=l3136 lab=isd}
C {lab_pin.sym} 520 4980 0 0 {name=l3137 lab=vss}
T {cascode node} 480 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 4950 0 0 {name=C35 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 780 4920 0 0 {name=l3138 lab=itd}
C {lab_pin.sym} 780 4980 0 0 {name=l3139 lab=vss}
T {cascode node} 740 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5380 0 0 {name=M68 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5350 0 0 {name=l4141 lab=nor}
C {lab_pin.sym} -20 5380 0 0 {name=l4142 lab=seg1}
C {lab_pin.sym} 20 5410 0 0 {name=l4143 lab=b01}
C {lab_pin.sym} 20 5380 0 0 {name=l4144 lab=vdd}
T {NOR of the inverted band bits: b01 is high in bands 3 and 7} -40 5430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 5380 0 0 {name=M69 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5350 0 0 {name=l4145 lab=vdd}
C {lab_pin.sym} 240 5380 0 0 {name=l4146 lab=seg0}
C {lab_pin.sym} 280 5410 0 0 {name=l4147 lab=nor}
C {lab_pin.sym} 280 5380 0 0 {name=l4148 lab=vdd}
T {as M68} 220 5430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5380 0 0 {name=M70 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5350 0 0 {name=l4149 lab=b01}
C {lab_pin.sym} 500 5380 0 0 {name=l4150 lab=seg0}
C {lab_pin.sym} 540 5410 0 0 {name=l4151 lab=vss}
C {lab_pin.sym} 540 5380 0 0 {name=l4152 lab=vss}
T {as M68} 480 5430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 5380 0 0 {name=M71 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 5350 0 0 {name=l4153 lab=b01}
C {lab_pin.sym} 760 5380 0 0 {name=l4154 lab=seg1}
C {lab_pin.sym} 800 5410 0 0 {name=l4155 lab=vss}
C {lab_pin.sym} 800 5380 0 0 {name=l4156 lab=vss}
T {as M68} 740 5430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 5810 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5780 0 0 {name=l5158 lab=vdd_cml}
C {lab_pin.sym} 0 5840 0 0 {name=l5159 lab=vcas}
T {tail cascode bias, about 10 uA from vdd_cml: a copy of the static current left vcas at 0 in the operating point, which the rshunt decks could not find} -40 5860 0 0 0.15 0.15 {}
