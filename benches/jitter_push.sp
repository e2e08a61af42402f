* Two DCO copies at one band and code whose ring and buffer see one bias line shifted, copy a down and copy b up

.param band0=0 band1=0 band2=0
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0 code8=0
.param tstop=6n tstep=2p tsave=3n
.param shift_vtail=0 shift_vstat=0 shift_vcas=0 shift_vpl=0

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* The DAC and the replica stay on the lines they make, so a shift reaches the ring's gates alone
* and the replica does not answer it. The product's own coupling between the lines is in the
* lines' noise, which the noise deck gives with every line real.
.subckt dco_pushed vdd vdd_cml vss ibias seg0 seg1 capon q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 outp outn
+ params: vtail_shift=0 vstat_shift=0 vcas_shift=0 vpl_shift=0

xdac ibias seg0 seg1 q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 vtail vstat b0 b1 b01 vcas vdd vdd_cml vss dco_dac
xrep vtail vstat b0 b1 b01 vcas ibias vpl vdd_cml vss dco_replica

vshift_vtail vtail_ring vtail {vtail_shift}
vshift_vstat vstat_ring vstat {vstat_shift}
vshift_vcas vcas_ring vcas {vcas_shift}
vshift_vpl vpl_ring vpl {vpl_shift}

xs1 r1n r1p r2p r2n vtail_ring vstat_ring b0 b1 b01 vcas_ring vpl_ring capon vdd_cml vss vss vss dco_stage
xs2 r2p r2n r3p r3n vtail_ring vstat_ring b0 b1 b01 vcas_ring vpl_ring capon vdd_cml vss vss vss dco_stage
xs3 r3p r3n r4p r4n vtail_ring vstat_ring b0 b1 b01 vcas_ring vpl_ring capon vdd_cml vss vss vss dco_stage
xs4 r4p r4n r1p r1n vtail_ring vstat_ring b0 b1 b01 vcas_ring vpl_ring capon vdd_cml vss vss vss dco_stage

xbuf r1p r1n outp outn vtail_ring vstat_ring b0 b1 b01 vcas_ring vpl_ring vss vdd_cml vss outp outn dco_stage
.nodeset v(vpl)=1.0
.ends dco_pushed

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

* held code bits and their complements through kit buffers, shared by both copies
vq0 q0s 0 {code0*vdd}
vqn0 qn0s 0 {(1-code0)*vdd}
xbq0 q0 q0s vdd 0 sg13g2_buf_1
xbqn0 qn0 qn0s vdd 0 sg13g2_buf_1
vq1 q1s 0 {code1*vdd}
vqn1 qn1s 0 {(1-code1)*vdd}
xbq1 q1 q1s vdd 0 sg13g2_buf_1
xbqn1 qn1 qn1s vdd 0 sg13g2_buf_1
vq2 q2s 0 {code2*vdd}
vqn2 qn2s 0 {(1-code2)*vdd}
xbq2 q2 q2s vdd 0 sg13g2_buf_1
xbqn2 qn2 qn2s vdd 0 sg13g2_buf_1
vq3 q3s 0 {code3*vdd}
vqn3 qn3s 0 {(1-code3)*vdd}
xbq3 q3 q3s vdd 0 sg13g2_buf_1
xbqn3 qn3 qn3s vdd 0 sg13g2_buf_1
vq4 q4s 0 {code4*vdd}
vqn4 qn4s 0 {(1-code4)*vdd}
xbq4 q4 q4s vdd 0 sg13g2_buf_1
xbqn4 qn4 qn4s vdd 0 sg13g2_buf_1
vq5 q5s 0 {code5*vdd}
vqn5 qn5s 0 {(1-code5)*vdd}
xbq5 q5 q5s vdd 0 sg13g2_buf_1
xbqn5 qn5 qn5s vdd 0 sg13g2_buf_1
vq6 q6s 0 {code6*vdd}
vqn6 qn6s 0 {(1-code6)*vdd}
xbq6 q6 q6s vdd 0 sg13g2_buf_1
xbqn6 qn6 qn6s vdd 0 sg13g2_buf_1
vq7 q7s 0 {code7*vdd}
vqn7 qn7s 0 {(1-code7)*vdd}
xbq7 q7 q7s vdd 0 sg13g2_buf_1
xbqn7 qn7 qn7s vdd 0 sg13g2_buf_1
vq8 q8s 0 {code8*vdd}
vqn8 qn8s 0 {(1-code8)*vdd}
xbq8 q8 q8s vdd 0 sg13g2_buf_1
xbqn8 qn8 qn8s vdd 0 sg13g2_buf_1

* copies, each with its /2 and the converter with its inverter load
xdcoa vdd vdd_cml 0 ibda seg0 seg1 capon q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 outpa outna dco_pushed
+ vtail_shift={-shift_vtail} vstat_shift={-shift_vstat} vcas_shift={-shift_vcas} vpl_shift={-shift_vpl}
xdiva vdd_cml 0 ibva outpa outna d2pa d2na cml_divide2
xcva vdd vdd_cml 0 ibca d2pa d2na cka cml_to_cmos
xlda ckba cka vdd 0 sg13g2_inv_2
xdcob vdd vdd_cml 0 ibdb seg0 seg1 capon q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 outpb outnb dco_pushed
+ vtail_shift={shift_vtail} vstat_shift={shift_vstat} vcas_shift={shift_vcas} vpl_shift={shift_vpl}
xdivb vdd_cml 0 ibvb outpb outnb d2pb d2nb cml_divide2
xcvb vdd vdd_cml 0 ibcb d2pb d2nb ckb cml_to_cmos
xldb ckbb ckb vdd 0 sg13g2_inv_2

* the balanced rings sit at their metastable point after the operating point, so both get the same start kick
istarta xdcoa.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
istartb xdcob.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap klu
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata push.txt v(xdcoa.r1p)-v(xdcoa.r1n) v(xdcob.r1p)-v(xdcob.r1n)
.endc
