* output_path start-up: bias cell from a ramped supply, each output into a served block's mirror diode
.param ramp=5u stop=10u

* supply ramps over 5 us
vcml vdd_cml 0 pwl(0 0 {ramp} {vdd_cml})
x1 vdd_cml 0 ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div bias_cell

* one sense source and mirror diode an output
vs_ib_dco ib_dco ib_dco_load 0
xd_ib_dco ib_dco_load ib_dco_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vs_ib_div2 ib_div2 ib_div2_load 0
xd_ib_div2 ib_div2_load ib_div2_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vs_ib_divcml ib_divcml ib_divcml_load 0
xd_ib_divcml ib_divcml_load ib_divcml_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vs_ib_conv_out ib_conv_out ib_conv_out_load 0
xd_ib_conv_out ib_conv_out_load ib_conv_out_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vs_ib_conv_div ib_conv_div ib_conv_div_load 0
xd_ib_conv_div ib_conv_div_load ib_conv_div_load 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

.option method=trap
.tran 5n {stop}
.meas tran i_ib_dco avg i(vs_ib_dco) from=9u to=10u
.meas tran i_ib_div2 avg i(vs_ib_div2) from=9u to=10u
.meas tran i_ib_divcml avg i(vs_ib_divcml) from=9u to=10u
.meas tran i_ib_conv_out avg i(vs_ib_conv_out) from=9u to=10u
.meas tran i_ib_conv_div avg i(vs_ib_conv_div) from=9u to=10u
.meas tran i_total avg i(vcml) from=9u to=10u
.meas tran t_started when i(vs_ib_dco)=40u cross=1
