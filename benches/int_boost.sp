Offset loop acquisition boost
.param vsense={vdd-0.3}
.param vint_cm=1.6
.param bw_level=1
.param step_level=0
.param step_width=0.7n

* Supplies and bias
vcc vcc 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ib_boost 50u

* Mode
vbw bw_drive 0 {bw_level*vdd}
rbw bw_drive bw 100
vbwb bwb_drive 0 {(1-bw_level)*vdd}
rbwb bwb_drive bwb 100

* Sense drive at the output common mode
* A 0.7 ns pulse is a run of seven equal bits at 10 Gb/s on a balanced pattern.
vsense_diff sense_diff 0 dc 0 pwl(0 0 2n 0 2.02n {step_level} {2.02n+step_width} {step_level} {2.04n+step_width} 0)
esensep sense_drive_p 0 vol={vsense + v(sense_diff)/2}
esensen sense_drive_n 0 vol={vsense - v(sense_diff)/2}
rsensep sense_drive_p senp 25
rsensen sense_drive_n senn 25

* Boost cell with vint held at its common mode
xdut senp senn vintp vintn bw bwb vcc ib_boost vcc 0 la_int_boost
vint_diff int_diff 0 0
eforcep force_p 0 vol={vint_cm + v(int_diff)/2}
eforcen force_n 0 vol={vint_cm - v(int_diff)/2}
vprobep vintp force_p 0
vproben vintn force_n 0

.option method=gear reltol=1e-4
.control
let failures = 0

* Transfer with bw high
op
let supply = -i(vcc)*1e6
echo "supply_ua = $&supply"
dc vsense_diff -0.35 0.35 0.0025
let iout = (i(vprobep) - i(vproben))/2
let icm = i(vprobep) + i(vproben)
let iout_abs = abs(iout)
let sense = v(sense_diff)
let pair = v(xdut.sense_p) - v(xdut.sense_n)
let boost = -1e30
meas dc boost find iout at=0.25
if boost < -1e29
  let failures = failures + 1
else
  let boost_ua = boost*1e6
  echo "boost_ua = $&boost_ua"
end
let boost_neg = -1e30
meas dc boost_neg find iout at=-0.25
if boost_neg < -1e29
  let failures = failures + 1
else
  let boost_neg_ua = boost_neg*1e6
  echo "boost_neg_ua = $&boost_neg_ua"
end
let boost_cm = -1e30
meas dc boost_cm find icm at=0.25
if boost_cm < -1e29
  let failures = failures + 1
else
  let boost_cm_ua = boost_cm*1e6
  echo "boost_cm_ua = $&boost_cm_ua"
end
let dead = -1e30
meas dc dead max iout_abs from=-0.12 to=0.12
if dead < -1e29
  let failures = failures + 1
else
  let dead_ua = dead*1e6
  echo "dead_ua = $&dead_ua"
end
let threshold = -1e30
meas dc threshold when iout=20u rise=1
if threshold < -1e29
  let failures = failures + 1
else
  echo "threshold_v = $&threshold"
end
let threshold_neg = -1e30
meas dc threshold_neg when iout=-20u rise=1
if threshold_neg < -1e29
  let failures = failures + 1
else
  echo "threshold_neg_v = $&threshold_neg"
end
let pair_gain = -1e30
meas dc pair_gain find pair at=0.25
if pair_gain < -1e29
  let failures = failures + 1
else
  let pair_gain = pair_gain/0.25
  if threshold > -1e29
    let threshold_pair = threshold*pair_gain
    set threshold_pair = "$&threshold_pair"
  end
end

* Supply with the boost on
let supply_boost = -1e30
let isupply = -i(vcc)
meas dc supply_boost find isupply at=0.25
if supply_boost < -1e29
  let failures = failures + 1
else
  let supply_boost_ua = supply_boost*1e6
  echo "supply_boost_ua = $&supply_boost_ua"
end

* Ripple of a seven-bit run at the pair input
alterparam step_level = 0.25
alterparam step_width = 0.7n
reset
tran 5p 12n
let filtered = v(xdut.sense_p) - v(xdut.sense_n)
let before = -1e30
meas tran before find filtered at=1.9n
let peak = -1e30
meas tran peak max filtered from=2n to=12n
if before < -1e29
  let failures = failures + 1
end
if peak < -1e29
  let failures = failures + 1
end
if before > -1e29
  if peak > -1e29
    let ripple_mv = (peak - before)*1e3
    echo "ripple_mv = $&ripple_mv"
    if $?threshold_pair
      let ripple_share = 100*(peak - before)/$threshold_pair
      echo "ripple_share_pct = $&ripple_share"
    end
  end
end

* Response to a step to the limit level
alterparam step_level = 0.25
alterparam step_width = 100n
reset
tran 10p 30n
let iout = (i(vprobep) - i(vproben))/2
let settled = -1e30
meas tran settled find iout at=30n
if settled < -1e29
  let failures = failures + 1
else
  let level = 0.9*settled
  let on_time = -1e30
  meas tran on_time when iout=level rise=1
  if on_time < -1e29
    let failures = failures + 1
  else
    let boost_on_ns = (on_time - 2n)*1e9
    echo "boost_on_ns = $&boost_on_ns"
  end
end

* Payload, bw low
alterparam step_level = 0
alterparam bw_level = 0
reset
op
let supply_off = -i(vcc)*1e6
echo "supply_off_ua = $&supply_off"
dc vsense_diff -0.35 0.35 0.01
let iout = (i(vprobep) - i(vproben))/2
let off = -1e30
meas dc off find iout at=0.3
if off < -1e29
  let failures = failures + 1
else
  let off_na = abs(off)*1e9
  echo "off_na = $&off_na"
end

* Differential resistance at vint in payload
dc vint_diff -0.02 0.02 0.002
let iload = (i(vprobep) - i(vproben))/2
let rdiff = deriv(v(int_diff))/deriv(iload)
let r_zero = -1e30
meas dc r_zero find rdiff at=0
if r_zero < -1e29
  let failures = failures + 1
else
  let r_off = abs(r_zero)/1e9
  echo "r_off_gohm = $&r_off"
end

echo "meas_failures = $&failures"
.endc
.end
