Offset integrator closed-loop time constant
.param vsense={vdd-0.3}
.param gain_loop=7
.param bw_on=1
.param step=0.02

* Supplies and bias
vcc vcc 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ib_gm 50u

* Mode and clear logic
vbw bw_drive 0 {bw_on*vdd}
rbw bw_drive bw 100
vbwb bwb_drive 0 {vdd-bw_on*vdd}
rbwb bwb_drive bwb 100
vclr clr 0 0
vclrb clrb 0 {vdd}

* Chain stand-in, offset step at the output
voffset offset 0 pwl(0 0 5n 0 5.05n {step})
esensep sense_drive_p 0 vol={vsense + (v(offset) - gain_loop*(v(vintp) - v(vintn)))/2}
esensen sense_drive_n 0 vol={vsense - (v(offset) - gain_loop*(v(vintp) - v(vintn)))/2}
rsensep sense_drive_p senp 50
rsensen sense_drive_n senn 50

* Integrator and its loads
xgm senp senn vintp vintn vintp vintn bw bwb ib_gm vcc 0 la_int_gm
xhold vintp vintn clr clrb vcc 0 la_int_hold
cinj_p vintp 0 0.2p
cinj_n vintn 0 0.2p

.option method=gear reltol=1e-4
.control
save vintp vintn
let failures = 0

* Preamble
alterparam bw_on = 1
reset
tran 10p 40n
let vd = v(vintp) - v(vintn)
let vd_start = -1e30
meas tran vd_start find vd at=5n
if vd_start < -1e29
  let failures = failures + 1
end
let vd_end = -1e30
meas tran vd_end find vd at=40n
if vd_end < -1e29
  let failures = failures + 1
end
let vd63 = vd_start + 0.632*(vd_end - vd_start)
let t63 = -1e30
meas tran t63 when vd=vd63 cross=1
if t63 < -1e29
  let failures = failures + 1
end
let tau_fast = (t63 - 5.05e-9)*1e9
set tau_fast_ns = "$&tau_fast"

* Payload
alterparam bw_on = 0
reset
tran 1n 1.6u
let vd = v(vintp) - v(vintn)
let vd_start = -1e30
meas tran vd_start find vd at=5n
if vd_start < -1e29
  let failures = failures + 1
end
let vd_end = -1e30
meas tran vd_end find vd at=1.6u
if vd_end < -1e29
  let failures = failures + 1
end
let vd63 = vd_start + 0.632*(vd_end - vd_start)
let t63 = -1e30
meas tran t63 when vd=vd63 cross=1
if t63 < -1e29
  let failures = failures + 1
end
let tau_slow = (t63 - 5.05e-9)*1e9
set tau_slow_ns = "$&tau_slow"

echo "tau_fast_ns = $tau_fast_ns"
echo "tau_slow_ns = $tau_slow_ns"
echo "meas_failures = $&failures"
.endc
.end
