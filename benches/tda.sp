* tda: input time at which the generator pair's outputs cross, found by bisection over short transients
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/delay_line.spice
.include $ROOT/build/netlist/saff.spice

* keeper: the code that the logic's calibration picks at typical
.param keeper=8 period=10n first=0.1n settle=2n tail=0.25n tin=0

* search span and trials: 64 ps halved 8 times leaves 0.25 ps; at slow some samples cross beyond 16 ps
.csparam span_lo=-32p span_hi=32p trials=8
.csparam long_stop={first+settle} tail={tail} half={vdd/2}
.csparam fb_high={vdd} fb_first={first} fb_width={period/2} fb_period={period}

vdd vdd 0 {vdd}
vss vss 0 0

* drivers: 30 ps edges behind kit inverters, as the detector's input buffers see them
vref ref_src 0 pulse({vdd} 0 {first} 30p 30p {period/2} {period})
vfb fb_src 0 pulse({vdd} 0 {first+tin} 30p 30p {period/2} {period})
xdrv_ref ref ref_src vdd vss sg13g2_inv_2
xdrv_fb fb fb_src vdd vss sg13g2_inv_2

* keeper thermometer: seg k is low when the code is k or more
vseg1 seg1 0 {keeper >= 1 ? 0 : vdd}
vseg2 seg2 0 {keeper >= 2 ? 0 : vdd}
vseg3 seg3 0 {keeper >= 3 ? 0 : vdd}
vseg4 seg4 0 {keeper >= 4 ? 0 : vdd}
vseg5 seg5 0 {keeper >= 5 ? 0 : vdd}
vseg6 seg6 0 {keeper >= 6 ? 0 : vdd}
vseg7 seg7 0 {keeper >= 7 ? 0 : vdd}
vseg8 seg8 0 {keeper >= 8 ? 0 : vdd}
vseg9 seg9 0 {keeper >= 9 ? 0 : vdd}
vseg10 seg10 0 {keeper >= 10 ? 0 : vdd}
vseg11 seg11 0 {keeper >= 11 ? 0 : vdd}
vseg12 seg12 0 {keeper >= 12 ? 0 : vdd}
vseg13 seg13 0 {keeper >= 13 ? 0 : vdd}
vseg14 seg14 0 {keeper >= 14 ? 0 : vdd}
vseg15 seg15 0 {keeper >= 15 ? 0 : vdd}

* generator pair with its input buffers: ya is late when ref leads, yb is late when fb leads
xpair vdd vss ref fb ya yb seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 tda_pair

* the detector's load on ya and yb
xline_a vdd vss ya ya0 ya1 ya2 ya3 delay_line
xline_b vdd vss yb yb0 yb1 yb2 yb3 delay_line
xsaff_up0 vdd vss yb0 ya up0 saff
xsaff_up1 vdd vss yb1 ya up1 saff
xsaff_up2 vdd vss yb2 ya up2 saff
xsaff_up3 vdd vss yb3 ya up3 saff
xsaff_dn0 vdd vss ya0 yb dn0 saff
xsaff_dn1 vdd vss ya1 yb dn1 saff
xsaff_dn2 vdd vss ya2 yb dn2 saff
xsaff_dn3 vdd vss ya3 yb dn3 saff

* A 5 ps step limit moves the crossing by under 0.01 ps against 2 ps; 10 ps moves it by 0.15 ps.
* The operating point always ends in gmin stepping, so noopiter skips the direct Newton attempt.
.option method=trap noopiter
.control
set num_threads=1
let lo = $&span_lo
let hi = $&span_hi
let void = 0
let trial = 0
let trial_stop = $&long_stop

* bisection on the sign of ya's rise time minus yb's
* Each trial moves fb's edge to tin = mid. alter needs no reset, which would parse the netlist again.
repeat $&trials
  let trial = trial + 1
  let mid = (lo + hi) / 2
  let mid_ps = mid * 1e12
  let fb_delay = $&fb_first + mid
  alter @vfb[pulse] = [ $&fb_high 0 $&fb_delay 30p 30p $&fb_width $&fb_period ]
  tran 1p $&trial_stop 0 5p
  let ya_top = maximum(v(ya))
  let yb_top = maximum(v(yb))
  if ya_top > $&half & yb_top > $&half
    meas tran ya_rise when v(ya)=$&half rise=1
    meas tran yb_rise when v(yb)=$&half rise=1
    let skew_ps = (ya_rise - yb_rise) * 1e12
    echo "trial at $&mid_ps ps: ya minus yb is $&skew_ps ps"
    if skew_ps > 0
      let hi = mid
    else
      let lo = mid
    end

    * an exact tie, as in a pair without mismatch, is the crossing itself
    if skew_ps = 0
      let hi = mid
      break
    end

    * Later trials end a tail after the first one's later output, because their input time is within
    * 16 ps of the crossing and the later output moves by about 4 ps a ps. Running on to the long stop
    * nearly doubles a trial's CPU, most of it spent in the lines and SAFFs after the outputs rise.
    if trial = 1
      let trial_stop = ya_rise + $&tail
      if yb_rise > ya_rise
        let trial_stop = yb_rise + $&tail
      end
    end
  else
    let void = 1
    echo "trial at $&mid_ps ps: an output never rose"
    break
  end
  destroy $curplot
end

* A bracket still at an end of the span puts the crossing outside it.
if lo = $&span_lo | hi = $&span_hi
  let void = 1
end
let cross = (lo + hi) / 2 * 1e12
let offset = abs(cross)
let span_lo_ps = $&span_lo * 1e12
let span_hi_ps = $&span_hi * 1e12
if void = 0
  echo "outputs cross at $&cross ps"
  echo "offset_ps = $&offset"
else
  echo "no offset: an output never rose, or the crossing is outside $&span_lo_ps to $&span_hi_ps ps"
end
.endc
.end
