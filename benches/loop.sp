SemBurstLimiter offset loop stability
.include circuits/semburst.spice

* supplies and control pins
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vclear clear 0 0
Vmode mode 0 0
Bbw bw_switch 0 V={vddl}*v(mode)
Vpd pd 0 0

* TIA model at zero offset
Rtia_p cm inp 50
Rtia_n cm inn 50
Vcm cm 0 {vcm_in}

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

* Break the loop at vint with series test sources
* The injection gates load vint far more lightly than C_I and the Gm outputs drive it, so the
* voltage ratio across the sources is the loop gain. DC stays closed.
Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 vgmp vgmn vinjp vinjn semburst_open
Vtest_p vinjp vgmp DC 0 AC 0.5
Vtest_n vinjn vgmn DC 0 AC 0.5 180

.option method=gear reltol=1e-4
.control
* payload mode
ac dec 40 1k 20g
let loop_gain = -(v(vgmp)-v(vgmn))/(v(vinjp)-v(vinjn))
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac t0_slow_db find magnitude at=1k
meas ac fu_slow when magnitude=0 fall=1
meas ac phase_slow find phase at=fu_slow
let pm_slow_deg = 180 + phase_slow
let ugf_slow_mhz = fu_slow / 1e6
set pm_slow = "$&pm_slow_deg"
set ugf_slow = "$&ugf_slow_mhz"


* preamble mode
alter Vmode dc = 1
ac dec 40 1k 20g
let loop_gain = -(v(vgmp)-v(vgmn))/(v(vinjp)-v(vinjn))
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac t0_fast_db find magnitude at=1k
meas ac fu_fast when magnitude=0 fall=1
meas ac phase_fast find phase at=fu_fast
let pm_fast_deg = 180 + phase_fast
let ugf_fast_mhz = fu_fast / 1e6
set pm_fast = "$&pm_fast_deg"
set ugf_fast = "$&ugf_fast_mhz"

echo "ugf_fast_mhz = $ugf_fast"
echo "ugf_slow_mhz = $ugf_slow"
echo "pm_fast_deg = $pm_fast"
echo "pm_slow_deg = $pm_slow"
.endc
.end
