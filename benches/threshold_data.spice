* Threshold bench data, written by benches/threshold_data.py from PRBS7 state 0x40

* PRBS7 then 128 ones, ramp from 30.5 ns to 31.5 ns
Vdata_run data_run 0 PWL(
+ 0.0000e+00 0.0000e+00
+ 4.9850e-09 0.0000e+00
+ 5.0150e-09 5.0000e-03
+ 5.0850e-09 5.0000e-03
+ 5.1150e-09 -5.0000e-03
+ 5.5850e-09 -5.0000e-03
+ 5.6150e-09 5.0000e-03
+ 5.7850e-09 5.0000e-03
+ 5.8150e-09 -5.0000e-03
+ 6.1850e-09 -5.0000e-03
+ 6.2150e-09 5.0000e-03
+ 6.2850e-09 5.0000e-03
+ 6.3150e-09 -5.0000e-03
+ 6.3850e-09 -5.0000e-03
+ 6.4150e-09 5.0000e-03
+ 6.4850e-09 5.0000e-03
+ 6.5150e-09 -5.0000e-03
+ 6.7850e-09 -5.0000e-03
+ 6.8150e-09 5.0000e-03
+ 7.1850e-09 5.0000e-03
+ 7.2150e-09 -5.0000e-03
+ 7.3850e-09 -5.0000e-03
+ 7.4150e-09 5.0000e-03
+ 7.4850e-09 5.0000e-03
+ 7.5150e-09 -5.0000e-03
+ 7.7850e-09 -5.0000e-03
+ 7.8150e-09 5.0000e-03
+ 7.8850e-09 5.0000e-03
+ 7.9150e-09 -5.0000e-03
+ 7.9850e-09 -5.0000e-03
+ 8.0150e-09 5.0000e-03
+ 8.1850e-09 5.0000e-03
+ 8.2150e-09 -5.0000e-03
+ 8.3850e-09 -5.0000e-03
+ 8.4150e-09 5.0000e-03
+ 8.6850e-09 5.0000e-03
+ 8.7150e-09 -5.0000e-03
+ 8.7850e-09 -5.0000e-03
+ 8.8150e-09 5.0000e-03
+ 8.8850e-09 5.0000e-03
+ 8.9150e-09 -5.0000e-03
+ 8.9850e-09 -5.0000e-03
+ 9.0150e-09 5.0000e-03
+ 9.0850e-09 5.0000e-03
+ 9.1150e-09 -5.0000e-03
+ 9.2850e-09 -5.0000e-03
+ 9.3150e-09 5.0000e-03
+ 9.7850e-09 5.0000e-03
+ 9.8150e-09 -5.0000e-03
+ 9.8850e-09 -5.0000e-03
+ 9.9150e-09 5.0000e-03
+ 9.9850e-09 5.0000e-03
+ 1.0015e-08 -5.0000e-03
+ 1.0385e-08 -5.0000e-03
+ 1.0415e-08 5.0000e-03
+ 1.0685e-08 5.0000e-03
+ 1.0715e-08 -5.0000e-03
+ 1.0985e-08 -5.0000e-03
+ 1.1015e-08 5.0000e-03
+ 1.1085e-08 5.0000e-03
+ 1.1115e-08 -5.0000e-03
+ 1.1285e-08 -5.0000e-03
+ 1.1315e-08 5.0000e-03
+ 1.1385e-08 5.0000e-03
+ 1.1415e-08 -5.0000e-03
+ 1.1585e-08 -5.0000e-03
+ 1.1615e-08 5.0000e-03
+ 1.1785e-08 5.0000e-03
+ 1.1815e-08 -5.0000e-03
+ 1.1885e-08 -5.0000e-03
+ 1.1915e-08 5.0000e-03
+ 1.2085e-08 5.0000e-03
+ 1.2115e-08 -5.0000e-03
+ 1.2185e-08 -5.0000e-03
+ 1.2215e-08 5.0000e-03
+ 1.2285e-08 5.0000e-03
+ 1.2315e-08 -5.0000e-03
+ 1.2385e-08 -5.0000e-03
+ 1.2415e-08 5.0000e-03
+ 1.2585e-08 5.0000e-03
+ 1.2615e-08 -5.0000e-03
+ 1.2685e-08 -5.0000e-03
+ 1.2715e-08 5.0000e-03
+ 1.3085e-08 5.0000e-03
+ 1.3115e-08 -5.0000e-03
+ 1.3185e-08 -5.0000e-03
+ 1.3215e-08 5.0000e-03
+ 1.3385e-08 5.0000e-03
+ 1.3415e-08 -5.0000e-03
+ 1.3685e-08 -5.0000e-03
+ 1.3715e-08 5.0000e-03
+ 1.3885e-08 5.0000e-03
+ 1.3915e-08 -5.0000e-03
+ 1.3985e-08 -5.0000e-03
+ 1.4015e-08 5.0000e-03
+ 1.4085e-08 5.0000e-03
+ 1.4115e-08 -5.0000e-03
+ 1.4285e-08 -5.0000e-03
+ 1.4315e-08 5.0000e-03
+ 1.4385e-08 5.0000e-03
+ 1.4415e-08 -5.0000e-03
+ 1.4485e-08 -5.0000e-03
+ 1.4515e-08 5.0000e-03
+ 1.4785e-08 5.0000e-03
+ 1.4815e-08 -5.0000e-03
+ 1.4885e-08 -5.0000e-03
+ 1.4915e-08 5.0000e-03
+ 1.5185e-08 5.0000e-03
+ 1.5215e-08 -5.0000e-03
+ 1.5385e-08 -5.0000e-03
+ 1.5415e-08 5.0000e-03
+ 1.5585e-08 5.0000e-03
+ 1.5615e-08 -5.0000e-03
+ 1.5785e-08 -5.0000e-03
+ 1.5815e-08 5.0000e-03
+ 1.5885e-08 5.0000e-03
+ 1.5915e-08 -5.0000e-03
+ 1.5985e-08 -5.0000e-03
+ 1.6015e-08 5.0000e-03
+ 1.6085e-08 5.0000e-03
+ 1.6115e-08 -5.0000e-03
+ 1.6185e-08 -5.0000e-03
+ 1.6215e-08 5.0000e-03
+ 1.6285e-08 5.0000e-03
+ 1.6315e-08 -5.0000e-03
+ 1.6385e-08 -5.0000e-03
+ 1.6415e-08 5.0000e-03
+ 1.7085e-08 5.0000e-03
+ 1.7115e-08 -5.0000e-03
+ 1.7685e-08 -5.0000e-03
+ 1.7715e-08 5.0000e-03
+ 3.0500e-08 5.0000e-03
+ 3.1500e-08 -5.0000e-03
+ 3.2000e-08 -5.0000e-03
+ )

