* DCO at one band: three copies at codea, codeb and codec, each started at its code

.param band0=0 band1=0 band2=0
.param codea=0 codeb=256 codec=511
.param tstep=5p tstop=8n tsave=2n

* bit k of a code
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* band bits, static and shared
vb0 b0s 0 {band0*vdd}
vb1 b1s 0 {band1*vdd}
vb2 b2s 0 {band2*vdd}
xbb0 b0 b0s vdd 0 sg13g2_buf_1
xbb1 b1 b1s vdd 0 sg13g2_buf_1
xbb2 b2 b2s vdd 0 sg13g2_buf_1

* one clock edge loads the three banks
vclk clks 0 pulse(0 {vdd} 100p 40p 40p 1u 2u)
xbclk clk clks vdd 0 sg13g2_buf_4

* copy a: bias cell with its spare outputs loaded, static code bits through kit buffers, the DCO,
* its /2 and the converter with its inverter load
xbiasa vdd_cml 0 ibda ibva ibs1a ibca ibs2a bias_cell
xsink1a ibs1a ibs1a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2a ibs2a ibs2a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vca0 ca0s 0 {bit(codea,0)*vdd}
vca1 ca1s 0 {bit(codea,1)*vdd}
vca2 ca2s 0 {bit(codea,2)*vdd}
vca3 ca3s 0 {bit(codea,3)*vdd}
vca4 ca4s 0 {bit(codea,4)*vdd}
vca5 ca5s 0 {bit(codea,5)*vdd}
vca6 ca6s 0 {bit(codea,6)*vdd}
vca7 ca7s 0 {bit(codea,7)*vdd}
vca8 ca8s 0 {bit(codea,8)*vdd}
xbca0 ca0 ca0s vdd 0 sg13g2_buf_1
xbca1 ca1 ca1s vdd 0 sg13g2_buf_1
xbca2 ca2 ca2s vdd 0 sg13g2_buf_1
xbca3 ca3 ca3s vdd 0 sg13g2_buf_1
xbca4 ca4 ca4s vdd 0 sg13g2_buf_1
xbca5 ca5 ca5s vdd 0 sg13g2_buf_1
xbca6 ca6 ca6s vdd 0 sg13g2_buf_1
xbca7 ca7 ca7s vdd 0 sg13g2_buf_1
xbca8 ca8 ca8s vdd 0 sg13g2_buf_1
xdcoa vdd vdd_cml 0 ibda clk b0 b1 b2 ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 outpa outna dco
xdiva vdd_cml 0 ibva outpa outna d2pa d2na cml_divide2
xcva vdd vdd_cml 0 ibca d2pa d2na cka cml_to_cmos
xlda ckba cka vdd 0 sg13g2_inv_2

* copy b: bias cell with its spare outputs loaded, static code bits through kit buffers, the DCO,
* its /2 and the converter with its inverter load
xbiasb vdd_cml 0 ibdb ibvb ibs1b ibcb ibs2b bias_cell
xsink1b ibs1b ibs1b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2b ibs2b ibs2b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vcb0 cb0s 0 {bit(codeb,0)*vdd}
vcb1 cb1s 0 {bit(codeb,1)*vdd}
vcb2 cb2s 0 {bit(codeb,2)*vdd}
vcb3 cb3s 0 {bit(codeb,3)*vdd}
vcb4 cb4s 0 {bit(codeb,4)*vdd}
vcb5 cb5s 0 {bit(codeb,5)*vdd}
vcb6 cb6s 0 {bit(codeb,6)*vdd}
vcb7 cb7s 0 {bit(codeb,7)*vdd}
vcb8 cb8s 0 {bit(codeb,8)*vdd}
xbcb0 cb0 cb0s vdd 0 sg13g2_buf_1
xbcb1 cb1 cb1s vdd 0 sg13g2_buf_1
xbcb2 cb2 cb2s vdd 0 sg13g2_buf_1
xbcb3 cb3 cb3s vdd 0 sg13g2_buf_1
xbcb4 cb4 cb4s vdd 0 sg13g2_buf_1
xbcb5 cb5 cb5s vdd 0 sg13g2_buf_1
xbcb6 cb6 cb6s vdd 0 sg13g2_buf_1
xbcb7 cb7 cb7s vdd 0 sg13g2_buf_1
xbcb8 cb8 cb8s vdd 0 sg13g2_buf_1
xdcob vdd vdd_cml 0 ibdb clk b0 b1 b2 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 outpb outnb dco
xdivb vdd_cml 0 ibvb outpb outnb d2pb d2nb cml_divide2
xcvb vdd vdd_cml 0 ibcb d2pb d2nb ckb cml_to_cmos
xldb ckbb ckb vdd 0 sg13g2_inv_2

