* Two DCO copies at one band, each holding its own code; copy b takes charge kicks at r1

.param band0=0 band1=0 band2=0
.param codea0=0 codea1=0 codea2=0 codea3=0 codea4=0 codea5=0 codea6=0 codea7=0 codea8=0
.param codeb0=0 codeb1=0 codeb2=0 codeb3=0 codeb4=0 codeb5=0 codeb6=0 codeb7=0 codeb8=0
.param tstop=10n tstep=2p tsave=2n
.param kick=0 kickedge=2p kickwidth=3p
.param kickat1=1 kickat2=1 kickat3=1 kickat4=1 kickat5=1 kickat6=1
.param kickat7=1 kickat8=1 kickat9=1 kickat10=1 kickat11=1 kickat12=1

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* one bias cell for each copy, spare outputs loaded
xbiasa vdd_cml 0 ibda ibva ibs1a ibca ibs2a bias_cell
xsink1a ibs1a ibs1a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2a ibs2a ibs2a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbiasb vdd_cml 0 ibdb ibvb ibs1b ibcb ibs2b bias_cell
xsink1b ibs1b ibs1b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2b ibs2b ibs2b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* band switches, shared: the register bank drives them from Q_N, so a band bit at 0 turns its switch on
vs0 s0s 0 {(1-band0)*vdd}
vs1 s1s 0 {(1-band1)*vdd}
vcap caps 0 {(1-band2)*vdd}
xbs0 seg0 s0s vdd 0 sg13g2_buf_1
xbs1 seg1 s1s vdd 0 sg13g2_buf_1
xbcap capon caps vdd 0 sg13g2_buf_1

* held code bits of copy a and their complements through kit buffers
vqa0 qa0s 0 {codea0*vdd}
vqna0 qna0s 0 {(1-codea0)*vdd}
xbqa0 qa0 qa0s vdd 0 sg13g2_buf_1
xbqna0 qna0 qna0s vdd 0 sg13g2_buf_1
vqa1 qa1s 0 {codea1*vdd}
vqna1 qna1s 0 {(1-codea1)*vdd}
xbqa1 qa1 qa1s vdd 0 sg13g2_buf_1
xbqna1 qna1 qna1s vdd 0 sg13g2_buf_1
vqa2 qa2s 0 {codea2*vdd}
vqna2 qna2s 0 {(1-codea2)*vdd}
xbqa2 qa2 qa2s vdd 0 sg13g2_buf_1
xbqna2 qna2 qna2s vdd 0 sg13g2_buf_1
vqa3 qa3s 0 {codea3*vdd}
vqna3 qna3s 0 {(1-codea3)*vdd}
xbqa3 qa3 qa3s vdd 0 sg13g2_buf_1
xbqna3 qna3 qna3s vdd 0 sg13g2_buf_1
vqa4 qa4s 0 {codea4*vdd}
vqna4 qna4s 0 {(1-codea4)*vdd}
xbqa4 qa4 qa4s vdd 0 sg13g2_buf_1
xbqna4 qna4 qna4s vdd 0 sg13g2_buf_1
vqa5 qa5s 0 {codea5*vdd}
vqna5 qna5s 0 {(1-codea5)*vdd}
xbqa5 qa5 qa5s vdd 0 sg13g2_buf_1
xbqna5 qna5 qna5s vdd 0 sg13g2_buf_1
vqa6 qa6s 0 {codea6*vdd}
vqna6 qna6s 0 {(1-codea6)*vdd}
xbqa6 qa6 qa6s vdd 0 sg13g2_buf_1
xbqna6 qna6 qna6s vdd 0 sg13g2_buf_1
vqa7 qa7s 0 {codea7*vdd}
vqna7 qna7s 0 {(1-codea7)*vdd}
xbqa7 qa7 qa7s vdd 0 sg13g2_buf_1
xbqna7 qna7 qna7s vdd 0 sg13g2_buf_1
vqa8 qa8s 0 {codea8*vdd}
vqna8 qna8s 0 {(1-codea8)*vdd}
xbqa8 qa8 qa8s vdd 0 sg13g2_buf_1
xbqna8 qna8 qna8s vdd 0 sg13g2_buf_1

