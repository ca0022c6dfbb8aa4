Signal chain operating point and headroom

* supply and bias feeds
Vsupply vdd 0 {vdd}
Vmeter vdd vcc 0
Iin vdd ib_in 50u
Iinj vdd ib_inj 50u
Ief1 vdd ib_ef1 50u
Icml1 vdd ib_cml1 50u
Ief2 vdd ib_ef2 50u
Icml2 vdd ib_cml2 50u
Idrv vdd ib_drv 50u

* input source, 50 ohm per side
* Each side steps by the wanted pin offset, because the source and the
* termination halve the open-circuit difference.
Vcm cm 0 {vcm_in}
Vsrc_p src_p cm dc 0 pulse(0 0 0 30p 30p 1n 2n)
Vsrc_n cm src_n dc 0 pulse(0 0 0 30p 30p 1n 2n)
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

* integrator outputs
.param vint_cm=1.6
Vint_cm int_cm 0 {vint_cm}
Vint_p vintp int_cm 0
Vint_n int_cm vintn 0

* chain
Xinput inp inn in_outp in_outn vintp vintn ib_in ib_inj vcc 0 la_input
Xg1 in_outp in_outn g1_outp g1_outn ib_ef1 ib_cml1 vcc 0 la_gain
Xg2 g1_outp g1_outn g2_outp g2_outn ib_ef2 ib_cml2 vcc 0 la_gain
Xdriver g2_outp g2_outn outp outn ib_drv vcc 0 la_driver

* load and sense taps
Rload outp outn 100
Csense_p outp 0 30f
Csense_n outn 0 30f

.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn) v(vcc) i(vmeter)
.save v(in_outp) v(in_outn) v(g1_outp) v(g1_outn) v(g2_outp) v(g2_outn)
.save v(xinput.emit_p) v(xinput.emit_n) v(xdriver.emit_p) v(xdriver.emit_n)
.save v(xg1.coll_p) v(xg1.coll_n) v(xg1.emit_p1) v(xg1.emit_n1)
.save v(xg2.coll_p) v(xg2.coll_n) v(xg2.emit_p1) v(xg2.emit_n1)

.control
* measure the gain with a small input step
alter vsrc_p dc = 0.0005
alter vsrc_n dc = 0.0005
op
let vin_a = v(inp) - v(inn)
let vout_a = v(outp) - v(outn)
set vin_a = $&vin_a
set vout_a = $&vout_a
alter vsrc_p dc = -0.0005
alter vsrc_n dc = -0.0005
op
let gain_vv = ($vout_a - (v(outp) - v(outn))) / ($vin_a - (v(inp) - v(inn)))
set gain_vv = $&gain_vv
echo "gain_vv = $gain_vv"

* measure the injection with a small vint step
alter vsrc_p dc = 0
alter vsrc_n dc = 0
alter vint_p dc = 0.0025
alter vint_n dc = 0.0025
op
let vout_a = v(outp) - v(outn)
set vout_a = $&vout_a
alter vint_p dc = -0.0025
alter vint_n dc = -0.0025
op
let slope = ($vout_a - (v(outp) - v(outn))) / 0.01
let k_vv = -slope / $gain_vv
let k_sign_ok = slope lt 0
echo "k_vv = $&k_vv"
echo "k_sign_ok = $&k_sign_ok"
alter vint_p dc = 0
alter vint_n dc = 0

* check the balanced state and a 20 mV offset of each sign
set tail_worst = 10
set vce_worst = 10
set vcb_worst = 10
set vce_low_z_worst = 0
set vce_high_z_worst = 0
foreach offset 0 0.02 -0.02
  alter vsrc_p dc = $offset
  alter vsrc_n dc = $offset
  op
  if $offset = 0.02
    let out_pos = v(outp) - v(outn)
    set out_pos = $&out_pos
  end
  if $offset = -0.02
    let out_neg = v(outp) - v(outn)
    set out_neg = $&out_neg
  end
  if $offset = 0
    let i_chain_ma = i(vmeter) * 1000
    set i_chain_ma = $&i_chain_ma
  end

