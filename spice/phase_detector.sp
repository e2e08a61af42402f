* phase_detector: buffered inputs, mirrored TDA generators, keeper banks, delay lines and SAFFs
.subckt phase_detector vdd vss ref fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3

* input buffers, equal load on ref and fb
xbuf_ref refb ref vdd vss sg13g2_buf_8
xbuf_fb fbb fb vdd vss sg13g2_buf_8

* keeper code to thermometer: seg<k> is low when the code is k or more
* Both banks share one decoder, so their segments switch together.
xge2 ge2 seg2 vdd vss sg13g2_inv_1
xge4 ge4 seg4 vdd vss sg13g2_inv_1
xge6 ge6 seg6 vdd vss sg13g2_inv_1
xge10 ge10 seg10 vdd vss sg13g2_inv_1
xge12 ge12 seg12 vdd vss sg13g2_inv_1
xge14 ge14 seg14 vdd vss sg13g2_inv_1
xseg1 seg1 keeper0 keeper1 keeper2 keeper3 vdd vss sg13g2_nor4_1
xseg2 seg2 keeper1 keeper2 keeper3 vdd vss sg13g2_nor3_1
xseg3 seg3 ge2 keeper0 ge4 vdd vss sg13g2_a21oi_1
xseg4 seg4 keeper2 keeper3 vdd vss sg13g2_nor2_1
xseg5 seg5 ge4 keeper0 ge6 vdd vss sg13g2_a21oi_1
xseg6 seg6 keeper2 keeper1 keeper3 vdd vss sg13g2_a21oi_1
xseg7 seg7 ge6 keeper0 keeper3 vdd vss sg13g2_a21oi_1
xseg8 seg8 keeper3 vdd vss sg13g2_inv_1
xseg9 seg9 keeper3 keeper0 ge10 vdd vss sg13g2_a21oi_1
xseg10 seg10 keeper2 keeper1 keeper3 vdd vss sg13g2_o21ai_1
xseg11 seg11 ge10 keeper0 ge12 vdd vss sg13g2_a21oi_1
xseg12 seg12 keeper3 keeper2 vdd vss sg13g2_nand2_1
xseg13 seg13 ge12 keeper0 ge14 vdd vss sg13g2_a21oi_1
xseg14 seg14 keeper3 keeper2 keeper1 vdd vss sg13g2_nand3_1
xseg15 seg15 keeper3 keeper2 keeper1 keeper0 vdd vss sg13g2_nand4_1

* generators: ya is late when ref leads, yb is late when fb leads
xgen_a vdd vss refb fbb ya sa ra tda_generator
xgen_b vdd vss fbb refb yb sb rb tda_generator
xkeep_a vdd vss sa ra seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 keeper_bank
xkeep_b vdd vss sb rb seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 keeper_bank

* delay lines
xline_a vdd vss ya ya0 ya1 ya2 ya3 delay_line
xline_b vdd vss yb yb0 yb1 yb2 yb3 delay_line

* up side: taps of yb sampled by ya
xsaff_up0 vdd vss yb0 ya up0 saff
xsaff_up1 vdd vss yb1 ya up1 saff
xsaff_up2 vdd vss yb2 ya up2 saff
xsaff_up3 vdd vss yb3 ya up3 saff

* down side: taps of ya sampled by yb
xsaff_dn0 vdd vss ya0 yb dn0 saff
xsaff_dn1 vdd vss ya1 yb dn1 saff
xsaff_dn2 vdd vss ya2 yb dn2 saff
xsaff_dn3 vdd vss ya3 yb dn3 saff

.ends
