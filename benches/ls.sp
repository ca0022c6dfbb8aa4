* Level shifter delay and state without vddl

* Supplies, one set per instance
Vcc vccs 0 {vdd}
Rcc vccs vcc 0.5
Vddl vddls 0 {vddl}
Rddl vddls vddl 0.5
Vcc2 vcc2s 0 {vdd}
Rcc2 vcc2s vcc2 0.5
Vddl2 vddl2s 0 pwl(0 {vddl} 30n {vddl} 31n 0)
Rddl2 vddl2s vddl2 0.5

* Input from a 1.2 V driver
Va as 0 pwl(0 0 5n 0 5.1n {vddl} 15n {vddl} 15.1n 0)
Ra as a 100

* Switching instance
Xls a y yb vddl vcc 0 la_ls
Cy y 0 200f
Cyb yb 0 200f

* Instance that loses vddl with its input low
Xls2 0 y2 yb2 vddl2 vcc2 0 la_ls
Cy2 y2 0 200f
Cyb2 yb2 0 200f

.options method=gear reltol=1e-4
.save v(vccs) v(vddls) v(a) v(y) v(yb) v(y2) v(yb2) i(Vcc) i(Vddl) i(Vcc2) i(Vddl2)

.control
tran 10p 300n
let ok = 1
let vdd_v = v(vccs)[0]
let vddl_v = v(vddls)[0]
let half = vddl_v / 2
let halfy = vdd_v / 2
let lo = 0.2 * vdd_v
let hi = 0.8 * vdd_v

* Measure delay and edges
let t_a_rise = 0
let t_y_rise = 0
let t_a_fall = 0
let t_y_fall = 0
let t_yb_fall = 0
let t_yb_rise = 0
let t_r20 = 0
let t_r80 = 0
let t_f80 = 0
let t_f20 = 0
meas tran t_a_rise when v(a)=half rise=1
meas tran t_y_rise when v(y)=halfy rise=1
meas tran t_a_fall when v(a)=half fall=1
meas tran t_y_fall when v(y)=halfy fall=1
meas tran t_yb_fall when v(yb)=halfy fall=1
meas tran t_yb_rise when v(yb)=halfy rise=1
meas tran t_r20 when v(y)=lo rise=1
meas tran t_r80 when v(y)=hi rise=1
meas tran t_f80 when v(y)=hi fall=1
meas tran t_f20 when v(y)=lo fall=1
let delay_rise_ps = (t_y_rise - t_a_rise) * 1e12
let delay_fall_ps = (t_y_fall - t_a_fall) * 1e12
let delay_yb_fall_ps = (t_yb_fall - t_a_rise) * 1e12
let delay_yb_rise_ps = (t_yb_rise - t_a_fall) * 1e12
let rise_ps = (t_r80 - t_r20) * 1e12
let fall_ps = (t_f20 - t_f80) * 1e12
if delay_rise_ps <= 0 | delay_fall_ps <= 0 | delay_yb_fall_ps <= 0 | delay_yb_rise_ps <= 0
  let ok = 0
  echo "note: an output edge is missing"
end
if rise_ps <= 0 | fall_ps <= 0
  let ok = 0
  echo "note: an output edge is missing"
end

* Measure settled supply current in both states
let i_high = 1
let i_highl = 1
let i_low = 1
let i_lowl = 1
meas tran i_high avg i(Vcc) from=13n to=14.5n
meas tran i_highl avg i(Vddl) from=13n to=14.5n
meas tran i_low avg i(Vcc) from=25n to=29n
meas tran i_lowl avg i(Vddl) from=25n to=29n
let i_ls_na = (abs(i_high) + abs(i_highl)) * 1e9
if (abs(i_low) + abs(i_lowl)) * 1e9 > i_ls_na
  let i_ls_na = (abs(i_low) + abs(i_lowl)) * 1e9
end

* Check the state after vddl is lost
let y_before = vdd_v
let y_novddl_v = 0
let yb_novddl_v = vdd_v
let i_novddl = 1
meas tran y_before avg v(y2) from=25n to=29n
meas tran y_novddl_v avg v(y2) from=290n to=300n
meas tran yb_novddl_v avg v(yb2) from=290n to=300n
meas tran i_novddl avg i(Vcc2) from=290n to=300n
let i_novddl_na = abs(i_novddl) * 1e9
let ls_ok_novddl = 0
if y_novddl_v > (vdd_v - 0.2) & yb_novddl_v < 0.2
  let ls_ok_novddl = 1
end
if y_before > 0.2
  let ok = 0
  echo "note: y2 was not low before vddl was lost"
end

* Report
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_yb_fall_ps = $&delay_yb_fall_ps"
echo "delay_yb_rise_ps = $&delay_yb_rise_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "i_ls_na = $&i_ls_na"
echo "y_novddl_v = $&y_novddl_v"
echo "yb_novddl_v = $&yb_novddl_v"
echo "i_novddl_na = $&i_novddl_na"
echo "ls_ok_novddl = $&ls_ok_novddl"
echo "ls_run_ok = $&ok"
.endc
.end
