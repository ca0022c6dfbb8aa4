Offset integrator transconductor
.param vsense={vdd-0.3}
.param bw_start=1
.param bw_end=0
.param vint_cm=1.6

* Supplies and bias
vcc vcc 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ib_gm 50u

* Mode and clear logic
vbw bw_drive 0 pwl(0 {bw_start*vdd} 10n {bw_start*vdd} 10.1n {bw_end*vdd})
rbw bw_drive bw 100
vbwb bwb_drive 0 pwl(0 {vdd-bw_start*vdd} 10n {vdd-bw_start*vdd} 10.1n {vdd-bw_end*vdd})
rbwb bwb_drive bwb 100
vclr clr 0 0
vclrb clrb 0 {vdd}

* Sense drive at the output common mode
vsense_diff sense_diff 0 0
esensep sense_drive_p 0 vol={vsense + v(sense_diff)/2}
esensen sense_drive_n 0 vol={vsense - v(sense_diff)/2}
rsensep sense_drive_p senp 25
rsensen sense_drive_n senn 25

* Integrator and its loads
xgm senp senn vintp vintn vintp vintn bw bwb ib_gm vcc 0 la_int_gm
xhold vintp vintn clr clrb vcc 0 la_int_hold
cinj_p vintp 0 0.2p
cinj_n vintn 0 0.2p

* Output forcing, opened by a large resistance
vint_diff int_diff 0 0
eforcep force_p 0 vol={vint_cm + v(int_diff)/2}
eforcen force_n 0 vol={vint_cm - v(int_diff)/2}
vprobep force_p probe_p 0
vproben force_n probe_n 0
rforcep probe_p vintp 1e15
rforcen probe_n vintn 1e15

.option method=gear reltol=1e-4
.control
let compress_worst = 0
let failures = 0

* Operating point and Gm in both modes
let mode = 0
while mode < 2
  if mode = 0
    alterparam bw_start = 0
  else
    alterparam bw_start = 1
  end
  reset
  alter rforcep = 1e15
  alter rforcen = 1e15
  op
  let cm = (v(vintp) + v(vintn))/2
  let supply = -i(vcc)*1e6
  if mode = 0
    set vint_cm_v = "$&cm"
    set i_slow_ua = "$&supply"
  else
    set vint_cm_fast_v = "$&cm"
    set i_fast_ua = "$&supply"
  end
  alterparam vint_cm = $&cm
  reset
  alter rforcep = 1m
  alter rforcen = 1m
  dc vsense_diff -0.4 0.4 0.005
  let iout = (i(vproben) - i(vprobep))/2
  let gm = deriv(iout)/deriv(v(sense_diff))
  let gm_zero = -1e30
  meas dc gm_zero find gm at=0
  if gm_zero < -1e29
    let failures = failures + 1
  end
  let gm_plus = -1e30
  meas dc gm_plus find gm at=0.3
  if gm_plus < -1e29
    let failures = failures + 1
  end
  let gm_minus = -1e30
  meas dc gm_minus find gm at=-0.3
  if gm_minus < -1e29
    let failures = failures + 1
  end
  let compress = 100*(1 - min(gm_plus, gm_minus)/gm_zero)
  if compress > compress_worst
    let compress_worst = compress
  end
  set gm_compress_pct = "$&compress_worst"
  if mode = 0
    let gm_slow = gm_zero*1e6
    set gm_slow_us = "$&gm_slow"
    * Differential load on vint in payload with clear off
    dc vint_diff -0.02 0.02 0.002
    let iload = (i(vprobep) - i(vproben))/2
    let rdiff = deriv(v(int_diff))/deriv(iload)
    let r_zero = -1e30
    meas dc r_zero find rdiff at=0
    if r_zero < -1e29
      let failures = failures + 1
    end
    let r_vint = r_zero/1e6
    set r_vint_mohm = "$&r_vint"
  else
    let gm_fast = gm_zero*1e6
    set gm_fast_us = "$&gm_fast"
  end
  let mode = mode + 1
end

* Ramp of the fast tail after bw falls
alterparam bw_start = 1
alterparam bw_end = 0
reset
alter rforcep = 1e15
alter rforcen = 1e15
save vintp vintn xgm.tail_fast_source
tran 20p 80n
let tail = v(xgm.tail_fast_source)
let tail_on = -1e30
meas tran tail_on find tail at=9n
if tail_on < -1e29
  let failures = failures + 1
end
let tail90 = 0.9*tail_on
let tail10 = 0.1*tail_on
let t90 = -1e30
meas tran t90 when tail=tail90 fall=1
if t90 < -1e29
  let failures = failures + 1
end
let t10 = -1e30
meas tran t10 when tail=tail10 fall=1
if t10 < -1e29
  let failures = failures + 1
end
let ramp = (t10 - t90)*1e9
set ramp_ns = "$&ramp"

* Common-mode excursion of vint while the fast cell ramps off
let cm = (v(vintp) + v(vintn))/2
let cm_before = -1e30
meas tran cm_before find cm at=9n
let cm_high = -1e30
meas tran cm_high max cm from=10n to=80n
let cm_low = -1e30
meas tran cm_low min cm from=10n to=80n
if cm_before < -1e29
  let failures = failures + 1
end
if cm_low < -1e29
  let failures = failures + 1
end
let cm_step = 1e3*max(abs(cm_high - cm_before), abs(cm_low - cm_before))
set vint_cm_step_mv = "$&cm_step"

echo "gm_fast_us = $gm_fast_us"
echo "gm_slow_us = $gm_slow_us"
echo "gm_compress_pct = $gm_compress_pct"
echo "r_vint_mohm = $r_vint_mohm"
echo "vint_cm_v = $vint_cm_v"
echo "vint_cm_fast_v = $vint_cm_fast_v"
echo "i_fast_ua = $i_fast_ua"
echo "i_slow_ua = $i_slow_ua"
echo "ramp_ns = $ramp_ns"
echo "vint_cm_step_mv = $vint_cm_step_mv"
echo "meas_failures = $&failures"
.endc
.end
