Integrator transconductor in preamble mode
.param vsense={vdd-0.3}
.param vint_cm=1.6

* Supplies and bias
vcc vcc 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ib_gm 50u

* Preamble mode, clear off
vbw bw_drive 0 {vdd}
rbw bw_drive bw 100
vbwb bwb_drive 0 0
rbwb bwb_drive bwb 100
vclr clr 0 0
vclrb clrb 0 {vdd}

* Sense drive through the source impedance
vsense_diff sense_diff 0 0
esensep sense_drive_p 0 vol={vsense + v(sense_diff)/2}
esensen sense_drive_n 0 vol={vsense - v(sense_diff)/2}
rsensep sense_drive_p senp 25
rsensen sense_drive_n senn 25

.include $ROOT/circuits/la_int_hold.spice

* Transconductor and its hold capacitor
xdut senp senn vintp vintn vintp vintn bw bwb ib_gm vcc 0 la_int_gm
xhold vintp vintn clr clrb vcc 0 la_int_hold

* Output forcing, opened by a large resistance
eforcep force_p 0 vol={vint_cm}
eforcen force_n 0 vol={vint_cm}
vprobep force_p probe_p 0
vproben force_n probe_n 0
rforcep probe_p vintp 1e15
rforcen probe_n vintn 1e15

.option method=gear reltol=1e-4
.control
* Find the free common mode of vint
op
let cm = (v(vintp) + v(vintn))/2
echo "core_int_gm: vint common mode $&cm V"

* Hold vint there and take the short-circuit current against the sense difference
alterparam vint_cm = $&cm
reset
alter rforcep = 1m
alter rforcen = 1m
dc vsense_diff -0.01 0.01 0.002
let iout = (i(vproben) - i(vprobep))/2
let gm = deriv(iout)/deriv(v(sense_diff))
let gm_zero = -1e30
meas dc gm_zero find gm at=0
if gm_zero > -1e29
  let gm_fast = gm_zero*1e6
  echo "gm_fast_us = $&gm_fast"
else
  echo "core_int_gm: the transconductance measure failed"
end
.endc
.end
