SemBurstLimiter thermal memory of the open chain
.include circuits/semburst.spice

* supplies and control pins, payload mode
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0

* TIA model with the burst's offset
* shape brings the offset in over 1 ns at the start of the transient, so that the transient starts
* from the balanced chain, whose operating point converges. Its DC value of 1 holds the offset for
* the sweeps, and is set to 0 before the transient. Vgain adds a 1 mV step at the end, from which the chain's gain is read.
Voff offset 0 DC 31.05m
Vshape shape 0 DC 1 PWL(0 0 1n 0 2n 1)
Vgain gain_step 0 DC 0 PWL(0 0 92n 0 92.03n 1m)
Bdrive drive 0 V=v(offset)*v(shape)+v(gain_step)
Btia_p tia_p 0 V={vcm_in}+v(drive)
Btia_n tia_n 0 V={vcm_in}-v(drive)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

* vint drive, loop closed or open
* With close at 1 the injection gates follow the integrator, which gives the closed-loop state and
* so vint's common mode and map value. close opens the loop 0.5 ns into each transient, whose
* operating point is then the closed loop at zero offset, which converged at every corner in the
* sign-off runs of this design. With close at 0 they take cm plus or minus half of vd, and
* vd is applied only once gate rises, which is the step at 52 ns. ngspice takes a source's DC
* value, not its PWL, for the transient's operating point, so shape and gate are set to 0 first.
Vclose close 0 DC 1 PWL(0 1 0.5n 1 0.6n 0)
Vcm cm 0 DC 1.6
Vvd vd 0 DC 0
Vgate gate 0 DC 1 PWL(0 0 52n 0 53n 1)
Binj_p vinjp 0 V=v(close)*v(vgmp)+(1-v(close))*(v(cm)+v(vd)*v(gate)/2)
Binj_n vinjn 0 V=v(close)*v(vgmn)+(1-v(close))*(v(cm)-v(vd)*v(gate)/2)

* Tie the integrator side to the injection side through 1 kohm. With the loop open it gives the
* integrator outputs a DC solution off the rails, and with the loop closed it carries no current.
Rtie_p vgmp vinjp 1k
Rtie_n vgmn vinjn 1k

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 vgmp vgmn vinjp vinjn semburst_open

.option method=gear reltol=1e-4 noinit klu
.control
save outp outn inp inn vgmp vgmn xdut.bw xdut.clr xdut.pd_h
let failures = 0
let level = 0
let cm_closed = 0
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
let t_step = 52n
let t_end = 92n
let t_gain = 92n

* Read the error where bw_switch would fall, 28.8 ns after clear, less the acquisition time t_acq
* that the vint step stands in for. 13 ns is the time from clear falling until the residual of a
* 31.05 mV burst first came within 4 mV, 12.95 ns rounded up (burst_single, ss_hot, PRBS7 state
* 0x0f, positive, extracted core). Both readings count from the start of the step's 1 ns edge.
* The chain is held limited for 50 ns before the step, which is 4.5 thermal time constants.
let t_acq = 13n
let t_bw = t_step + 28.8n - t_acq
let t_five = t_step + 5n

let pass = 0
while pass < 2
  if pass = 0
    let level = 31.05m
  else
    let level = -31.05m
  end
  * start each analysis from a fresh state
  * An operating point that starts from the last analysis's solution failed to converge at some
  * corners. Fresh ones converged at every corner in the sign-off runs of this design, but not in
  * every scratch copy with self-heating switched off in one block (make thermal).
  reset
  alter Voff dc = $&level

  * take vint's map value and common mode from the closed loop
  * A sweep of the offset up from zero carries each point's solution to the next, where a bare
  * operating point at the offset and the open chain's operating points failed to converge at some
  * corners. The closed loop in payload mode is the burst bench's DC map.
  let sweep_step = level/10
  dc Voff 0 $&level $&sweep_step
  let cm_closed = (v(vgmp)[10] + v(vgmn)[10])/2
  let vd_map = v(vgmp)[10] - v(vgmn)[10]

  * check that the control pins are still low inside the macro
  * An operating point that stalls can leave a latch of la_ls set, which would change the mode.
  let control_high = vecmax(v(xdut.bw)) + vecmax(v(xdut.clr)) + vecmax(v(xdut.pd_h))
  if control_high > 1
    let failures = failures + 1
  end

  * hold the open chain limited, then step vint from zero to its map value
  reset
  alter Voff dc = $&level
  alter Vcm dc = $&cm_closed
  alter Vvd dc = $&vd_map
  alter Vshape dc = 0
  alter Vgate dc = 0
  let t_stop = t_gain + 1n
  tran 0.1n $&t_stop 0 0.2n

  * take the chain's gain from the 1 mV step, less the drift of the nanosecond before it
  * The gain is read over 1 ns, with the heat frozen, as the burst bench reads it at 100 MHz.
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  let t_before = t_gain - 1n
  let t_after = t_gain + 1n
  let out_before = -1e30
  let out_at = -1e30
  let out_after = -1e30
  let in_at = -1e30
  let in_after = -1e30
  meas tran out_before find vout at=$&t_before
  meas tran out_at find vout at=$&t_gain
  meas tran out_after find vout at=$&t_after
  meas tran in_at find vin at=$&t_gain
  meas tran in_after find vin at=$&t_after
  let gain = ((out_after - out_at) - (out_at - out_before))/(in_after - in_at)
  if out_before < -1e29 | out_at < -1e29 | out_after < -1e29 | in_at < -1e29 | in_after < -1e29
    let failures = failures + 1
    let gain = 1
  end
  if gain < 10
    let failures = failures + 1
    let gain = 1
  end

  * read the input-referred error after the step
  let error_mv = 1000*vout/gain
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
    let cm_pos = cm_closed
    let map_pos = vd_map
    let gain_pos = gain
    let five_pos = at_five
    let bw_pos = at_bw
    let end_pos = at_end
  else
    let cm_neg = cm_closed
    let map_neg = vd_map
    let gain_neg = gain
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
