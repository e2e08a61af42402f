* DCO at one band: three copies with their codes held at codea, codeb and codec

.param band0=0 band1=0 band2=0
.param codea=0 codeb=256 codec=511
.param tstep=5p tstop=8n tsave=2n

* bit k of a code
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

vdd vdd 0 {vdd}
vcml vdd_cml 0 {vdd_cml}

* band switches, shared: the register bank drives them from Q_N, so a band bit at 0 turns its switch on
vs0 s0s 0 {(1-band0)*vdd}
vs1 s1s 0 {(1-band1)*vdd}
vcap caps 0 {(1-band2)*vdd}
xbs0 seg0 s0s vdd 0 sg13g2_buf_1
xbs1 seg1 s1s vdd 0 sg13g2_buf_1
xbcap capon caps vdd 0 sg13g2_buf_1

* copy a: bias cell with its spare outputs loaded, code bits and their complements through kit buffers,
* the DCO, its /2 and the converter with its inverter load
xbiasa vdd_cml 0 ibda ibva ibs1a ibca ibs2a bias_cell
xsink1a ibs1a ibs1a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2a ibs2a ibs2a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vqa0 qa0s 0 {bit(codea,0)*vdd}
vqna0 qna0s 0 {(1-bit(codea,0))*vdd}
xbqa0 qa0 qa0s vdd 0 sg13g2_buf_1
xbqna0 qna0 qna0s vdd 0 sg13g2_buf_1
vqa1 qa1s 0 {bit(codea,1)*vdd}
vqna1 qna1s 0 {(1-bit(codea,1))*vdd}
xbqa1 qa1 qa1s vdd 0 sg13g2_buf_1
xbqna1 qna1 qna1s vdd 0 sg13g2_buf_1
vqa2 qa2s 0 {bit(codea,2)*vdd}
vqna2 qna2s 0 {(1-bit(codea,2))*vdd}
xbqa2 qa2 qa2s vdd 0 sg13g2_buf_1
xbqna2 qna2 qna2s vdd 0 sg13g2_buf_1
vqa3 qa3s 0 {bit(codea,3)*vdd}
vqna3 qna3s 0 {(1-bit(codea,3))*vdd}
xbqa3 qa3 qa3s vdd 0 sg13g2_buf_1
xbqna3 qna3 qna3s vdd 0 sg13g2_buf_1
vqa4 qa4s 0 {bit(codea,4)*vdd}
vqna4 qna4s 0 {(1-bit(codea,4))*vdd}
xbqa4 qa4 qa4s vdd 0 sg13g2_buf_1
xbqna4 qna4 qna4s vdd 0 sg13g2_buf_1
vqa5 qa5s 0 {bit(codea,5)*vdd}
vqna5 qna5s 0 {(1-bit(codea,5))*vdd}
xbqa5 qa5 qa5s vdd 0 sg13g2_buf_1
xbqna5 qna5 qna5s vdd 0 sg13g2_buf_1
vqa6 qa6s 0 {bit(codea,6)*vdd}
vqna6 qna6s 0 {(1-bit(codea,6))*vdd}
xbqa6 qa6 qa6s vdd 0 sg13g2_buf_1
xbqna6 qna6 qna6s vdd 0 sg13g2_buf_1
vqa7 qa7s 0 {bit(codea,7)*vdd}
vqna7 qna7s 0 {(1-bit(codea,7))*vdd}
xbqa7 qa7 qa7s vdd 0 sg13g2_buf_1
xbqna7 qna7 qna7s vdd 0 sg13g2_buf_1
vqa8 qa8s 0 {bit(codea,8)*vdd}
vqna8 qna8s 0 {(1-bit(codea,8))*vdd}
xbqa8 qa8 qa8s vdd 0 sg13g2_buf_1
xbqna8 qna8 qna8s vdd 0 sg13g2_buf_1
xdcoa vdd vdd_cml 0 ibda seg0 seg1 capon qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qna0 qna1 qna2 qna3 qna4 qna5 qna6 qna7 qna8 outpa outna dco_held
xdiva vdd_cml 0 ibva outpa outna d2pa d2na cml_divide2
xcva vdd vdd_cml 0 ibca d2pa d2na cka cml_to_cmos
xlda ckba cka vdd 0 sg13g2_inv_2

