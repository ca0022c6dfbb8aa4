SemBurstLimiter small-signal response
.include circuits/semburst.spice

* supplies and control pins, payload mode
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0

* TIA model, 50 ohm per side, its open-circuit swing twice the pin swing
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
ac dec 40 10meg 40g
let gain = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
* curve for the datasheet
wrdata ac_response.txt gain
meas ac gain_db find gain at=100meg
let corner_level = gain_db - 3
meas ac f3db when gain=corner_level fall=1 from=200meg
let bw_ghz = f3db / 1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
