* phase_detector: buffered inputs, mirrored TDA generators, keeper banks, delay lines and SAFFs
.subckt phase_detector vdd vss ref fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3

* input buffers, equal load on ref and fb
xbuf_ref refb ref vdd vss sg13g2_buf_8
xbuf_fb fbb fb vdd vss sg13g2_buf_8

* generators: ya is late when ref leads, yb is late when fb leads
xgen_a vdd vss refb fbb ya ta tda_generator
xgen_b vdd vss fbb refb yb tb tda_generator
xkeep_a vdd vss ta keeper0 keeper1 keeper2 keeper3 keeper_bank
xkeep_b vdd vss tb keeper0 keeper1 keeper2 keeper3 keeper_bank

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
