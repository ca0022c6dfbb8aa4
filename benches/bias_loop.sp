* Bandgap loop gain
Vcc vccs 0 {vdd}
Rcc vccs vcc 0.5
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* Core under test, driven at its gate line
* The bench reaches the internal nodes c2 and vc by their hierarchical names, and the control block opens the gate strap between them.
Xbias in inj ef1 cml1 ef2 cml2 drv gm boost pd pdb vcc 0 la_bias
Lbreak xbias.c2 xbias.vc 1e9
Cinject xbias.vc inject 1
Vinject inject 0 dc 0 ac 1

* Second opened core as the real gate-line load on c2
* Feed it from its own supply and hold its own c2 at AC ground, because its open loop swings far in the linear analysis.
Vccload vccload 0 {vdd}
Xload lin linj lef1 lcml1 lef2 lcml2 ldrv lgm lboost pd pdb vccload 0 la_bias
Vtie xbias.c2 xload.vc 0
Lload xload.c2 xload.vc 1e9
Cload xload.c2 0 1

* Receiving diodes
Vm_in in in_d 0
XD_in in_d in_d 0 0 sg13_hv_nmos w=10u l=1u
XD_inj inj inj 0 0 sg13_hv_nmos w=10u l=1u
XD_ef1 ef1 ef1 0 0 sg13_hv_nmos w=10u l=1u
XD_cml1 cml1 cml1 0 0 sg13_hv_nmos w=10u l=1u
XD_ef2 ef2 ef2 0 0 sg13_hv_nmos w=10u l=1u
XD_cml2 cml2 cml2 0 0 sg13_hv_nmos w=10u l=1u
Vm_drv drv drv_d 0
XD_drv drv_d drv_d 0 0 sg13_hv_nmos w=10u l=1u
XD_gm gm gm 0 0 sg13_hv_nmos w=10u l=1u
XD_boost boost boost 0 0 sg13_hv_nmos w=10u l=1u
XL_in lin lin 0 0 sg13_hv_nmos w=10u l=1u
XL_inj linj linj 0 0 sg13_hv_nmos w=10u l=1u
XL_ef1 lef1 lef1 0 0 sg13_hv_nmos w=10u l=1u
XL_cml1 lcml1 lcml1 0 0 sg13_hv_nmos w=10u l=1u
XL_ef2 lef2 lef2 0 0 sg13_hv_nmos w=10u l=1u
XL_cml2 lcml2 lcml2 0 0 sg13_hv_nmos w=10u l=1u
XL_drv ldrv ldrv 0 0 sg13_hv_nmos w=10u l=1u
XL_gm lgm lgm 0 0 sg13_hv_nmos w=10u l=1u
XL_boost lboost lboost 0 0 sg13_hv_nmos w=10u l=1u

.options method=gear reltol=1e-4
.save v(xbias.c2) v(xbias.vc) i(Vm_in) i(Vm_drv)

.control
* Measure the reference currents
op
let i_ptat_ua = i(Vm_in) * 1e6
let i_const_ua = i(Vm_drv) * 1e6
echo "i_ptat_ua = $&i_ptat_ua"
echo "i_const_ua = $&i_const_ua"

* Open the gate strap of both cores
alter @n.xbias.xrstrap.nr1[m] = 1e-9
alter @n.xload.xrstrap.nr1[m] = 1e-9

* Measure the loop gain
ac dec 40 10 10g
let loop_gain = -v(xbias.c2) / v(xbias.vc)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_gain_db = gain_db[0]
let f_unity = 0
let phase_unity = 0
meas ac f_unity when gain_db=0 fall=1
let f_unity_mhz = 0
let pm_bandgap_deg = -999
if dc_gain_db < 20
  echo "note: the gate strap did not open"
end
if f_unity > 0
  let f_unity_mhz = f_unity / 1e6
  meas ac phase_unity find phase_deg when gain_db=0 fall=1
  let pm_bandgap_deg = 180 + phase_unity
end
echo "pm_bandgap_deg = $&pm_bandgap_deg"
echo "f_unity_mhz = $&f_unity_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
