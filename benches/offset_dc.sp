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
* Each mode's offsets are stepped through one table on Vpick, so that a mode costs one operating
* point. Each sweep starts at zero offset, where the operating point is found most easily, and
* moves by about 10 mV a step, because a first operating point at 20 mV or 32 mV failed on some
* mismatch samples (tt, extracted). The large offset is 20 mV plus the chain's 3-sigma offset,
* with 1 mV either side for the slope of the payload map.
Vin base 0 DC 0 AC 1
Bpick drive base V=pwl(v(pick), 0,0,
+ 1,-0.01, 2,-0.02, 3,-0.03005, 4,-0.03105, 5,-0.03205, 6,-0.02, 7,-0.01, 8,0, 9,0.01, 10,0.02,
+ 11,0.03005, 12,0.03105, 13,0.03205,
+ 14,0, 15,0.01, 16,0.02, 17,0.03105, 18,0.02, 19,0.01, 20,0, 21,-0.01, 22,-0.02, 23,-0.03105)
Vpick pick 0 0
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

* payload mode at both large offsets and at -20 mV and +20 mV
dc Vpick 0 13 1
let out_slow = v(outp)-v(outn)
let vint_slow = v(xdut.vintp)-v(xdut.vintn)
let residual_neg_mv = 1000 * out_slow[2] / $gain
let residual_mv = 1000 * out_slow[10] / $gain
let slope_neg = (vint_slow[3] - vint_slow[5]) / 2
let slope_pos = (vint_slow[13] - vint_slow[11]) / 2
let vint_slow_neg = vint_slow[4]
let vint_slow_pos = vint_slow[12]
set residual = "$&residual_mv"
set residual_neg = "$&residual_neg_mv"
set slope_neg = "$&slope_neg"
set slope_pos = "$&slope_pos"
set vint_slow_neg = "$&vint_slow_neg"
set vint_slow_pos = "$&vint_slow_pos"

* preamble mode at +20 mV and at both large offsets
alter Vmode dc = 1
dc Vpick 14 23 1
let out_fast = v(outp)-v(outn)
let vint_fast = v(xdut.vintp)-v(xdut.vintn)
let fast_mv = 1000 * out_fast[2] / $gain

* Read each preamble null through the payload map, as the burst bench reads vint, so the common-mode
* part of the injection gain counts with the Gm cells' own null shift.
let null_shift_neg_mv = -(vint_fast[9] - $vint_slow_neg) / $slope_neg
let null_shift_pos_mv = -(vint_fast[3] - $vint_slow_pos) / $slope_pos
let null_shift_large_mv = null_shift_pos_mv
if abs(null_shift_neg_mv) > abs(null_shift_pos_mv)
  let null_shift_large_mv = null_shift_neg_mv
end

let static_mv = ($residual - $residual_neg) / 2
let mode_shift_mv = fast_mv - $residual
echo "chain_gain_vv = $gain"
echo "residual_mv = $residual"
echo "residual_neg_mv = $residual_neg"
echo "static_mv = $&static_mv"
echo "mode_shift_mv = $&mode_shift_mv"
echo "null_shift_pos_mv = $&null_shift_pos_mv"
echo "null_shift_neg_mv = $&null_shift_neg_mv"
echo "null_shift_large_mv = $&null_shift_large_mv"
.endc
.end
