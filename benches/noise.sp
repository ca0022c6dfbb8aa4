SemBurstLimiter input-referred noise
.include circuits/semburst.spice

* supplies and control pins, payload mode
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0

* TIA model with noiseless source resistors
Vin drive 0 DC 0 AC 1
Btia_p tia_p 0 V={vcm_in}+v(drive)
Btia_n tia_n 0 V={vcm_in}-v(drive)
Rtia_p tia_p inp 50 noisy=0
Rtia_n tia_n inn 50 noisy=0

* load
Rload outp outn 100 noisy=0
Cload_p outp 0 20f
Cload_n outn 0 20f

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 semburst

.control
* Refer the output noise to the input pins through the pin-to-output gain, point by point,
* because the source-to-pin divider is not flat at 6 GHz.
ac dec 20 10meg 6g
let pin_gain = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
noise v(outp,outn) Vin dec 20 10meg 6g
setplot noise1
let pin_density = onoise_spectrum / ac1.pin_gain
let pin_power = integ(pin_density * pin_density)
let in_uvrms = 1e6 * sqrt(pin_power[length(pin_power) - 1])
echo "in_uvrms = $&in_uvrms"
.endc
.end
