* DCO tuning curve of one band: the register bank loads codes 0, 32, ... 480 and then 511, a slot each

.param band0=0 band1=0 band2=0
.param first=0.3n slot=3n edge=40p tstep=5p tstop=60n
.param lead={slot/2}

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* bias cell, spare outputs loaded
xbias vdd_cml 0 ibd ibv ibs1 ibc ibs2 bias_cell
xsink1 ibs1 ibs1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2 ibs2 ibs2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* band bits, static
vb0 b0s 0 {band0*vdd}
vb1 b1s 0 {band1*vdd}
vb2 b2s 0 {band2*vdd}

* code bits: bits 5 to 8 count 0 to 15 in slots 0 to 15 and hold 15 in slot 16, when bits 0 to 4 rise.
* Each bit is a pulse train in series with a step that holds its last high level.
vc0 c0s 0 pulse(0 {vdd} {first+16*slot-lead} {edge} {edge} 1 2)
vc1 c1s 0 pulse(0 {vdd} {first+16*slot-lead} {edge} {edge} 1 2)
vc2 c2s 0 pulse(0 {vdd} {first+16*slot-lead} {edge} {edge} 1 2)
vc3 c3s 0 pulse(0 {vdd} {first+16*slot-lead} {edge} {edge} 1 2)
vc4 c4s 0 pulse(0 {vdd} {first+16*slot-lead} {edge} {edge} 1 2)
vc5a c5s c5m pulse(0 {vdd} {first+slot-lead} {edge} {edge} {slot-edge} {2*slot} 7)
vc5b c5m 0 pulse(0 {vdd} {first+15*slot-lead} {edge} {edge} 1 2)
vc6a c6s c6m pulse(0 {vdd} {first+2*slot-lead} {edge} {edge} {2*slot-edge} {4*slot} 3)
vc6b c6m 0 pulse(0 {vdd} {first+14*slot-lead} {edge} {edge} 1 2)
vc7a c7s c7m pulse(0 {vdd} {first+4*slot-lead} {edge} {edge} {4*slot-edge} {8*slot} 1)
vc7b c7m 0 pulse(0 {vdd} {first+12*slot-lead} {edge} {edge} 1 2)
vc8 c8s 0 pulse(0 {vdd} {first+8*slot-lead} {edge} {edge} 1 2)

* kit buffers give the bits real edges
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

* clock: one edge a slot from a slot before first, so code 0 and the band settle for two slots
vclk clks 0 pulse(0 {vdd} {first-slot} {edge} {edge} {slot/2} {slot})
xbclk clk clks vdd 0 sg13g2_buf_2

* DCO, its /2 and the converter with its inverter load
xdco vdd vdd_cml 0 ibd clk b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 c7 c8 outp outn dco
xdiv vdd_cml 0 ibv outp outn d2p d2n cml_divide2
xcv vdd vdd_cml 0 ibc d2p d2n ck cml_to_cmos
xld ckb ck vdd 0 sg13g2_inv_2

* the balanced ring sits at its metastable point after the operating point, so it is kicked
ikick xdco.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
run
wrdata band.txt v(outp)-v(outn) v(d2p)-v(d2n)
.endc
