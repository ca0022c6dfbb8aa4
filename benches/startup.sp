* Bias start-up and wake-up
.param tramp=100n tpdon=400n tpdoff=800n

* Supply ramp from zero, then power-down and wake
Vcc vccs 0 pwl(0 0 10n 0 '10n+tramp' {vdd})
Rcc vccs vcc 0.5
Vpd pds 0 pwl(0 0 {tpdon} 0 'tpdon+100p' {vdd} {tpdoff} {vdd} 'tpdoff+100p' 0)
Rpd pds pd 200
Vpdb pdbs 0 pwl(0 0 10n 0 '10n+tramp' {vdd} {tpdon} {vdd} 'tpdon+100p' 0 {tpdoff} 0 'tpdoff+100p' {vdd})
Rpdb pdbs pdb 200

Xbias in inj ef1 cml1 ef2 cml2 drv gm boost pd pdb vcc 0 la_bias

* Receiving diodes with ammeters and pin wire loads
Vm_in in in_d 0
XD_in in_d in_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_inj inj inj_d 0
XD_inj inj_d inj_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_ef1 ef1 ef1_d 0
XD_ef1 ef1_d ef1_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_cml1 cml1 cml1_d 0
XD_cml1 cml1_d cml1_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_ef2 ef2 ef2_d 0
XD_ef2 ef2_d ef2_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_cml2 cml2 cml2_d 0
XD_cml2 cml2_d cml2_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_drv drv drv_d 0
XD_drv drv_d drv_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_gm gm gm_d 0
XD_gm gm_d gm_d 0 0 sg13_hv_nmos w=10u l=1u
Vm_boost boost boost_d 0
XD_boost boost_d boost_d 0 0 sg13_hv_nmos w=10u l=1u
Cw_in in 0 50f
Cw_inj inj 0 50f
Cw_ef1 ef1 0 50f
Cw_cml1 cml1 0 50f
Cw_ef2 ef2 0 50f
Cw_cml2 cml2 0 50f
Cw_drv drv 0 50f
Cw_gm gm 0 50f
Cw_boost boost 0 50f

.options method=gear reltol=1e-4
.save i(Vcc) i(Vm_in) i(Vm_inj) i(Vm_ef1) i(Vm_cml1) i(Vm_ef2) i(Vm_cml2) i(Vm_drv) i(Vm_gm) i(Vm_boost)

.control
tran 50p 1100n 0 0.2n
let ok = 1

* Measure start-up on ib_drv
let i_start = 0
meas tran i_start avg i(Vm_drv) from=370n to=390n
if i_start < 1e-6
  let ok = 0
  echo "note: start-up current missing"
end
let t90 = 10n + 0.9 * 100n
let early = time lt 390n
let out_band = abs(i(Vm_drv) - i_start) gt (0.02 * i_start)
let startup_ns = (vecmax(out_band * early * time) - t90) * 1e9
if startup_ns < 0
  let startup_ns = 0
end

* Measure active and power-down supply current
let i_active = 0
let i_pd = 1
meas tran i_active avg i(Vcc) from=370n to=390n
meas tran i_pd avg i(Vcc) from=700n to=790n
let i_bias_ma = -i_active * 1e3
let pd_ua = -i_pd * 1e6

* Measure wake-up over every output
let wake_last = 0
let wake_peak = 0
let late = time gt 800n
foreach pin in in inj ef1 cml1 ef2 cml2 drv gm boost
  let i_final = 0
  meas tran i_final avg i(Vm_$pin) from=1080n to=1100n
  if i_final < 1e-6
    let ok = 0
    echo "note: no current on ib_$pin after wake"
  end
  let out_band = abs(i(Vm_$pin) - i_final) gt (0.01 * i_final)
  let pin_last = vecmax(out_band * late * time)
  if pin_last > wake_last
    let wake_last = pin_last
  end
  let pin_peak = vecmax(late * i(Vm_$pin)) / i_final
  if pin_peak > wake_peak
    let wake_peak = pin_peak
  end
end
let wake_overshoot_pct = (wake_peak - 1) * 100
let wake_bias_ns = (wake_last - 800.05n) * 1e9

* Report
echo "startup_ns = $&startup_ns"
echo "wake_bias_ns = $&wake_bias_ns"
echo "wake_overshoot_pct = $&wake_overshoot_pct"
echo "i_bias_ma = $&i_bias_ma"
echo "pd_ua = $&pd_ua"
echo "bias_run_ok = $&ok"
.endc
.end
