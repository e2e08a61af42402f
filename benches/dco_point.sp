* DCO at one band and code, the register bank started at them: ring and /2 output

.param band0=0 band1=0 band2=0
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0 code8=0
.param tstop=6n tstep=5p tsave=2n

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* bias cell, spare outputs loaded
xbias vdd_cml 0 ibd ibv ibs1 ibc ibs2 bias_cell
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* static bits through kit buffers
vb0 b0s 0 {band0*vdd}
vb1 b1s 0 {band1*vdd}
vb2 b2s 0 {band2*vdd}
vc0 c0s 0 {code0*vdd}
vc1 c1s 0 {code1*vdd}
vc2 c2s 0 {code2*vdd}
vc3 c3s 0 {code3*vdd}
vc4 c4s 0 {code4*vdd}
vc5 c5s 0 {code5*vdd}
vc6 c6s 0 {code6*vdd}
vc7 c7s 0 {code7*vdd}
vc8 c8s 0 {code8*vdd}
xbb0 b0 b0s vdd 0 sg13g2_buf_1
xbb1 b1 b1s vdd 0 sg13g2_buf_1
xbb2 b2 b2s vdd 0 sg13g2_buf_1
xbc0 c0 c0s vdd 0 sg13g2_buf_1
xbc1 c1 c1s vdd 0 sg13g2_buf_1
xbc2 c2 c2s vdd 0 sg13g2_buf_1
xbc3 c3 c3s vdd 0 sg13g2_buf_1
xbc4 c4 c4s vdd 0 sg13g2_buf_1
xbc5 c5 c5s vdd 0 sg13g2_buf_1
xbc6 c6 c6s vdd 0 sg13g2_buf_1
xbc7 c7 c7s vdd 0 sg13g2_buf_1
xbc8 c8 c8s vdd 0 sg13g2_buf_1

* one clock edge loads the bank
vclk clks 0 pulse(0 {vdd} 100p 40p 40p 1u 2u)
xbclk clk clks vdd 0 sg13g2_buf_2

* DCO, its /2 and the converter with its inverter load
xdco vdd vdd_cml 0 ibd clk b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 c7 c8 outp outn dco
xdiv vdd_cml 0 ibv outp outn d2p d2n cml_divide2
xcv vdd vdd_cml 0 ibc d2p d2n ck cml_to_cmos
xld ckb ck vdd 0 sg13g2_inv_2

* The operating point leaves every flip-flop of the bank at 0, so the first edge would step the DAC from
* code 0, and a code step creeps for tens of ns. A current into each slave latch (net5, which Q follows)
* until 40 ps presets the bank to the band and code instead, and the first edge loads the same values.
ipb0 0 xdco.xrb0.net5 pwl(0 {band0*200u} 20p {band0*200u} 40p 0)
ipb1 0 xdco.xrb1.net5 pwl(0 {band1*200u} 20p {band1*200u} 40p 0)
ipb2 0 xdco.xrb2.net5 pwl(0 {band2*200u} 20p {band2*200u} 40p 0)
ipc0 0 xdco.xrc0.net5 pwl(0 {code0*200u} 20p {code0*200u} 40p 0)
ipc1 0 xdco.xrc1.net5 pwl(0 {code1*200u} 20p {code1*200u} 40p 0)
ipc2 0 xdco.xrc2.net5 pwl(0 {code2*200u} 20p {code2*200u} 40p 0)
ipc3 0 xdco.xrc3.net5 pwl(0 {code3*200u} 20p {code3*200u} 40p 0)
ipc4 0 xdco.xrc4.net5 pwl(0 {code4*200u} 20p {code4*200u} 40p 0)
ipc5 0 xdco.xrc5.net5 pwl(0 {code5*200u} 20p {code5*200u} 40p 0)
ipc6 0 xdco.xrc6.net5 pwl(0 {code6*200u} 20p {code6*200u} 40p 0)
ipc7 0 xdco.xrc7.net5 pwl(0 {code7*200u} 20p {code7*200u} 40p 0)
ipc8 0 xdco.xrc8.net5 pwl(0 {code8*200u} 20p {code8*200u} 40p 0)

* the balanced ring sits at its metastable point after the operating point, so it is kicked
ikick xdco.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata point.txt v(outp)-v(outn) v(d2p)-v(d2n)
.endc