* copy b: bias cell with its spare outputs loaded, code bits and their complements through kit buffers,
* the DCO, its /2 and the converter with its inverter load
xbiasb vdd_cml 0 ibdb ibvb ibs1b ibcb ibs2b bias_cell
xsink1b ibs1b ibs1b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2b ibs2b ibs2b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vqb0 qb0s 0 {bit(codeb,0)*vdd}
vqnb0 qnb0s 0 {(1-bit(codeb,0))*vdd}
xbqb0 qb0 qb0s vdd 0 sg13g2_buf_1
xbqnb0 qnb0 qnb0s vdd 0 sg13g2_buf_1
vqb1 qb1s 0 {bit(codeb,1)*vdd}
vqnb1 qnb1s 0 {(1-bit(codeb,1))*vdd}
xbqb1 qb1 qb1s vdd 0 sg13g2_buf_1
xbqnb1 qnb1 qnb1s vdd 0 sg13g2_buf_1
vqb2 qb2s 0 {bit(codeb,2)*vdd}
vqnb2 qnb2s 0 {(1-bit(codeb,2))*vdd}
xbqb2 qb2 qb2s vdd 0 sg13g2_buf_1
xbqnb2 qnb2 qnb2s vdd 0 sg13g2_buf_1
vqb3 qb3s 0 {bit(codeb,3)*vdd}
vqnb3 qnb3s 0 {(1-bit(codeb,3))*vdd}
xbqb3 qb3 qb3s vdd 0 sg13g2_buf_1
xbqnb3 qnb3 qnb3s vdd 0 sg13g2_buf_1
vqb4 qb4s 0 {bit(codeb,4)*vdd}
vqnb4 qnb4s 0 {(1-bit(codeb,4))*vdd}
xbqb4 qb4 qb4s vdd 0 sg13g2_buf_1
xbqnb4 qnb4 qnb4s vdd 0 sg13g2_buf_1
vqb5 qb5s 0 {bit(codeb,5)*vdd}
vqnb5 qnb5s 0 {(1-bit(codeb,5))*vdd}
xbqb5 qb5 qb5s vdd 0 sg13g2_buf_1
xbqnb5 qnb5 qnb5s vdd 0 sg13g2_buf_1
vqb6 qb6s 0 {bit(codeb,6)*vdd}
vqnb6 qnb6s 0 {(1-bit(codeb,6))*vdd}
xbqb6 qb6 qb6s vdd 0 sg13g2_buf_1
xbqnb6 qnb6 qnb6s vdd 0 sg13g2_buf_1
vqb7 qb7s 0 {bit(codeb,7)*vdd}
vqnb7 qnb7s 0 {(1-bit(codeb,7))*vdd}
xbqb7 qb7 qb7s vdd 0 sg13g2_buf_1
xbqnb7 qnb7 qnb7s vdd 0 sg13g2_buf_1
vqb8 qb8s 0 {bit(codeb,8)*vdd}
vqnb8 qnb8s 0 {(1-bit(codeb,8))*vdd}
xbqb8 qb8 qb8s vdd 0 sg13g2_buf_1
xbqnb8 qnb8 qnb8s vdd 0 sg13g2_buf_1
xdcob vdd vdd_cml 0 ibdb seg0 seg1 capon qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qnb0 qnb1 qnb2 qnb3 qnb4 qnb5 qnb6 qnb7 qnb8 outpb outnb dco_held
xdivb vdd_cml 0 ibvb outpb outnb d2pb d2nb cml_divide2
xcvb vdd vdd_cml 0 ibcb d2pb d2nb ckb cml_to_cmos
xldb ckbb ckb vdd 0 sg13g2_inv_2

