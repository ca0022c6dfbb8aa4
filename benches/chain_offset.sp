SemBurstLimiter open-loop chain offset
.include circuits/semburst.spice

* supplies and control pins, payload mode
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0

* loop opened at vint
* The injection gates and the integrator output sit at one common 1.6 V, so neither carries
* a correction.
Vvint vint 0 1.6

* TIA model, 50 ohm per side
Voff drive 0 0
Btia_p tia_p 0 V={vcm_in}+v(drive)
Btia_n tia_n 0 V={vcm_in}-v(drive)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 vint vint vint vint semburst_open

.option method=gear reltol=1e-4
.control
dc Voff -0.06 0.06 0.25m
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let null = -1
meas dc null find vin when vout=0
let null_mv = null*1e3
let slope = deriv(vout)/deriv(vin)
let gain = -1
meas dc gain find slope when vout=0
if gain > 0
  echo "null_in_mv = $&null_mv"
  echo "open_gain_vv = $&gain"
end
.endc
.end
