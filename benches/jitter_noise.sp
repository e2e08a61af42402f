* One DCO stage held at five input voltages of its cycle, each twice: on the DAC and replica (shared),
* and on a noiseless copy of their outputs (local). .noise gives the differential current noise at its outputs.

.param band0=0 band1=0 band2=0
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0 code8=0
.param vd1=0 vd2=0.05 vd3=0.1 vd4=0.2 vd5=0.3

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* bias cell, spare outputs loaded
xbias vdd_cml 0 ibd ibv ibs1 ibc ibs2 bias_cell
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsinkv ibv ibv 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsinkc ibc ibc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* register bank outputs as held levels through kit buffers: seg and capon are the banks' inverted outputs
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

* tail DAC and swing replica, as in the DCO
xdac ibd seg0 seg1 q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 vtail vstat b0 b1 b01 vcas vdd vdd_cml 0 dco_dac
xrep vtail vstat b0 b1 b01 vcas ibd vpl vdd_cml 0 dco_replica

* noiseless copies of vtail and vpl for the local copies: the gates draw no current, so they hold the same voltage
rtail vtail vtailq 1e9 noisy=0
ctail vtailq 0 1
rpl vpl vplq 1e9 noisy=0
cpl vplq 0 1

* common mode of the ring from a stage with its output fed back to its input, copied without load
xcm cmn cmp cmp cmn vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
ecm cm 0 cmp 0 1

* bias point 1
vin1p in1p cm {vd1/2}
vin1n in1n cm {-vd1/2}
xts1 in1p in1n s1p s1n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xls1 s1p s1n ls1p ls1n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
is1 s1n s1p dc 0 ac 0
xtl1 in1p in1n l1p l1n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
xll1 l1p l1n ll1p ll1n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
il1 l1n l1p dc 0 ac 0

* bias point 2
vin2p in2p cm {vd2/2}
vin2n in2n cm {-vd2/2}
xts2 in2p in2n s2p s2n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xls2 s2p s2n ls2p ls2n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
is2 s2n s2p dc 0 ac 0
xtl2 in2p in2n l2p l2n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
xll2 l2p l2n ll2p ll2n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
il2 l2n l2p dc 0 ac 0

* bias point 3
vin3p in3p cm {vd3/2}
vin3n in3n cm {-vd3/2}
xts3 in3p in3n s3p s3n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xls3 s3p s3n ls3p ls3n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
is3 s3n s3p dc 0 ac 0
xtl3 in3p in3n l3p l3n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
xll3 l3p l3n ll3p ll3n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
il3 l3n l3p dc 0 ac 0

* bias point 4
vin4p in4p cm {vd4/2}
vin4n in4n cm {-vd4/2}
xts4 in4p in4n s4p s4n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xls4 s4p s4n ls4p ls4n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
is4 s4n s4p dc 0 ac 0
xtl4 in4p in4n l4p l4n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
xll4 l4p l4n ll4p ll4n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
il4 l4n l4p dc 0 ac 0

* bias point 5
vin5p in5p cm {vd5/2}
vin5n in5n cm {-vd5/2}
xts5 in5p in5n s5p s5n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xls5 s5p s5n ls5p ls5n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
is5 s5n s5p dc 0 ac 0
xtl5 in5p in5n l5p l5n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
xll5 l5p l5n ll5p ll5n vtailq vstat b0 b1 b01 vcas vplq capon vdd_cml 0 0 0 dco_stage
il5 l5n l5p dc 0 ac 0

.control
set num_threads=1
op
echo held inputs and outputs
print v(in1p)-v(in1n) v(in2p)-v(in2n) v(in3p)-v(in3n) v(in4p)-v(in4n) v(in5p)-v(in5n)
print v(s1p)-v(s1n) v(s2p)-v(s2n) v(s3p)-v(s3n) v(s4p)-v(s4n) v(s5p)-v(s5n)
print v(cm) v(vtail) v(vpl)
noise v(s1p,s1n) is1 dec 5 1k 10g
setplot noise1
wrdata noise_shared_1.txt inoise_spectrum
noise v(l1p,l1n) il1 dec 5 1k 10g
setplot noise3
wrdata noise_local_1.txt inoise_spectrum
noise v(s2p,s2n) is2 dec 5 1k 10g
setplot noise5
wrdata noise_shared_2.txt inoise_spectrum
noise v(l2p,l2n) il2 dec 5 1k 10g
setplot noise7
wrdata noise_local_2.txt inoise_spectrum
noise v(s3p,s3n) is3 dec 5 1k 10g
setplot noise9
wrdata noise_shared_3.txt inoise_spectrum
noise v(l3p,l3n) il3 dec 5 1k 10g
setplot noise11
wrdata noise_local_3.txt inoise_spectrum
noise v(s4p,s4n) is4 dec 5 1k 10g
setplot noise13
wrdata noise_shared_4.txt inoise_spectrum
noise v(l4p,l4n) il4 dec 5 1k 10g
setplot noise15
wrdata noise_local_4.txt inoise_spectrum
noise v(s5p,s5n) is5 dec 5 1k 10g
setplot noise17
wrdata noise_shared_5.txt inoise_spectrum
noise v(l5p,l5n) il5 dec 5 1k 10g
setplot noise19
wrdata noise_local_5.txt inoise_spectrum
.endc
