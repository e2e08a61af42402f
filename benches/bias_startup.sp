* DCO bias start-up: supplies rising through the bias wait to the end of the first band count
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp

* Both supplies rise together from 0 over tramp, and the logic leaves reset at the next rising
* reference edge. The register bank holds band 0 at code 256 through the bias wait, and band 4 at
* code 256 from tband on, the first band count's setting. The defaults are the times of the
* 264-cycle wait after a 1 us ramp, which benches/bias_startup.py works out from the sequencer.
* With start=1 the supplies stand at full value from the operating point and the bank starts in
* band 4, which gives the settled reference run.
.param start=0 tramp=1u tband=3.6978u tkick=1.0025u
.param period=10n tstep=10p tstop=4.38u tgrid=1n

* supplies
vsupply vdd 0 pwl(0 {start*vdd} {tramp} {vdd})
vsupply_cml vdd_cml 0 pwl(0 {start*vdd_cml} {tramp} {vdd_cml})

* Reference with real edges through a source impedance, rising at 2.5 ns and every period after. Its
* swing follows the logic supply, so no input is driven above its own rail while vdd rises.
bref ref_src 0 v=v(vdd)/2*(1 + tanh(100*sin(2*3.14159265358979*time/{period} - 3.14159265358979/2)))
rref ref_src ref_in 100
cref ref_in 0 20f
xrefbuf ref_clk ref_in vdd 0 sg13g2_buf_4

* band and code from the logic through kit buffers, as in the analog top
vband2 l_band2 0 pwl(0 {start*vdd} {tband} {start*vdd} {tband+50p} {vdd})
xbb0 band0 0 vdd 0 sg13g2_buf_1
xbb1 band1 0 vdd 0 sg13g2_buf_1
xbb2 band2 l_band2 vdd 0 sg13g2_buf_1
xbc0 code0 0 vdd 0 sg13g2_buf_1
xbc1 code1 0 vdd 0 sg13g2_buf_1
xbc2 code2 0 vdd 0 sg13g2_buf_1
xbc3 code3 0 vdd 0 sg13g2_buf_1
xbc4 code4 0 vdd 0 sg13g2_buf_1
xbc5 code5 0 vdd 0 sg13g2_buf_1
xbc6 code6 0 vdd 0 sg13g2_buf_1
xbc7 code7 0 vdd 0 sg13g2_buf_1
xbc8 code8 vdd vdd 0 sg13g2_buf_1

* bias cell, the divider's outputs loaded as in the dco bench
xbias vdd_cml 0 ibd ibv ibs1 ibc ibs2 bias_cell
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* DCO with its register bank, its /2 and the converter with its inverter load
xdco vdd vdd_cml 0 ibd ref_clk band0 band1 band2 code0 code1 code2 code3 code4 code5 code6 code7 code8
+ outp outn dco
xdiv vdd_cml 0 ibv outp outn d2p d2n cml_divide2
xcv vdd vdd_cml 0 ibc d2p d2n ck cml_to_cmos
xld ckb ck vdd 0 sg13g2_inv_2

* The bank's flops have no reset, so in the reference run they start from the count's band and code
* (band 4, code 256) instead of whatever the operating point leaves. In the ramp run every value is 0.
.ic v(xdco.band0_q)=0 v(xdco.seg0)={start*vdd} v(xdco.band1_q)=0 v(xdco.seg1)={start*vdd}
.ic v(xdco.band2_q)={start*vdd} v(xdco.capon)=0
.ic v(xdco.qf0)=0 v(xdco.qnf0)={start*vdd} v(xdco.qf1)=0 v(xdco.qnf1)={start*vdd}
.ic v(xdco.qf2)=0 v(xdco.qnf2)={start*vdd} v(xdco.qf3)=0 v(xdco.qnf3)={start*vdd}
.ic v(xdco.qf4)=0 v(xdco.qnf4)={start*vdd} v(xdco.qf5)=0 v(xdco.qnf5)={start*vdd}
.ic v(xdco.qf6)=0 v(xdco.qnf6)={start*vdd} v(xdco.qf7)=0 v(xdco.qnf7)={start*vdd}
.ic v(xdco.qf8)={start*vdd} v(xdco.qnf8)=0

* the balanced ring sits at its metastable point, so it is kicked once the supplies are up
ikick xdco.r1p 0 pulse(0 200u {tkick} 20p 20p 50p 1)

.option method=trap
.option klu
.tran {tgrid} {tstop} 0 {tstep}
.control
set num_threads=1
save v(outp) v(outn) v(xdco.vstat) v(xdco.xdac.vsd) v(xdco.vtail) v(xdco.vcas) v(xdco.vpl) v(xdco.xdac.vpc) v(ibd) v(xbias.pg) v(vdd) v(vdd_cml) v(ref_clk) v(xdco.capon)
run
wrdata ring.txt v(outp)-v(outn)
linearize v(xdco.vstat) v(xdco.xdac.vsd) v(xdco.vtail) v(xdco.vcas) v(xdco.vpl) v(xdco.xdac.vpc) v(ibd) v(xbias.pg) v(vdd) v(vdd_cml)
wrdata lines.txt v(xdco.vstat) v(xdco.xdac.vsd) v(xdco.vtail) v(xdco.vcas) v(xdco.vpl) v(xdco.xdac.vpc) v(ibd) v(xbias.pg) v(vdd) v(vdd_cml)
.endc
