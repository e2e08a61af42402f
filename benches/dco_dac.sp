* DCO tail DAC alone at one code: operating point of the tail diode current, band 7 (no segments)

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0 code8=0

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* bias cell, spare outputs loaded
xbias vdd_cml 0 ibd ibs0 ibs1 ibs2 ibs3 bias_cell
xsink0 ibs0 ibs0 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink3 ibs3 ibs3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* register outputs at their static levels
vq0 q0 0 {code0*vdd}
vq1 q1 0 {code1*vdd}
vq2 q2 0 {code2*vdd}
vq3 q3 0 {code3*vdd}
vq4 q4 0 {code4*vdd}
vq5 q5 0 {code5*vdd}
vq6 q6 0 {code6*vdd}
vq7 q7 0 {code7*vdd}
vq8 q8 0 {code8*vdd}
vqn0 qn0 0 {(1-code0)*vdd}
vqn1 qn1 0 {(1-code1)*vdd}
vqn2 qn2 0 {(1-code2)*vdd}
vqn3 qn3 0 {(1-code3)*vdd}
vqn4 qn4 0 {(1-code4)*vdd}
vqn5 qn5 0 {(1-code5)*vdd}
vqn6 qn6 0 {(1-code6)*vdd}
vqn7 qn7 0 {(1-code7)*vdd}
vqn8 qn8 0 {(1-code8)*vdd}
vseg0 seg0 0 0
vseg1 seg1 0 0

* DAC with the replica and five stage tails on vtail, as in the DCO
xdac ibd seg0 seg1 q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 vtail vstat b0 b1 b01 vcas vdd vdd_cml 0 dco_dac
xrep vtail vstat b0 b1 b01 vcas ibd vpl vdd_cml 0 dco_replica

.control
set num_threads=1
op
let itail = @n.xdac.xm5.nsg13_lv_nmos[ids]
print itail
.endc
