la_gain bandwidth, driven by la_input and loaded by a second la_gain

* supply and bias feeds
Vvcc vcc 0 {vdd}
Iin vcc ib_in 50u
Iinj vcc ib_inj 50u
Ief vcc ib_ef 50u
Icml vcc ib_cml 50u
Ief_load vcc ib_ef_load 50u
Icml_load vcc ib_cml_load 50u

* input source, 50 ohm per side
Vcm cm 0 {vcm_in}
Vsrc_p src_p cm dc 0 ac 0.5
Vsrc_n cm src_n dc 0 ac 0.5
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

* integrator outputs at their common level
Vint vint 0 1.6

* chain
Xinput inp inn in_outp in_outn vint vint ib_in ib_inj vcc 0 la_input
Xdut in_outp in_outn outp outn ib_ef ib_cml vcc 0 la_gain
Xload outp outn load_outp load_outn ib_ef_load ib_cml_load vcc 0 la_gain

* Give every node a 1 Tohm path to ground, because the extracted resistor
* bodies are nodes with capacitance only and leave the operating point singular.
.option method=gear reltol=1e-4 rshunt=1e12
.control
ac dec 40 10meg 100g
let gain = abs((v(outp) - v(outn)) / (v(in_outp) - v(in_outn)))
let gain_db = db(gain)

* measure the midband gain, then the -3 dB point
let gain_vv = -1
meas ac gain_vv find gain at=100meg
let f3db = -1
if gain_vv > 0
  let corner_level = db(gain_vv) - 3
  meas ac f3db when gain_db=corner_level fall=1 from=200meg
end

* print only what was measured
if gain_vv > 0
  echo "gain_vv = $&gain_vv"
end
if f3db > 0
  let bw_ghz = f3db / 1e9
  echo "bw_ghz = $&bw_ghz"
end
.endc
.end
