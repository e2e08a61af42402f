* DCO with its code held: the tail DAC, swing replica, ring and output buffer of spice/dco.sp without its
* register bank, whose outputs become ports. For decks that read a frequency at a static band and code;
* tests/test_dco_bench.py keeps these lines equal to those of the dco subcircuit.

.subckt dco_held vdd vdd_cml vss ibias seg0 seg1 capon q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 outp outn

xdac ibias seg0 seg1 q0 q1 q2 q3 q4 q5 q6 q7 q8 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 vtail vstat b0 b1 b01 vcas vdd vdd_cml vss dco_dac
xrep vtail vstat b0 b1 b01 vcas ibias vpl vdd_cml vss dco_replica

xs1 r1n r1p r2p r2n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage
xs2 r2p r2n r3p r3n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage
xs3 r3p r3n r4p r4n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage
xs4 r4p r4n r1p r1n vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss vss vss dco_stage

xbuf r1p r1n outp outn vtail vstat b0 b1 b01 vcas vpl vss vdd_cml vss outp outn dco_stage
* The rshunt decks and the fast corner at 125 C lose the operating point without a start value on
* the load gate, so it is set here, once for every deck that holds the DCO.
.nodeset v(vpl)=1.0
.ends dco_held
