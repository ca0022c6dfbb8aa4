Offset integrator start-up and power-down
.param cold=0
.param ib_start=10n
.param ib_before=0
.param r_pull=1e12
.param bw_before=1
.param bw_rise=20n
.param bw_fall=52.0n
.param clr_before=1
.param clr_rise=20n
.param clr_fall=23.2n

* Supplies, ramped from zero for the cold start
vcc vcc 0 pwl(0 {(1-cold)*vdd} 20n {vdd})

* Bias current from la_bias, pulled to vss in power-down
ibias vcc ib_gm pwl(0 {ib_before} {ib_start} {ib_before} {ib_start+20n} 50u)
rpull ib_gm 0 {r_pull}

* Mode and clear logic at vcc level, restart of 1 clear cycle and 9 fast cycles
vbw_level bw_level 0 pwl(0 {bw_before} {bw_rise} {bw_before} {bw_rise+0.1n} 1 {bw_fall} 1 {bw_fall+0.1n} {bw_before})
vclr_level clr_level 0 pwl(0 {clr_before} {clr_rise} {clr_before} {clr_rise+0.1n} 1 {clr_fall} 1 {clr_fall+0.1n} {clr_before})
ebw bw_drive 0 vol={v(vcc)*v(bw_level)}
rbw bw_drive bw 100
ebwb bwb_drive 0 vol={v(vcc)*(1 - v(bw_level))}
rbwb bwb_drive bwb 100
eclr clr_drive 0 vol={v(vcc)*v(clr_level)}
rclr clr_drive clr 100
eclrb clrb_drive 0 vol={v(vcc)*(1 - v(clr_level))}
rclrb clrb_drive clrb 100

* Sense drive at the output common mode
esense sense_drive 0 vol={max(v(vcc) - 0.3, 0)}
rsensep sense_drive senp 50
rsensen sense_drive senn 50

* Integrator and its loads
xgm senp senn vintp vintn vintp vintn bw bwb ib_gm vcc 0 la_int_gm
xhold vintp vintn clr clrb vcc 0 la_int_hold
cinj_p vintp 0 0.2p
cinj_n vintn 0 0.2p

.option method=gear reltol=1e-4
.control
let failures = 0
save vcc vcc#branch vintp vintn ib_gm xgm.ref xgm.casn xgm.nbias_fast xgm.ramp_gate xgm.pmaster xgm.casp xgm.pbias_slow xgm.pbias_fast xgm.pbias_fold_fast xgm.ramp_drive xgm.tail_fast_source

* Warm start, then cold start with the supplies ramped from zero
let run = 0
while run < 2
  if run = 0
    alterparam cold = 0
    alterparam ib_start = 10n
    reset
    tran 0.2n 1u
    let t_origin = 10e-9
  else
    alterparam cold = 1
    alterparam ib_start = 60n
    reset
    tran 0.2n 1u uic
    let t_origin = 20e-9
  end
  let t_settled = t_origin
  foreach line ib_gm xgm.ref xgm.casn xgm.nbias_fast xgm.ramp_drive xgm.ramp_gate
    let line_v = v($line)
    let line_end = line_v[length(line_v) - 1]
    let error = abs(line_v - line_end)/(0.01*abs(line_end))
    let t_line = -1e30
    meas tran t_line when error=1 fall=last
    if t_line > t_settled
      let t_settled = t_line
    end
    if run = 0
      let line_ns = (t_line - t_origin)*1e9
      echo "settle $line $&line_ns"
    end
  end
  foreach line xgm.pmaster xgm.casp xgm.pbias_slow xgm.pbias_fast xgm.pbias_fold_fast
    let line_v = v(vcc) - v($line)
    let line_end = line_v[length(line_v) - 1]
    let error = abs(line_v - line_end)/(0.01*abs(line_end))
    let t_line = -1e30
    meas tran t_line when error=1 fall=last
    if t_line > t_settled
      let t_settled = t_line
    end
    if run = 0
      let line_ns = (t_line - t_origin)*1e9
      echo "settle $line $&line_ns"
    end
  end
  let cm = (v(vintp) + v(vintn))/2
  let cm_end = cm[length(cm) - 1]
  let error = abs(cm - cm_end)/0.02
  let t_cm = -1e30
  meas tran t_cm when error=1 fall=last
  if t_cm < -1e29
    let failures = failures + 1
  end
  if t_cm > t_settled
    let t_settled = t_cm
  end
  let settle_ns = (t_settled - t_origin)*1e9
  if run = 0
    set start_ns = "$&settle_ns"
    set vint_cm_end_v = "$&cm_end"
    let tail = v(xgm.tail_fast_source)
    let tail_end = tail[length(tail) - 1]
    set tail_end = "$&tail_end"
  else
    set cold_start_ns = "$&settle_ns"
  end
  let run = run + 1
end

* Restart from payload, fast tail after bw rises
alterparam cold = 0
alterparam ib_before = 50u
alterparam bw_before = 0
alterparam clr_before = 0
reset
tran 0.05n 55n
let tail = v(xgm.tail_fast_source)
let error = abs(tail - $tail_end)/(0.1*$tail_end)
let t_tail = -1e30
meas tran t_tail when error=1 fall=last
if t_tail < -1e29
  let failures = failures + 1
end
let bw_on = (t_tail - 20e-9)*1e9
set bw_on_ns = "$&bw_on"
let cm = (v(vintp) + v(vintn))/2
let cm_before = -1e30
meas tran cm_before find cm at=19n
let cm_high = -1e30
meas tran cm_high max cm from=20n to=55n
let cm_low = -1e30
meas tran cm_low min cm from=20n to=55n
if cm_low < -1e29
  let failures = failures + 1
end
let cm_dev = 1e3*max(abs(cm_high - cm_before), abs(cm_low - cm_before))
set bw_cm_dev_mv = "$&cm_dev"

* Power-down current with ib_gm held at vss
alterparam ib_before = 0
alterparam ib_start = 1u
alterparam r_pull = 1k
alterparam bw_before = 1
alterparam clr_before = 1
reset
tran 1n 300n
let supply = -i(vcc)
let i_pd = -1e30
meas tran i_pd avg supply from=200n to=300n
if i_pd < -1e29
  let failures = failures + 1
end
let i_pd_ua = i_pd*1e6
set i_pd_ua = "$&i_pd_ua"

echo "start_ns = $start_ns"
echo "cold_start_ns = $cold_start_ns"
echo "bw_on_ns = $bw_on_ns"
echo "bw_cm_dev_mv = $bw_cm_dev_mv"
echo "i_pd_ua = $i_pd_ua"
echo "vint_cm_end_v = $vint_cm_end_v"
echo "meas_failures = $&failures"
.endc
.end