* copy c: bias cell with its spare outputs loaded, static code bits through kit buffers, the DCO,
* its /2 and the converter with its inverter load
xbiasc vdd_cml 0 ibdc ibvc ibs1c ibcc ibs2c bias_cell
xsink1c ibs1c ibs1c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2c ibs2c ibs2c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vcc0 cc0s 0 {bit(codec,0)*vdd}
vcc1 cc1s 0 {bit(codec,1)*vdd}
vcc2 cc2s 0 {bit(codec,2)*vdd}
vcc3 cc3s 0 {bit(codec,3)*vdd}
vcc4 cc4s 0 {bit(codec,4)*vdd}
vcc5 cc5s 0 {bit(codec,5)*vdd}
vcc6 cc6s 0 {bit(codec,6)*vdd}
vcc7 cc7s 0 {bit(codec,7)*vdd}
vcc8 cc8s 0 {bit(codec,8)*vdd}
xbcc0 cc0 cc0s vdd 0 sg13g2_buf_1
xbcc1 cc1 cc1s vdd 0 sg13g2_buf_1
xbcc2 cc2 cc2s vdd 0 sg13g2_buf_1
xbcc3 cc3 cc3s vdd 0 sg13g2_buf_1
xbcc4 cc4 cc4s vdd 0 sg13g2_buf_1
xbcc5 cc5 cc5s vdd 0 sg13g2_buf_1
xbcc6 cc6 cc6s vdd 0 sg13g2_buf_1
xbcc7 cc7 cc7s vdd 0 sg13g2_buf_1
xbcc8 cc8 cc8s vdd 0 sg13g2_buf_1
xdcoc vdd vdd_cml 0 ibdc clk b0 b1 b2 cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 outpc outnc dco
xdivc vdd_cml 0 ibvc outpc outnc d2pc d2nc cml_divide2
xcvc vdd vdd_cml 0 ibcc d2pc d2nc ckc cml_to_cmos
xldc ckbc ckc vdd 0 sg13g2_inv_2