* copy c: bias cell with its spare outputs loaded, code bits and their complements through kit buffers,
* the DCO, its /2 and the converter with its inverter load
xbiasc vdd_cml 0 ibdc ibvc ibs1c ibcc ibs2c bias_cell
xsink1c ibs1c ibs1c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xsink2c ibs2c ibs2c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vqc0 qc0s 0 {bit(codec,0)*vdd}
vqnc0 qnc0s 0 {(1-bit(codec,0))*vdd}
xbqc0 qc0 qc0s vdd 0 sg13g2_buf_1
xbqnc0 qnc0 qnc0s vdd 0 sg13g2_buf_1
vqc1 qc1s 0 {bit(codec,1)*vdd}
vqnc1 qnc1s 0 {(1-bit(codec,1))*vdd}
xbqc1 qc1 qc1s vdd 0 sg13g2_buf_1
xbqnc1 qnc1 qnc1s vdd 0 sg13g2_buf_1
vqc2 qc2s 0 {bit(codec,2)*vdd}
vqnc2 qnc2s 0 {(1-bit(codec,2))*vdd}
xbqc2 qc2 qc2s vdd 0 sg13g2_buf_1
xbqnc2 qnc2 qnc2s vdd 0 sg13g2_buf_1
vqc3 qc3s 0 {bit(codec,3)*vdd}
vqnc3 qnc3s 0 {(1-bit(codec,3))*vdd}
xbqc3 qc3 qc3s vdd 0 sg13g2_buf_1
xbqnc3 qnc3 qnc3s vdd 0 sg13g2_buf_1
vqc4 qc4s 0 {bit(codec,4)*vdd}
vqnc4 qnc4s 0 {(1-bit(codec,4))*vdd}
xbqc4 qc4 qc4s vdd 0 sg13g2_buf_1
xbqnc4 qnc4 qnc4s vdd 0 sg13g2_buf_1
vqc5 qc5s 0 {bit(codec,5)*vdd}
vqnc5 qnc5s 0 {(1-bit(codec,5))*vdd}
xbqc5 qc5 qc5s vdd 0 sg13g2_buf_1
xbqnc5 qnc5 qnc5s vdd 0 sg13g2_buf_1
vqc6 qc6s 0 {bit(codec,6)*vdd}
vqnc6 qnc6s 0 {(1-bit(codec,6))*vdd}
xbqc6 qc6 qc6s vdd 0 sg13g2_buf_1
xbqnc6 qnc6 qnc6s vdd 0 sg13g2_buf_1
vqc7 qc7s 0 {bit(codec,7)*vdd}
vqnc7 qnc7s 0 {(1-bit(codec,7))*vdd}
xbqc7 qc7 qc7s vdd 0 sg13g2_buf_1
xbqnc7 qnc7 qnc7s vdd 0 sg13g2_buf_1
vqc8 qc8s 0 {bit(codec,8)*vdd}
vqnc8 qnc8s 0 {(1-bit(codec,8))*vdd}
xbqc8 qc8 qc8s vdd 0 sg13g2_buf_1
xbqnc8 qnc8 qnc8s vdd 0 sg13g2_buf_1
xdcoc vdd vdd_cml 0 ibdc seg0 seg1 capon qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qnc0 qnc1 qnc2 qnc3 qnc4 qnc5 qnc6 qnc7 qnc8 outpc outnc dco_held
xdivc vdd_cml 0 ibvc outpc outnc d2pc d2nc cml_divide2
xcvc vdd vdd_cml 0 ibcc d2pc d2nc ckc cml_to_cmos
xldc ckbc ckc vdd 0 sg13g2_inv_2

* the balanced rings sit at their metastable point after the operating point, so they are kicked
ikicka xdcoa.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
ikickb xdcob.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)
ikickc xdcoc.r1p 0 pulse(0 200u 50p 20p 20p 50p 1)

.option method=trap klu
.tran {tstep} {tstop} {tsave} {tstep}
.control
set num_threads=1
run
wrdata band.txt v(outpa)-v(outna) v(d2pa)-v(d2na) v(outpb)-v(outnb) v(d2pb)-v(d2nb) v(outpc)-v(outnc) v(d2pc)-v(d2nc)
.endc
