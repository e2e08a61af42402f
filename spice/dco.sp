* rufous-tick DCO: four-stage npn13G2 CML ring, swing replica, tail DAC and its register bank

.subckt dco vdd vdd_cml vss ibias clk band0 band1 band2 code0 code1 code2 code3 code4 code5 code6 code7 code8 outp outn

* register bank, one clock edge for every bit
xrb0 band0_q seg0 clk band0 vdd vdd vss sg13g2_dfrbp_1
xrb1 band1_q seg1 clk band1 vdd vdd vss sg13g2_dfrbp_1
xrb2 band2_q capon clk band2 vdd vdd vss sg13g2_dfrbp_1
xrc0 q0 qn0 clk code0 vdd vdd vss sg13g2_dfrbp_1
xrc1 q1 qn1 clk code1 vdd vdd vss sg13g2_dfrbp_1
xrc2 q2 qn2 clk code2 vdd vdd vss sg13g2_dfrbp_1
xrc3 q3 qn3 clk code3 vdd vdd vss sg13g2_dfrbp_1
xrc4 q4 qn4 clk code4 vdd vdd vss sg13g2_dfrbp_1
xrc5 q5 qn5 clk code5 vdd vdd vss sg13g2_dfrbp_1
xrc6 q6 qn6 clk code6 vdd vdd vss sg13g2_dfrbp_1
xrc7 q7 qn7 clk code7 vdd vdd vss sg13g2_dfrbp_1
xrc8 q8 qn8 clk code8 vdd vdd vss sg13g2_dfrbp_1

* tail DAC and swing replica
xdac ibias seg0 seg1 q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 vtail vstat b0 b1 b01 vcas vdd vdd_cml vss dco_dac
xrep vtail vstat b0 b1 b01 vcas ibias vpl vdd_cml vss dco_replica

* ring, one inversion at the wrap
xs1 r1n r1p r2p r2n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage
xs2 r2p r2n r3p r3n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage
xs3 r3p r3n r4p r4n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage
xs4 r4p r4n r1p r1n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage

* output buffer: the ring's own swing is about half the replica's, too little for the /2.
* Its band and fixed capacitors are out, so it drives only the /2 and keeps its edges fast at low current.
xbuf r1p r1n outp outn vtail vstat b0 b1 b01 vcas vpl vss vdd_cml vss outp outn dco_stage
* The rshunt decks and the fast corner at 125 C lose the operating point without a start value on
* the load gate, so it is set here, once for every deck that holds the DCO.
.nodeset v(vpl)=1.0
.ends dco
