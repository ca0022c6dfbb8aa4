la_input gain, driven through 50 ohm and loaded by a la_gain stage

* supply and bias feeds
Vsupply vdd 0 {vdd}
Vmeter vdd vcc 0
Iin vdd ib_in 50u
Iinj vdd ib_inj 50u
Ief vdd ib_ef 50u
Icml vdd ib_cml 50u

* input source, 50 ohm per side
Vcm cm 0 {vcm_in}
Vsrc_p src_p cm dc 0 ac 0.5
Vsrc_n cm src_n dc 0 ac 0.5
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

* integrator outputs at their common level
Vintp vintp 0 1.6
Vintn vintn 0 1.6

* stage under test and its load
Xdut inp inn outp outn vintp vintn ib_in ib_inj vcc 0 la_input
Xload outp outn load_outp load_outn ib_ef ib_cml vcc 0 la_gain

.option method=gear reltol=1e-4
.control
ac dec 20 10meg 1g
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))

* measure at 100 MHz, print only what was measured
let gain_vv = -1
meas ac gain_vv find gain at=100meg
if gain_vv > 0
  echo "gain_vv = $&gain_vv"
end
.endc
.end
