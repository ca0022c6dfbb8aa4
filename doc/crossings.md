# Crossed corners

Block benches at the crossings of process, supply, temperature and passives, on the schematic. Made by the command of `make crossings`, run with `-j 1`. The ac, loop and power benches ran before la_input's peaking cap was retuned from 150 fF to 290 fF.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal -3 dB bandwidth, input pins to the 100 ohm load; extracted core once drawn | at least 6 | 7.5672 | GHz | ff_wcs_hot | 7.5672 | 10.255 | met on the schematic |
| small-signal differential gain at 100 MHz, input pins to the 100 ohm load, loop in payload mode | at least 32 | 36.862 | dB | ff_wcs_hot | 36.862 | 40.467 | met on the schematic |
| analog supply and logic supply together, bursts running | at most 130 |  | mW |  |  |  | not measured |
| analog supply current with power-down asserted, taken from a transient | at most 10 |  | uA |  |  |  | not measured |
| phase margin of the offset loop with BW_Switch high | at least 60 | 63.316 | deg | ff_lv_cold | 63.316 | 79.008 | met on the schematic |
| phase margin of the offset loop with BW_Switch low | at least 60 | 88.627 | deg | ff_lv_hot | 88.627 | 89.297 | met on the schematic |
| supply ramp from the zero-current state to the reference current within 2 % of final | at most 1000 | 87.071 | ns | ss_bcs_cold | 45.776 | 87.071 | met on the schematic |
| finite-loop-gain residual at 20 mV: half the difference of the +20 mV and -20 mV residuals | at least -0.1, at most 0.1 | 0.0027087 | mV | ff_wcs_hot | 0.0012502 | 0.0027087 | met on the schematic |
| drop of incremental Gm at +-0.3 V sense against 0 V, worse mode | at most 30 | 38.37 | % | ff_lv_cold | 21.027 | 38.37 | missed on the schematic |
| with vddl absent la_ls holds its output asserted (1) or not (0) | at least 1 | 1 |  | ss_hv_cold | 1 | 1 | met on the schematic |
| phase margin of the integrator's common-mode loop, preamble mode, clear off | at least 60 | 68.117 | deg | ff_lv_cold | 68.117 | 71.564 | met on the schematic |
| phase margin of the integrator's common-mode loop, payload mode, clear off | at least 60 | 81.87 | deg | ss_bcs_cold | 81.87 | 86.662 | met on the schematic |
| phase margin of the integrator's common-mode loop with clear on | at least 60 | 69.149 | deg | ff_lv_cold | 69.149 | 72.386 | met on the schematic |
| phase margin of the bandgap's feedback loop with its real loads | at least 60 | 66.299 | deg | ss_bcs_cold | 66.299 | 70.904 | met on the schematic |
| differential resistance of every load on vint in payload mode, clear off | at least 10 | 182.3 | Mohm | ff_lv_cold | 182.3 | 249.53 | met on the schematic |
| integrator output common mode set by the CMFB | at least 1.45, at most 1.75 | 1.4734 | V | ff_lv_hot | 1.4734 | 1.6509 | met on the schematic |
| 10 to 90 % fall of the fast Gm cell's tail after bw_switch falls | at least 5, at most 12 | 4.9295 | ns | ss_bcs_cold | 4.9295 | 7.3286 | missed on the schematic |
| preamble time constant of the offset loop with a bench stand-in for the chain (k A = 7) | at most 4.5 | 3.947 | ns | ff_wcs_hot | 2.7558 | 3.947 | met on the schematic |
| payload time constant of the offset loop with a bench stand-in for the chain (k A = 7) | at least 150 | 190.87 | ns | ss_bcs_cold | 190.87 | 320.45 | met on the schematic |
| pd falling to every reference current within 1 % of final | at most 60 | 42.066 | ns | ss_bcs_cold | 31.167 | 42.066 | met on the schematic |
| supply current of la_bias in power-down, from a transient | at most 5 | 0.0032688 | uA | ff_wcs_hot | 0.0010206 | 0.0032688 | met on the schematic |
| ib_gm arriving to every bias line of la_int_gm within 1 % and vint common mode within 20 mV | at most 60 | 52.581 | ns | ff_wcs_hot | 42.912 | 52.581 | met on the schematic |
| bw_switch rising after a two-cycle restart to the fast tail within 10 % of final | at most 10 | 13.779 | ns | ss_hv_cold | 12.224 | 13.779 | missed on the schematic |
| supply current of la_int_gm with ib_gm pulled to vss, from a transient | at most 0.5 | 0.0081967 | uA | ff_wcs_hot | 0.0014729 | 0.0081967 | met on the schematic |
| measures of the int_gm bench that found nothing; each would leave a placeholder figure | at most 0 | 0 |  | ss_hv_cold | 0 | 0 | met on the schematic |
| measures of the int_cmfb bench that found nothing; each would leave a placeholder figure | at most 0 | 0 |  | ss_hv_cold | 0 | 0 | met on the schematic |
| measures of the int_tau bench that found nothing; each would leave a placeholder figure | at most 0 | 0 |  | ss_hv_cold | 0 | 0 | met on the schematic |
| measures of the int_start bench that found nothing; each would leave a placeholder figure | at most 0 | 0 |  | ss_hv_cold | 0 | 0 | met on the schematic |
| acquisition boost into vint with the sense mean at +0.25 V, preamble mode | at least 80, at most 250 | 220.39 | uA | ff_lv_cold | 155.71 | 220.39 | met on the schematic |
| largest boost current with the sense mean within +-0.12 V, so the small-signal loop is left alone | at most 2 | 0.028462 | uA | ff_wcs_hot | 3.0706e-07 | 0.028462 | met on the schematic |
| boost current into vint in payload mode with +0.3 V sense | at most 5 | 1.9758e-07 | nA | ff_wcs_hot | 4.9483e-09 | 1.9758e-07 | met on the schematic |
| measures of the int_boost bench that found nothing; each would leave a placeholder figure | at most 0 | 0 |  | ss_hv_cold | 0 | 0 | met on the schematic |