* held code bits of copy b and their complements through kit buffers
vqb0 qb0s 0 {codeb0*vdd}
vqnb0 qnb0s 0 {(1-codeb0)*vdd}
xbqb0 qb0 qb0s vdd 0 sg13g2_buf_1
xbqnb0 qnb0 qnb0s vdd 0 sg13g2_buf_1
vqb1 qb1s 0 {codeb1*vdd}
vqnb1 qnb1s 0 {(1-codeb1)*vdd}
xbqb1 qb1 qb1s vdd 0 sg13g2_buf_1
xbqnb1 qnb1 qnb1s vdd 0 sg13g2_buf_1
vqb2 qb2s 0 {codeb2*vdd}
vqnb2 qnb2s 0 {(1-codeb2)*vdd}
xbqb2 qb2 qb2s vdd 0 sg13g2_buf_1
xbqnb2 qnb2 qnb2s vdd 0 sg13g2_buf_1
vqb3 qb3s 0 {codeb3*vdd}
vqnb3 qnb3s 0 {(1-codeb3)*vdd}
xbqb3 qb3 qb3s vdd 0 sg13g2_buf_1
xbqnb3 qnb3 qnb3s vdd 0 sg13g2_buf_1
vqb4 qb4s 0 {codeb4*vdd}
vqnb4 qnb4s 0 {(1-codeb4)*vdd}
xbqb4 qb4 qb4s vdd 0 sg13g2_buf_1
xbqnb4 qnb4 qnb4s vdd 0 sg13g2_buf_1
vqb5 qb5s 0 {codeb5*vdd}
vqnb5 qnb5s 0 {(1-codeb5)*vdd}
xbqb5 qb5 qb5s vdd 0 sg13g2_buf_1
xbqnb5 qnb5 qnb5s vdd 0 sg13g2_buf_1
vqb6 qb6s 0 {codeb6*vdd}
vqnb6 qnb6s 0 {(1-codeb6)*vdd}
xbqb6 qb6 qb6s vdd 0 sg13g2_buf_1
xbqnb6 qnb6 qnb6s vdd 0 sg13g2_buf_1
vqb7 qb7s 0 {codeb7*vdd}
vqnb7 qnb7s 0 {(1-codeb7)*vdd}
xbqb7 qb7 qb7s vdd 0 sg13g2_buf_1
xbqnb7 qnb7 qnb7s vdd 0 sg13g2_buf_1
vqb8 qb8s 0 {codeb8*vdd}
vqnb8 qnb8s 0 {(1-codeb8)*vdd}
xbqb8 qb8 qb8s vdd 0 sg13g2_buf_1
xbqnb8 qnb8 qnb8s vdd 0 sg13g2_buf_1

* copies, each with its /2 and the converter with its inverter load
xdcoa vdd vdd_cml 0 ibda seg0 seg1 capon qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qna0 qna1 qna2 qna3 qna4 qna5 qna6 qna7 qna8 outpa outna dco_held
xdiva vdd_cml 0 ibva outpa outna d2pa d2na cml_divide2
xcva vdd vdd_cml 0 ibca d2pa d2na cka cml_to_cmos
xlda ckba cka vdd 0 sg13g2_inv_2
xdcob vdd vdd_cml 0 ibdb seg0 seg1 capon qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qnb0 qnb1 qnb2 qnb3 qnb4 qnb5 qnb6 qnb7 qnb8 outpb outnb dco_held
xdivb vdd_cml 0 ibvb outpb outnb d2pb d2nb cml_divide2
xcvb vdd vdd_cml 0 ibcb d2pb d2nb ckb cml_to_cmos
xldb ckbb ckb vdd 0 sg13g2_inv_2

* the balanced rings sit at their metastable point after the operating point, so both get the same start kick
istarta xdcoa.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
istartb xdcob.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

* charge kicks into r1 of copy b, differential: each source takes charge from r1n and puts it on r1p
* A kick left at its default of 1 s starts after the run's end and never fires.
ikick1 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat1} {kickedge} {kickedge} {kickwidth} 1)
ikick2 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat2} {kickedge} {kickedge} {kickwidth} 1)
ikick3 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat3} {kickedge} {kickedge} {kickwidth} 1)
ikick4 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat4} {kickedge} {kickedge} {kickwidth} 1)
ikick5 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat5} {kickedge} {kickedge} {kickwidth} 1)
ikick6 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat6} {kickedge} {kickedge} {kickwidth} 1)
ikick7 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat7} {kickedge} {kickedge} {kickwidth} 1)
ikick8 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat8} {kickedge} {kickedge} {kickwidth} 1)
ikick9 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat9} {kickedge} {kickedge} {kickwidth} 1)
ikick10 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat10} {kickedge} {kickedge} {kickwidth} 1)
ikick11 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat11} {kickedge} {kickedge} {kickwidth} 1)
ikick12 xdcob.r1n xdcob.r1p pulse(0 {kick} {kickat12} {kickedge} {kickedge} {kickwidth} 1)

.option method=trap klu
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata dco.txt v(xdcoa.r1p)-v(xdcoa.r1n) v(xdcob.r1p)-v(xdcob.r1n) v(xdcoa.r4p)-v(xdcoa.r4n) v(xdcoa.r1p) v(xdcoa.r1n)
.endc
