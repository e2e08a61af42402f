* DCO at one band and code, held: ring and /2 output

.param band0=0 band1=0 band2=0
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0 code8=0
.param tstop=6n tstep=5p tsave=2n

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* bias cell, spare outputs loaded
xbias vdd_cml 0 ibd ibv ibs1 ibc ibs2 bias_cell
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* register bank outputs as held levels through kit buffers: the band switches take Q_N, so a band bit at 0
* turns its switch on
vs0 s0s 0 {(1-band0)*vdd}
vs1 s1s 0 {(1-band1)*vdd}
vcap caps 0 {(1-band2)*vdd}
xbs0 seg0 s0s vdd 0 sg13g2_buf_1
xbs1 seg1 s1s vdd 0 sg13g2_buf_1
xbcap capon caps vdd 0 sg13g2_buf_1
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

* DCO, its /2 and the converter with its inverter load
xdco vdd vdd_cml 0 ibd seg0 seg1 capon q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 outp outn dco_held
xdiv vdd_cml 0 ibv outp outn d2p d2n cml_divide2
xcv vdd vdd_cml 0 ibc d2p d2n ck cml_to_cmos
xld ckb ck vdd 0 sg13g2_inv_2

* the balanced ring sits at its metastable point after the operating point, so it is kicked
ikick xdco.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap klu
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata point.txt v(outp)-v(outn) v(d2p)-v(d2n)
.endc