* PRBS7 ending in a lone one, ramp from 30.5 ns to 31.5 ns
Vdata_plain data_plain 0 PWL(
+ 0.0000e+00 0.0000e+00
+ 1.7685e-08 0.0000e+00
+ 1.7715e-08 5.0000e-03
+ 1.7785e-08 5.0000e-03
+ 1.7815e-08 -5.0000e-03
+ 1.8285e-08 -5.0000e-03
+ 1.8315e-08 5.0000e-03
+ 1.8485e-08 5.0000e-03
+ 1.8515e-08 -5.0000e-03
+ 1.8885e-08 -5.0000e-03
+ 1.8915e-08 5.0000e-03
+ 1.8985e-08 5.0000e-03
+ 1.9015e-08 -5.0000e-03
+ 1.9085e-08 -5.0000e-03
+ 1.9115e-08 5.0000e-03
+ 1.9185e-08 5.0000e-03
+ 1.9215e-08 -5.0000e-03
+ 1.9485e-08 -5.0000e-03
+ 1.9515e-08 5.0000e-03
+ 1.9885e-08 5.0000e-03
+ 1.9915e-08 -5.0000e-03
+ 2.0085e-08 -5.0000e-03
+ 2.0115e-08 5.0000e-03
+ 2.0185e-08 5.0000e-03
+ 2.0215e-08 -5.0000e-03
+ 2.0485e-08 -5.0000e-03
+ 2.0515e-08 5.0000e-03
+ 2.0585e-08 5.0000e-03
+ 2.0615e-08 -5.0000e-03
+ 2.0685e-08 -5.0000e-03
+ 2.0715e-08 5.0000e-03
+ 2.0885e-08 5.0000e-03
+ 2.0915e-08 -5.0000e-03
+ 2.1085e-08 -5.0000e-03
+ 2.1115e-08 5.0000e-03
+ 2.1385e-08 5.0000e-03
+ 2.1415e-08 -5.0000e-03
+ 2.1485e-08 -5.0000e-03
+ 2.1515e-08 5.0000e-03
+ 2.1585e-08 5.0000e-03
+ 2.1615e-08 -5.0000e-03
+ 2.1685e-08 -5.0000e-03
+ 2.1715e-08 5.0000e-03
+ 2.1785e-08 5.0000e-03
+ 2.1815e-08 -5.0000e-03
+ 2.1985e-08 -5.0000e-03
+ 2.2015e-08 5.0000e-03
+ 2.2485e-08 5.0000e-03
+ 2.2515e-08 -5.0000e-03
+ 2.2585e-08 -5.0000e-03
+ 2.2615e-08 5.0000e-03
+ 2.2685e-08 5.0000e-03
+ 2.2715e-08 -5.0000e-03
+ 2.3085e-08 -5.0000e-03
+ 2.3115e-08 5.0000e-03
+ 2.3385e-08 5.0000e-03
+ 2.3415e-08 -5.0000e-03
+ 2.3685e-08 -5.0000e-03
+ 2.3715e-08 5.0000e-03
+ 2.3785e-08 5.0000e-03
+ 2.3815e-08 -5.0000e-03
+ 2.3985e-08 -5.0000e-03
+ 2.4015e-08 5.0000e-03
+ 2.4085e-08 5.0000e-03
+ 2.4115e-08 -5.0000e-03
+ 2.4285e-08 -5.0000e-03
+ 2.4315e-08 5.0000e-03
+ 2.4485e-08 5.0000e-03
+ 2.4515e-08 -5.0000e-03
+ 2.4585e-08 -5.0000e-03
+ 2.4615e-08 5.0000e-03
+ 2.4785e-08 5.0000e-03
+ 2.4815e-08 -5.0000e-03
+ 2.4885e-08 -5.0000e-03
+ 2.4915e-08 5.0000e-03
+ 2.4985e-08 5.0000e-03
+ 2.5015e-08 -5.0000e-03
+ 2.5085e-08 -5.0000e-03
+ 2.5115e-08 5.0000e-03
+ 2.5285e-08 5.0000e-03
+ 2.5315e-08 -5.0000e-03
+ 2.5385e-08 -5.0000e-03
+ 2.5415e-08 5.0000e-03
+ 2.5785e-08 5.0000e-03
+ 2.5815e-08 -5.0000e-03
+ 2.5885e-08 -5.0000e-03
+ 2.5915e-08 5.0000e-03
+ 2.6085e-08 5.0000e-03
+ 2.6115e-08 -5.0000e-03
+ 2.6385e-08 -5.0000e-03
+ 2.6415e-08 5.0000e-03
+ 2.6585e-08 5.0000e-03
+ 2.6615e-08 -5.0000e-03
+ 2.6685e-08 -5.0000e-03
+ 2.6715e-08 5.0000e-03
+ 2.6785e-08 5.0000e-03
+ 2.6815e-08 -5.0000e-03
+ 2.6985e-08 -5.0000e-03
+ 2.7015e-08 5.0000e-03
+ 2.7085e-08 5.0000e-03
+ 2.7115e-08 -5.0000e-03
+ 2.7185e-08 -5.0000e-03
+ 2.7215e-08 5.0000e-03
+ 2.7485e-08 5.0000e-03
+ 2.7515e-08 -5.0000e-03
+ 2.7585e-08 -5.0000e-03
+ 2.7615e-08 5.0000e-03
+ 2.7885e-08 5.0000e-03
+ 2.7915e-08 -5.0000e-03
+ 2.8085e-08 -5.0000e-03
+ 2.8115e-08 5.0000e-03
+ 2.8285e-08 5.0000e-03
+ 2.8315e-08 -5.0000e-03
+ 2.8485e-08 -5.0000e-03
+ 2.8515e-08 5.0000e-03
+ 2.8585e-08 5.0000e-03
+ 2.8615e-08 -5.0000e-03
+ 2.8685e-08 -5.0000e-03
+ 2.8715e-08 5.0000e-03
+ 2.8785e-08 5.0000e-03
+ 2.8815e-08 -5.0000e-03
+ 2.8885e-08 -5.0000e-03
+ 2.8915e-08 5.0000e-03
+ 2.8985e-08 5.0000e-03
+ 2.9015e-08 -5.0000e-03
+ 2.9085e-08 -5.0000e-03
+ 2.9115e-08 5.0000e-03
+ 2.9785e-08 5.0000e-03
+ 2.9815e-08 -5.0000e-03
+ 3.0385e-08 -5.0000e-03
+ 3.0415e-08 5.0000e-03
+ 3.0500e-08 5.0000e-03
+ 3.1500e-08 -5.0000e-03
+ 3.2000e-08 -5.0000e-03
+ )