* The operating point leaves every flip-flop of a bank at 0, so the first edge would step the DAC from code 0,
* and a code step creeps for tens of ns. A current into each slave latch (net5, which Q follows) until 40 ps
* presets each bank to the band and its code instead, and the first edge loads the same values.
ipab0 0 xdcoa.xrb0.net5 pwl(0 {band0*200u} 20p {band0*200u} 40p 0)
ipab1 0 xdcoa.xrb1.net5 pwl(0 {band1*200u} 20p {band1*200u} 40p 0)
ipab2 0 xdcoa.xrb2.net5 pwl(0 {band2*200u} 20p {band2*200u} 40p 0)
ipac0 0 xdcoa.xrc0.net5 pwl(0 {bit(codea,0)*200u} 20p {bit(codea,0)*200u} 40p 0)
ipac1 0 xdcoa.xrc1.net5 pwl(0 {bit(codea,1)*200u} 20p {bit(codea,1)*200u} 40p 0)
ipac2 0 xdcoa.xrc2.net5 pwl(0 {bit(codea,2)*200u} 20p {bit(codea,2)*200u} 40p 0)
ipac3 0 xdcoa.xrc3.net5 pwl(0 {bit(codea,3)*200u} 20p {bit(codea,3)*200u} 40p 0)
ipac4 0 xdcoa.xrc4.net5 pwl(0 {bit(codea,4)*200u} 20p {bit(codea,4)*200u} 40p 0)
ipac5 0 xdcoa.xrc5.net5 pwl(0 {bit(codea,5)*200u} 20p {bit(codea,5)*200u} 40p 0)
ipac6 0 xdcoa.xrc6.net5 pwl(0 {bit(codea,6)*200u} 20p {bit(codea,6)*200u} 40p 0)
ipac7 0 xdcoa.xrc7.net5 pwl(0 {bit(codea,7)*200u} 20p {bit(codea,7)*200u} 40p 0)
ipac8 0 xdcoa.xrc8.net5 pwl(0 {bit(codea,8)*200u} 20p {bit(codea,8)*200u} 40p 0)
ipbb0 0 xdcob.xrb0.net5 pwl(0 {band0*200u} 20p {band0*200u} 40p 0)
ipbb1 0 xdcob.xrb1.net5 pwl(0 {band1*200u} 20p {band1*200u} 40p 0)
ipbb2 0 xdcob.xrb2.net5 pwl(0 {band2*200u} 20p {band2*200u} 40p 0)
ipbc0 0 xdcob.xrc0.net5 pwl(0 {bit(codeb,0)*200u} 20p {bit(codeb,0)*200u} 40p 0)
ipbc1 0 xdcob.xrc1.net5 pwl(0 {bit(codeb,1)*200u} 20p {bit(codeb,1)*200u} 40p 0)
ipbc2 0 xdcob.xrc2.net5 pwl(0 {bit(codeb,2)*200u} 20p {bit(codeb,2)*200u} 40p 0)
ipbc3 0 xdcob.xrc3.net5 pwl(0 {bit(codeb,3)*200u} 20p {bit(codeb,3)*200u} 40p 0)
ipbc4 0 xdcob.xrc4.net5 pwl(0 {bit(codeb,4)*200u} 20p {bit(codeb,4)*200u} 40p 0)
ipbc5 0 xdcob.xrc5.net5 pwl(0 {bit(codeb,5)*200u} 20p {bit(codeb,5)*200u} 40p 0)
ipbc6 0 xdcob.xrc6.net5 pwl(0 {bit(codeb,6)*200u} 20p {bit(codeb,6)*200u} 40p 0)
ipbc7 0 xdcob.xrc7.net5 pwl(0 {bit(codeb,7)*200u} 20p {bit(codeb,7)*200u} 40p 0)
ipbc8 0 xdcob.xrc8.net5 pwl(0 {bit(codeb,8)*200u} 20p {bit(codeb,8)*200u} 40p 0)
ipcb0 0 xdcoc.xrb0.net5 pwl(0 {band0*200u} 20p {band0*200u} 40p 0)
ipcb1 0 xdcoc.xrb1.net5 pwl(0 {band1*200u} 20p {band1*200u} 40p 0)
ipcb2 0 xdcoc.xrb2.net5 pwl(0 {band2*200u} 20p {band2*200u} 40p 0)
ipcc0 0 xdcoc.xrc0.net5 pwl(0 {bit(codec,0)*200u} 20p {bit(codec,0)*200u} 40p 0)
ipcc1 0 xdcoc.xrc1.net5 pwl(0 {bit(codec,1)*200u} 20p {bit(codec,1)*200u} 40p 0)
ipcc2 0 xdcoc.xrc2.net5 pwl(0 {bit(codec,2)*200u} 20p {bit(codec,2)*200u} 40p 0)
ipcc3 0 xdcoc.xrc3.net5 pwl(0 {bit(codec,3)*200u} 20p {bit(codec,3)*200u} 40p 0)
ipcc4 0 xdcoc.xrc4.net5 pwl(0 {bit(codec,4)*200u} 20p {bit(codec,4)*200u} 40p 0)
ipcc5 0 xdcoc.xrc5.net5 pwl(0 {bit(codec,5)*200u} 20p {bit(codec,5)*200u} 40p 0)
ipcc6 0 xdcoc.xrc6.net5 pwl(0 {bit(codec,6)*200u} 20p {bit(codec,6)*200u} 40p 0)
ipcc7 0 xdcoc.xrc7.net5 pwl(0 {bit(codec,7)*200u} 20p {bit(codec,7)*200u} 40p 0)
ipcc8 0 xdcoc.xrc8.net5 pwl(0 {bit(codec,8)*200u} 20p {bit(codec,8)*200u} 40p 0)

* the balanced rings sit at their metastable point after the operating point, so they are kicked
ikicka xdcoa.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
ikickb xdcob.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
ikickc xdcoc.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata band.txt v(outpa)-v(outna) v(d2pa)-v(d2na) v(outpb)-v(outnb) v(d2pb)-v(d2nb) v(outpc)-v(outnc) v(d2pc)-v(d2nc)
.endc
