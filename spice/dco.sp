* rufous-tick DCO: four-stage npn13G2 CML ring, swing replica, tail DAC and its register bank

.subckt dco vdd vdd_cml vss ibias clk band0 band1 band2 code0 code1 code2 code3 code4 code5 code6 code7 code8 outp outn

* register bank, one clock edge for every bit
xrb0 band0_q seg0 clk band0 vdd vdd vss sg13g2_dfrbp_1
xrb1 band1_q seg1 clk band1 vdd vdd vss sg13g2_dfrbp_1
xrb2 band2_q capon clk band2 vdd vdd vss sg13g2_dfrbp_1
xrc0 qf0 qnf0 clk code0 vdd vdd vss sg13g2_dfrbp_1
xrc1 qf1 qnf1 clk code1 vdd vdd vss sg13g2_dfrbp_1
xrc2 qf2 qnf2 clk code2 vdd vdd vss sg13g2_dfrbp_1
xrc3 qf3 qnf3 clk code3 vdd vdd vss sg13g2_dfrbp_1
xrc4 qf4 qnf4 clk code4 vdd vdd vss sg13g2_dfrbp_1
xrc5 qf5 qnf5 clk code5 vdd vdd vss sg13g2_dfrbp_1
xrc6 qf6 qnf6 clk code6 vdd vdd vss sg13g2_dfrbp_1
xrc7 qf7 qnf7 clk code7 vdd vdd vss sg13g2_dfrbp_1
xrc8 qf8 qnf8 clk code8 vdd vdd vss sg13g2_dfrbp_1

* Every steering switch is driven by a kit buffer sized with it, from Q and QN alike, so that
* every flop sees the same load and every bit switches at the same time. A bit that lagged
* the rest left both codes' current on the summing node for a moment at each carry.
xbq0 q0 qf0 vdd vss sg13g2_buf_1
xbqn0 qn0 qnf0 vdd vss sg13g2_buf_1
xbq1 q1 qf1 vdd vss sg13g2_buf_1
xbqn1 qn1 qnf1 vdd vss sg13g2_buf_1
xbq2 q2 qf2 vdd vss sg13g2_buf_1
xbqn2 qn2 qnf2 vdd vss sg13g2_buf_1
xbq3 q3 qf3 vdd vss sg13g2_buf_1
xbqn3 qn3 qnf3 vdd vss sg13g2_buf_1
xbq4 q4 qf4 vdd vss sg13g2_buf_1
xbqn4 qn4 qnf4 vdd vss sg13g2_buf_1
xbq5 q5 qf5 vdd vss sg13g2_buf_1
xbqn5 qn5 qnf5 vdd vss sg13g2_buf_1
xbq6 q6 qf6 vdd vss sg13g2_buf_2
xbqn6 qn6 qnf6 vdd vss sg13g2_buf_2
xbq7 q7 qf7 vdd vss sg13g2_buf_4
xbqn7 qn7 qnf7 vdd vss sg13g2_buf_4
xbq8 q8 qf8 vdd vss sg13g2_buf_8
xbqn8 qn8 qnf8 vdd vss sg13g2_buf_8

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
