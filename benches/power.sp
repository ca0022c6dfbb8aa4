SemBurstLimiter supply power and power-down current
.include circuits/semburst.spice

* supplies ramped from zero state, payload mode, power-down at 250 ns
Vvcc vcc 0 PWL(0 0 20n {vdd})
Vvddl vddl 0 PWL(0 0 20n {vddl})
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 PWL(0 0 250n 0 250.05n {vddl})

* TIA model: 1010 data, 10 mVpp, 30 ps edges
* The common mode ramps with the supplies, as the TIA's own output would, because a held 1.7 V
* forward-biases the input pair's collectors while vcc is still low.
Vdata drive 0 PULSE(-5m 5m 25n 30p 30p 70p 200p)
Btia_p tia_p 0 V={vcm_in}*min(time/20n, 1)+v(drive)
Btia_n tia_n 0 V={vcm_in}*min(time/20n, 1)-v(drive)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 semburst

.option method=gear reltol=1e-3 klu
.save i(Vvcc) i(Vvddl) v(vcc) v(vddl)
.control
* Start from zero state, because the operating point of the whole macro needs a transient
tran 25p 450n uic

* Average once the macro is up
* In 600 ns runs with pd held low (extracted core) the power from 225 ns was within 0.1 % of its
* value at 575 ns at tt, ss_cold and ss_hot. At ff_hot it still rose by 0.4 % over that time.
let p_total = -v(vcc)*i(Vvcc) - v(vddl)*i(Vvddl)
meas tran p_active avg p_total from=225n to=250n
meas tran i_down avg i(Vvcc) from=430n to=450n
let active_mw = 1000 * p_active
let pd_ua = -1e6 * i_down
echo "active_mw = $&active_mw"
echo "pd_ua = $&pd_ua"
.endc
.end
