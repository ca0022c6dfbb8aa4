SemBurstLimiter noise contributors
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

* Keep every device's own integrated noise
.option noiseall
.control
noise v(outp,outn) Vin dec 20 10meg 6g 1
setplot noise2
print all
.endc
.end