* tail margins
  let tail = vector(10)
  let tail[0] = @n.xinput.xm_tail.nsg13_hv_nmos[vds] - @n.xinput.xm_tail.nsg13_hv_nmos[vdss]
  let tail[1] = @n.xinput.xm_tail_injp.nsg13_hv_nmos[vds] - @n.xinput.xm_tail_injp.nsg13_hv_nmos[vdss]
  let tail[2] = @n.xinput.xm_tail_injn.nsg13_hv_nmos[vds] - @n.xinput.xm_tail_injn.nsg13_hv_nmos[vdss]
  let tail[3] = @n.xg1.xm_tail1.nsg13_hv_nmos[vds] - @n.xg1.xm_tail1.nsg13_hv_nmos[vdss]
  let tail[4] = @n.xg1.xm_tail_efp.nsg13_hv_nmos[vds] - @n.xg1.xm_tail_efp.nsg13_hv_nmos[vdss]
  let tail[5] = @n.xg1.xm_tail_efn.nsg13_hv_nmos[vds] - @n.xg1.xm_tail_efn.nsg13_hv_nmos[vdss]
  let tail[6] = @n.xg2.xm_tail1.nsg13_hv_nmos[vds] - @n.xg2.xm_tail1.nsg13_hv_nmos[vdss]
  let tail[7] = @n.xg2.xm_tail_efp.nsg13_hv_nmos[vds] - @n.xg2.xm_tail_efp.nsg13_hv_nmos[vdss]
  let tail[8] = @n.xg2.xm_tail_efn.nsg13_hv_nmos[vds] - @n.xg2.xm_tail_efn.nsg13_hv_nmos[vdss]
  let tail[9] = @n.xdriver.xm_tail.nsg13_hv_nmos[vds] - @n.xdriver.xm_tail.nsg13_hv_nmos[vdss]
  echo "state $offset: tail margins (mV): input, injp, injn, g1, g1 efp, g1 efn, g2, g2 efp, g2 efn, driver"
  print tail * 1000

* collector-emitter voltages, bases driven from low impedance
  let vce_low_z = vector(6)
  let vce_low_z[0] = v(in_outn) - v(xinput.emit_p)
  let vce_low_z[1] = v(in_outp) - v(xinput.emit_n)
  let vce_low_z[2] = v(xg2.coll_n) - v(xg2.emit_p1)
  let vce_low_z[3] = v(xg2.coll_p) - v(xg2.emit_n1)
  let vce_low_z[4] = v(outn) - v(xdriver.emit_p)
  let vce_low_z[5] = v(outp) - v(xdriver.emit_n)

* collector-emitter voltages, bases fed through load resistors
  let vce_high_z = vector(6)
  let vce_high_z[0] = v(xg1.coll_n) - v(xg1.emit_p1)
  let vce_high_z[1] = v(xg1.coll_p) - v(xg1.emit_n1)
  let vce_high_z[2] = v(vcc) - v(g1_outp)
  let vce_high_z[3] = v(vcc) - v(g1_outn)
  let vce_high_z[4] = v(vcc) - v(g2_outp)
  let vce_high_z[5] = v(vcc) - v(g2_outn)
  echo "state $offset: VCE (mV): input p, n, g2 p, n, driver p, n"
  print vce_low_z * 1000
  echo "state $offset: VCE (mV): g1 p, n, followers g1 p, n, g2 p, n"
  print vce_high_z * 1000

* input pair collector-base voltage
  let vcb = vector(2)
  let vcb[0] = v(in_outn) - v(inp)
  let vcb[1] = v(in_outp) - v(inn)

* keep the worst of every state
  let worst = min(vecmin(tail), $tail_worst)
  set tail_worst = $&worst
  let worst = min(min(vecmin(vce_low_z), vecmin(vce_high_z)), $vce_worst)
  set vce_worst = $&worst
  let worst = min(vecmin(vcb), $vcb_worst)
  set vcb_worst = $&worst
  let worst = max(vecmax(vce_low_z), $vce_low_z_worst)
  set vce_low_z_worst = $&worst
  let worst = max(vecmax(vce_high_z), $vce_high_z_worst)
  set vce_high_z_worst = $&worst
end

* limited output and figures
let swing_mvpp = ($out_pos - $out_neg) * 1000
let limit_mv = swing_mvpp / 2 / $gain_vv
echo "limit_mv = $&limit_mv"
echo "swing_mvpp = $&swing_mvpp"
echo "i_chain_ma = $i_chain_ma"
let tail_margin_mv = $tail_worst * 1000
let vce_min_mv = $vce_worst * 1000
let vce_max_low_z_mv = $vce_low_z_worst * 1000
let vce_max_high_z_mv = $vce_high_z_worst * 1000
let vcb_in_mv = $vcb_worst * 1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "vce_min_mv = $&vce_min_mv"
echo "vce_max_low_z_mv = $&vce_max_low_z_mv"
echo "vce_max_high_z_mv = $&vce_max_high_z_mv"
echo "vcb_in_mv = $&vcb_in_mv"
.endc
.end
