SemBurstLimiter closed-loop DC offset
.include circuits/semburst.spice

* supplies and control pins
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vmode mode 0 0
Bbw bw_switch 0 V={vddl}*v(mode)
Vpd pd 0 0

* TIA model with its DC offset
Vin drive 0 DC 0 AC 1
Btia_p tia_p 0 V={vcm_in}+v(drive)
Btia_n tia_n 0 V={vcm_in}-v(drive)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 semburst

.option method=gear reltol=1e-4
.control
* chain gain above the loop bandwidth
ac lin 1 100meg 100meg
let gain = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
set gain = "$&gain"

* payload mode at -20 mV and +20 mV
dc Vin -0.02 0.02 0.04
let out_slow = v(outp)-v(outn)
let residual_neg_mv = 1000 * out_slow[0] / $gain
let residual_mv = 1000 * out_slow[1] / $gain
set residual = "$&residual_mv"
set residual_neg = "$&residual_neg_mv"

* preamble mode at +20 mV
alter Vmode dc = 1
dc Vin 0.02 0.03 0.01
let out_fast = v(outp)-v(outn)
let fast_mv = 1000 * out_fast[0] / $gain

let static_mv = ($residual - $residual_neg) / 2
let mode_shift_mv = fast_mv - $residual
echo "chain_gain_vv = $gain"
echo "residual_mv = $residual"
echo "residual_neg_mv = $residual_neg"
echo "static_mv = $&static_mv"
echo "mode_shift_mv = $&mode_shift_mv"
.endc
.end
