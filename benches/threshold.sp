SemBurstLimiter decision threshold after identical digits
.include circuits/semburst.spice
.include benches/threshold_data.spice

* supplies and control pins, payload mode
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0

* TIA model with the burst's offset and one of the two data patterns
* shape brings the offset and vd in over 1 ns at the start of the transient, so that the transient
* starts from the balanced chain, whose operating point converges. Its DC value of 1 holds both
* for the sweep, and is set to 0 before each transient, because ngspice takes a source's DC value,
* not its PWL, for the transient's operating point.
Voff offset 0 DC 20m
Vshape shape 0 DC 1 PWL(0 0 1n 0 2n 1)
Vselect select 0 DC 1
Bdrive drive 0 V=v(offset)*v(shape)+v(select)*v(data_run)+(1-v(select))*v(data_plain)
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
* so vint's common mode and map value. With close at 0 they take cm plus or minus half of vd.
* close opens the loop 0.5 ns into each transient, whose operating point is then the closed loop
* at zero offset, which converged at every corner in the sign-off runs of this design.
Vclose close 0 DC 1 PWL(0 1 0.5n 1 0.6n 0)
Vcm cm 0 DC 1.6
Vvd vd 0 DC 0
Binj_p vinjp 0 V=v(close)*v(vgmp)+(1-v(close))*(v(cm)+v(vd)*v(shape)/2)
Binj_n vinjn 0 V=v(close)*v(vgmn)+(1-v(close))*(v(cm)-v(vd)*v(shape)/2)

* Tie the integrator side to the injection side through 1 kohm. With the loop open it gives the
* integrator outputs a DC solution off the rails, and with the loop closed it carries no current.
Rtie_p vgmp vinjp 1k
Rtie_n vgmn vinjn 1k

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 vgmp vgmn vinjp vinjn semburst_open

.option method=gear reltol=1e-4 noinit klu
.control
save outp outn drive vgmp vgmn vd xdut.bw xdut.clr xdut.pd_h
let failures = 0
let vd_map = 0
let cm_closed = 0
let crossing_time = 0
let crossing_mv = 0
let run_mv = 0
let plain_mv = 0
let pass = 0
let t_ramp = 0
let t_end = 0

* take vint's map value and common mode from the closed loop at +20 mV
* A sweep of the offset up from zero carries each point's solution to the next, where a bare
* operating point at the offset and the open chain's operating points failed to converge at some
* corners. The closed loop in payload mode is the burst bench's DC map.
dc Voff 0 20m 2m
let cm_closed = (v(vgmp)[10] + v(vgmn)[10])/2
let vd_map = v(vgmp)[10] - v(vgmn)[10]

* check that the control pins are still low inside the macro
* An operating point that stalls can leave a latch of la_ls set, which would change the mode.
let control_high = vecmax(v(xdut.bw)) + vecmax(v(xdut.clr)) + vecmax(v(xdut.pd_h))
if control_high > 1
  let failures = failures + 1
end

* ramp through the null after the run and without it
let pass = 0
let t_ramp = 30.5n
while pass < 2
  * start each transient from a fresh state
  * An operating point that starts from the last analysis's solution failed to converge at some
  * corners, and so did one with reltol relaxed to 1e-3. Fresh ones at 1e-4 converged at every
  * corner in the sign-off runs of this design, but not in every scratch copy of make thermal.
  reset
  alter Vcm dc = $&cm_closed
  alter Vvd dc = $&vd_map
  alter Vshape dc = 0
  if pass = 0
    alter Vselect dc = 1
  else
    alter Vselect dc = 0
  end
  let t_end = t_ramp + 1.5n
  tran 10p $&t_end 0 50p
  let vout = v(outp) - v(outn)
  let data_mv = 1000*(v(drive) - 20m)
  let crossing_time = -1e30
  meas tran crossing_time when vout=0 fall=1 td=$&t_ramp
  if crossing_time < t_ramp
    let failures = failures + 1
    let crossing_time = t_ramp
  end
  let crossing_mv = -1e30
  meas tran crossing_mv find data_mv at=$&crossing_time
  if crossing_mv < -1e29
    let failures = failures + 1
  end
  let control_high = vecmax(v(xdut.bw)) + vecmax(v(xdut.clr)) + vecmax(v(xdut.pd_h))
  if control_high > 1
    let failures = failures + 1
  end
  if pass = 0
    let run_mv = crossing_mv
  else
    let plain_mv = crossing_mv
  end
  let pass = pass + 1
end

* report the data at the source, less the offset, where the output crosses zero
let shift_mv = run_mv - plain_mv
echo "threshold_map_v = $&vd_map"
echo "threshold_run_mv = $&run_mv"
echo "threshold_plain_mv = $&plain_mv"
echo "threshold_shift_mv = $&shift_mv"
echo "meas_failures = $&failures"
.endc
.end
