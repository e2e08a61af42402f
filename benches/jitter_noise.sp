* One DCO stage held at five input voltages of its cycle, with the next stage as its load, on copies of the
* bias lines that the control section makes real or noiseless. .noise gives the differential current
* noise at the stage outputs with every line real and with none, and each device's part with none.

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

* Each held stage sees every bias line through a copy that carries the line's noise or none (gain of
* enoise 1 or 0). The copy takes the line's operating point through a noiseless 1 Gohm onto 1 F and drives
* the gates from controlled sources, because the gates leak and would pull a copy on the resistor alone
* off its line.
.subckt bias_copy line copy
rhold line held 1e9 noisy=0
chold held 0 1
ehold copy noise held 0 1
enoise noise 0 line held 1
.ends bias_copy

* bias lines, each with its copy: a new line needs a copy here, its name in bias_lines below and a
* shift in jitter_push.sp
xcopy_vtail vtail vtail_copy bias_copy
xcopy_vstat vstat vstat_copy bias_copy
xcopy_vcas vcas vcas_copy bias_copy
xcopy_vpl vpl vpl_copy bias_copy

* common mode of the ring from a stage with its output fed back to its input, copied without load
xcm cmn cmp cmp cmn vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
ecm cm 0 cmp 0 1

* four more stages on the real lines, so that the lines carry the gates of the DCO's ring and buffer
xidle1 id1n id1p id1p id1n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xidle2 id2n id2p id2p id2n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xidle3 id3n id3p id3p id3n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage
xidle4 id4n id4p id4p id4n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml 0 0 0 dco_stage

* bias point 1
vin1p in1p cm {vd1/2}
vin1n in1n cm {-vd1/2}
xst1 in1p in1n o1p o1n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
xld1 o1p o1n l1p l1n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
i1 o1n o1p dc 0 ac 0

* bias point 2
vin2p in2p cm {vd2/2}
vin2n in2n cm {-vd2/2}
xst2 in2p in2n o2p o2n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
xld2 o2p o2n l2p l2n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
i2 o2n o2p dc 0 ac 0

* bias point 3
vin3p in3p cm {vd3/2}
vin3n in3n cm {-vd3/2}
xst3 in3p in3n o3p o3n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
xld3 o3p o3n l3p l3n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
i3 o3n o3p dc 0 ac 0

* bias point 4
vin4p in4p cm {vd4/2}
vin4n in4n cm {-vd4/2}
xst4 in4p in4n o4p o4n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
xld4 o4p o4n l4p l4n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
i4 o4n o4p dc 0 ac 0

* bias point 5
vin5p in5p cm {vd5/2}
vin5n in5n cm {-vd5/2}
xst5 in5p in5n o5p o5n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
xld5 o5p o5n l5p l5n vtail_copy vstat_copy b0 b1 b01 vcas_copy vpl_copy capon vdd_cml 0 0 0 dco_stage
i5 o5n o5p dc 0 ac 0

.control
set num_threads=1
set bias_lines = ( vtail vstat vcas vpl )
set held_points = ( 1 2 3 4 5 )
op
echo held inputs and outputs
print v(in1p)-v(in1n) v(in2p)-v(in2n) v(in3p)-v(in3n) v(in4p)-v(in4n) v(in5p)-v(in5n)
print v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n) v(o5p)-v(o5n)
print v(cm)
echo bias lines and their copies
foreach line $bias_lines
  print v($line) v({$line}_copy)
end

* every line real
foreach point $held_points
  noise v(o{$point}p,o{$point}n) i{$point} dec 5 1k 10g
  setplot previous
  wrdata noise_shared_{$point}.txt inoise_spectrum
end

* every line noiseless, with the output noise of the held stage's tail, loads and npn
foreach line $bias_lines
  alter e.xcopy_{$line}.enoise gain=0
end
foreach point $held_points
  noise v(o{$point}p,o{$point}n) i{$point} dec 5 1k 10g 1
  setplot previous
  wrdata noise_local_{$point}.txt inoise_spectrum
  wrdata noise_devices_{$point}.txt onoise_spectrum onoise_n.xst{$point}.xm1.nsg13_lv_nmos onoise_n.xst{$point}.xm2.nsg13_lv_pmos onoise_q.xst{$point}.xq1.qnpn13g2 onoise_n.xst{$point}.xm3.nsg13_lv_pmos onoise_q.xst{$point}.xq2.qnpn13g2
end

.endc
