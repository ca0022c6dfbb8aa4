Offset integrator common-mode loop
.param vsense={vdd-0.3}
.param bw_on=1
.param clear_on=0

* Supplies and bias
vcc vcc 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ib_gm 50u

* Mode and clear logic
vbw bw_drive 0 {bw_on*vdd}
rbw bw_drive bw 100
vbwb bwb_drive 0 {vdd-bw_on*vdd}
rbwb bwb_drive bwb 100
vclr clr 0 {clear_on*vdd}
vclrb clrb 0 {vdd-clear_on*vdd}

* Sense drive at the output common mode
vsensep sense_drive_p 0 {vsense}
vsensen sense_drive_n 0 {vsense}
rsensep sense_drive_p senp 50
rsensen sense_drive_n senn 50

* Integrator and its loads
xgm senp senn vintp vintn cmp cmn bw bwb ib_gm vcc 0 la_int_gm
xhold vintp vintn clr clrb vcc 0 la_int_hold
cinj_p vintp 0 0.2p
cinj_n vintn 0 0.2p

* Loop break at the common-mode sense ports
* The inductors keep the DC loop closed, the large capacitors drive the sense side, and
* ctap_* put the sense input load back on vint.
vinject inject 0 dc 0 ac 1
lbreak_p vintp cmp 1e9
lbreak_n vintn cmn 1e9
cinject_p inject cmp 1
cinject_n inject cmn 1
ctap_p vintp 0 1f
ctap_n vintn 0 1f

.option method=gear reltol=1e-4
.control
let failures = 0
let case = 0
while case < 3
  if case = 0
    alterparam bw_on = 1
    alterparam clear_on = 0
  end
  if case = 1
    alterparam bw_on = 0
    alterparam clear_on = 0
  end
  if case = 2
    alterparam bw_on = 1
    alterparam clear_on = 1
  end
  reset

  * Sense input load, then the loop gain
  alter ctap_p = 1f
  alter ctap_n = 1f
  ac dec 20 10k 10g
  let yin = -i(vinject)/2
  let csense = imag(yin)/(2*pi*frequency)
  let ctap = -1e30
  meas ac ctap find csense at=1meg
  if ctap < -1e29
    let failures = failures + 1
  end
  alter ctap_p = $&ctap
  alter ctap_n = $&ctap
  ac dec 40 10k 10g
  let loop = -(v(vintp) + v(vintn))/2
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let dc_gain_db = -1e30
  meas ac dc_gain_db find mag at=10k
  if dc_gain_db < -1e29
    let failures = failures + 1
  end
  let f_unity = -1e30
  meas ac f_unity when mag=0
  if f_unity < -1e29
    let failures = failures + 1
  end
  let ph_unity = -1e30
  meas ac ph_unity find ph when mag=0
  if ph_unity < -1e29
    let failures = failures + 1
  end
  let ph_low = -1e30
  meas ac ph_low find ph at=10k
  if ph_low < -1e29
    let failures = failures + 1
  end
  let turns = floor(ph_low/360 + 0.5)
  let pm = 180 + ph_unity - 360*turns
  if case = 0
    set pm_cmfb_fast_deg = "$&pm"
    set ugf_cmfb_fast_mhz = "$&f_unity"
  end
  if case = 1
    set pm_cmfb_slow_deg = "$&pm"
    set ugf_cmfb_slow_mhz = "$&f_unity"
  end
  if case = 2
    set pm_cmfb_clear_deg = "$&pm"
  end
  let case = case + 1
end
echo "pm_cmfb_fast_deg = $pm_cmfb_fast_deg"
echo "pm_cmfb_slow_deg = $pm_cmfb_slow_deg"
echo "pm_cmfb_clear_deg = $pm_cmfb_clear_deg"
echo "meas_failures = $&failures"
.endc
.end
