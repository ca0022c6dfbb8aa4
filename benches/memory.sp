SemBurstLimiter thermal memory of the open chain
.include circuits/semburst.spice

* supplies and control pins, payload mode
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0

* TIA model with the burst's offset
Voff drive 0 DC 31.05m AC 1
Btia_p tia_p 0 V={vcm_in}+v(drive)
Btia_n tia_n 0 V={vcm_in}-v(drive)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

* vint drive, loop closed or open
* With close at 1 the injection gates follow the integrator, which gives the closed-loop operating
* point and so vint's common mode. With close at 0 they take cm plus or minus half of vd, and vd
* is applied only once gate rises, which is the step at 30 ns. gate's DC value is set to 0 before
* the transient, because ngspice takes a source's DC value, not its PWL, for the operating point.
Vclose close 0 DC 1
Vcm cm 0 DC 1.6
Vvd vd 0 DC 0
Vgate gate 0 DC 1 PWL(0 0 30n 0 31n 1 70n 1)
Binj_p vinjp 0 V=v(close)*v(vgmp)+(1-v(close))*(v(cm)+v(vd)*v(gate)/2)
Binj_n vinjn 0 V=v(close)*v(vgmn)+(1-v(close))*(v(cm)-v(vd)*v(gate)/2)

* Tie the integrator side to the injection side through 1 kohm. With the loop open it gives the
* integrator outputs a DC solution off the rails, and with the loop closed it carries no current.
Rtie_p vgmp vinjp 1k
Rtie_n vgmn vinjn 1k

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 vgmp vgmn vinjp vinjn semburst_open

.option method=gear reltol=1e-4 noinit klu
.control
save outp outn inp inn vgmp vgmn vd xdut.bw xdut.clr xdut.pd_h
let failures = 0
let level = 0
let cm_closed = 0
let vd_closed = 0
let vd_map = 0
let gain = 0
let at_five = 0
let at_bw = 0
let at_end = 0
let cm_pos = 0
let cm_neg = 0
let map_pos = 0
let map_neg = 0
let gain_pos = 0
let gain_neg = 0
let five_pos = 0
let five_neg = 0
let bw_pos = 0
let bw_neg = 0
let end_pos = 0
let end_neg = 0
let t_step = 30n
let t_end = 70n

* Read the error where bw_switch would fall, 28.8 ns after clear, less the acquisition time t_acq
* that the vint step stands in for. 13 ns is the time from clear falling until the residual of a
* 31.05 mV burst first came within 4 mV, 12.95 ns rounded up (burst_single, ss_hot, PRBS7 state
* 0x0f, positive, extracted core). Both readings count from the start of the step's 1 ns edge.
let t_acq = 13n
let t_bw = t_step + 28.8n - t_acq
let t_five = t_step + 5n

* find the DC map at each sign
let pass = 0
while pass < 2
  if pass = 0
    let level = 31.05m
  else
    let level = -31.05m
  end
  alter Voff dc = $&level
  alter Vclose dc = 1
  alter Vvd dc = 0
  alter Vgate dc = 1

  * take vint's closed-loop common mode and state
  op
  let cm_closed = (v(vgmp) + v(vgmn))/2
  let vd_closed = v(vgmp) - v(vgmn)
  alter Vcm dc = $&cm_closed
  alter Vclose dc = 0

  * sweep vd about the closed-loop state to the output's null
  let vd_from = vd_closed - 2m
  let vd_to = vd_closed + 2m
  dc Vvd $&vd_from $&vd_to 0.2m
  let vout = v(outp) - v(outn)
  let vd_sweep = v(vd)
  let vd_map = -1e30
  meas dc vd_map find vd_sweep when vout=0
  if vd_map < -1e29
    let failures = failures + 1
    let vd_map = vd_closed
  end

  * check that the control pins are still low inside the macro
  * An operating point that stalls can leave a latch of la_ls set, which would change the mode.
  let control_high = vecmax(v(xdut.bw)) + vecmax(v(xdut.clr)) + vecmax(v(xdut.pd_h))
  if control_high > 1
    let failures = failures + 1
  end

  * take the chain's gain at the null
  * The gain is read at 100 MHz, above the thermal corner, because the error is read with the heat
  * frozen. The DC slope holds the thermal feedback (122 V/V at tt against 82 V/V), and ngspice's ac
  * disagrees with both DC and transient below the corner (60 V/V at 1 kHz).
  alter Vvd dc = $&vd_map
  let gain = 0
  ac lin 1 100meg 100meg
  let gain = abs((v(outp) - v(outn))/(v(inp) - v(inn)))
  if gain <= 0
    let failures = failures + 1
    let gain = 1
  end
  if pass = 0
    let cm_pos = cm_closed
    let map_pos = vd_map
    let gain_pos = gain
  else
    let cm_neg = cm_closed
    let map_neg = vd_map
    let gain_neg = gain
  end
  let pass = pass + 1
end

* step vint from zero to its map value at each sign
let pass = 0
while pass < 2
  if pass = 0
    let level = 31.05m
    let cm_closed = cm_pos
    let vd_map = map_pos
    let gain = gain_pos
  else
    let level = -31.05m
    let cm_closed = cm_neg
    let vd_map = map_neg
    let gain = gain_neg
  end
  alter Voff dc = $&level
  alter Vcm dc = $&cm_closed
  alter Vvd dc = $&vd_map
  alter Vclose dc = 0
  alter Vgate dc = 0
  tran 0.1n $&t_end 0 0.2n

  let error_mv = 1000*(v(outp) - v(outn))/gain
  let at_five = -1e30
  meas tran at_five find error_mv at=$&t_five
  let at_bw = -1e30
  meas tran at_bw find error_mv at=$&t_bw
  let at_end = -1e30
  meas tran at_end find error_mv at=$&t_end
  if at_five < -1e29
    let failures = failures + 1
  end
  if at_bw < -1e29
    let failures = failures + 1
  end
  if at_end < -1e29
    let failures = failures + 1
  end
  let control_high = vecmax(v(xdut.bw)) + vecmax(v(xdut.clr)) + vecmax(v(xdut.pd_h))
  if control_high > 1
    let failures = failures + 1
  end

  if pass = 0
    let five_pos = at_five
    let bw_pos = at_bw
    let end_pos = at_end
  else
    let five_neg = at_five
    let bw_neg = at_bw
    let end_neg = at_end
  end
  let pass = pass + 1
end

* report the worse sign where bw_switch would fall
if abs(bw_neg) > abs(bw_pos)
  let bw_worst = bw_neg
else
  let bw_worst = bw_pos
end

echo "memory_cm_v = $&cm_pos"
echo "memory_map_pos_v = $&map_pos"
echo "memory_map_neg_v = $&map_neg"
echo "memory_gain_pos_vv = $&gain_pos"
echo "memory_gain_neg_vv = $&gain_neg"
echo "memory_5ns_pos_mv = $&five_pos"
echo "memory_5ns_neg_mv = $&five_neg"
echo "memory_bw_pos_mv = $&bw_pos"
echo "memory_bw_neg_mv = $&bw_neg"
echo "memory_end_pos_mv = $&end_pos"
echo "memory_end_neg_mv = $&end_neg"
echo "memory_bw_mv = $&bw_worst"
echo "meas_failures = $&failures"
.endc
.end
