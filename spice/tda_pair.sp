* tda_pair: the detector's generator pair as drawn, with its input buffers and both keeper banks
* The phase detector holds the same pair; this subcircuit is what the pair's layout is checked against.
.subckt tda_pair vdd vss ref fb ya yb seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
xbuf_ref refb ref vdd vss sg13g2_buf_8
xbuf_fb fbb fb vdd vss sg13g2_buf_8
xgen_a vdd vss refb fbb ya sa ra tda_generator
xgen_b vdd vss fbb refb yb sb rb tda_generator
xkeep_a vdd vss sa ra seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 keeper_bank
xkeep_b vdd vss sb rb seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 keeper_bank
.ends
