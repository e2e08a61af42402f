* pd_offset: input time of the detector's sign flip, found by bisection over short transients
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/phase_detector.sp

* Each trial is two compares, a lead-in with fb lead from ref and the judged one with fb tin from ref.
* settle covers up0's latch after a slow decision at the flip (up0_in rises up to 1.4 ns after ref).
.param keeper=8 period=2n first=0.1n settle=1.6n lead=-16p tin=0
.param k0={keeper-2*floor(keeper/2)} k1={floor(keeper/2)-2*floor(keeper/4)}
.param k2={floor(keeper/4)-2*floor(keeper/8)} k3={floor(keeper/8)-2*floor(keeper/16)}

* search span and trials: 32 ps halved 7 times leaves 0.25 ps
.csparam span_lo=-16p span_hi=16p trials=7
.csparam stop={first+period+settle} judged={first+period}
.csparam fb_high={vdd} fb_delay={first+lead} fb_base={period-lead}

vdd vdd 0 {vdd}
vss vss 0 0

* drivers: 30 ps edges behind kit inverters
vref ref_src 0 pulse({vdd} 0 {first} 30p 30p 0.75n {period})
vfb fb_src 0 pulse({vdd} 0 {first+lead} 30p 30p 0.75n {period+tin-lead})
xdrv_ref ref ref_src vdd vss sg13g2_inv_2
xdrv_fb fb fb_src vdd vss sg13g2_inv_2

* keeper code through the logic's buffers, the code that the logic's calibration picks at typical
vk0 k0_src 0 {k0*vdd}
vk1 k1_src 0 {k1*vdd}
vk2 k2_src 0 {k2*vdd}
vk3 k3_src 0 {k3*vdd}
xk0 keeper0 k0_src vdd vss sg13g2_buf_1
xk1 keeper1 k1_src vdd vss sg13g2_buf_1
xk2 keeper2 k2_src vdd vss sg13g2_buf_1
xk3 keeper3 k3_src vdd vss sg13g2_buf_1

xdut vdd vss ref fb keeper0 keeper1 keeper2 keeper3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 phase_detector

* the logic's input buffers as load
xl0 up0_in up0 vdd vss sg13g2_buf_1
xl1 up1_in up1 vdd vss sg13g2_buf_1
xl2 up2_in up2 vdd vss sg13g2_buf_1
xl3 up3_in up3 vdd vss sg13g2_buf_1
xl4 dn0_in dn0 vdd vss sg13g2_buf_1
xl5 dn1_in dn1 vdd vss sg13g2_buf_1
xl6 dn2_in dn2 vdd vss sg13g2_buf_1
xl7 dn3_in dn3 vdd vss sg13g2_buf_1

* r ramps slowly, and a 20 ps step limit put picoseconds of noise on the output times; 10 ps gives
* the same flip as 5 ps. The operating point always ends in gmin stepping, so noopiter skips the
* direct Newton attempt before it; its lead-in overwrites the latch states it finds.
.option method=trap noopiter
.control
set num_threads=1
let lo = $&span_lo
let hi = $&span_hi
let void = 0

* bisection on up0, which is set when fb is later than the flip
* Each trial moves fb's second edge to tin = mid through fb's period. alter needs no reset, which
* would parse the netlist again, about 1 s of CPU a trial.
repeat $&trials
  let mid = (lo + hi) / 2
  let fb_period = $&fb_base + mid
  alter @vfb[pulse] = [ $&fb_high 0 $&fb_delay 30p 30p 0.75n $&fb_period ]
  tran 2p $&stop 0 10p
  meas tran lead_up find v(up0_in) at=$&judged
  let judged_up = v(up0_in)[length(time) - 1]
  if judged_up > 0.6
    let hi = mid
  else
    let lo = mid
  end

  * A lead-in that sets up0 puts the flip below the span; an output between the rails is undecided.
  if lead_up > 0.6
    let void = 1
  end
  if judged_up > 0.2 & judged_up < 1
    let void = 1
  end
  destroy $curplot
end

* A bracket still at an end of the span puts the flip outside it.
if lo = $&span_lo | hi = $&span_hi
  let void = 1
end
let flip = (lo + hi) / 2 * 1e12
let offset = abs(flip)
if void = 0
  echo "sign flip at $&flip ps"
  echo "offset_ps = $&offset"
else
  echo "no offset: the sign flip is undecided or outside $&span_lo to $&span_hi"
end
.endc
.end
