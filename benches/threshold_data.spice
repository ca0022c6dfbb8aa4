* Threshold bench data, written by benches/threshold_data.py from PRBS7 state 0x40

* PRBS7 then 128 ones, ramp from 26.5 ns to 27.5 ns
Vdata_run data_run 0 PWL(
+ 0.0000e+00 0.0000e+00
+ 9.8500e-10 0.0000e+00
+ 1.0150e-09 5.0000e-03
+ 1.0850e-09 5.0000e-03
+ 1.1150e-09 -5.0000e-03
+ 1.5850e-09 -5.0000e-03
+ 1.6150e-09 5.0000e-03
+ 1.7850e-09 5.0000e-03
+ 1.8150e-09 -5.0000e-03
+ 2.1850e-09 -5.0000e-03
+ 2.2150e-09 5.0000e-03
+ 2.2850e-09 5.0000e-03
+ 2.3150e-09 -5.0000e-03
+ 2.3850e-09 -5.0000e-03
+ 2.4150e-09 5.0000e-03
+ 2.4850e-09 5.0000e-03
+ 2.5150e-09 -5.0000e-03
+ 2.7850e-09 -5.0000e-03
+ 2.8150e-09 5.0000e-03
+ 3.1850e-09 5.0000e-03
+ 3.2150e-09 -5.0000e-03
+ 3.3850e-09 -5.0000e-03
+ 3.4150e-09 5.0000e-03
+ 3.4850e-09 5.0000e-03
+ 3.5150e-09 -5.0000e-03
+ 3.7850e-09 -5.0000e-03
+ 3.8150e-09 5.0000e-03
+ 3.8850e-09 5.0000e-03
+ 3.9150e-09 -5.0000e-03
+ 3.9850e-09 -5.0000e-03
+ 4.0150e-09 5.0000e-03
+ 4.1850e-09 5.0000e-03
+ 4.2150e-09 -5.0000e-03
+ 4.3850e-09 -5.0000e-03
+ 4.4150e-09 5.0000e-03
+ 4.6850e-09 5.0000e-03
+ 4.7150e-09 -5.0000e-03
+ 4.7850e-09 -5.0000e-03
+ 4.8150e-09 5.0000e-03
+ 4.8850e-09 5.0000e-03
+ 4.9150e-09 -5.0000e-03
+ 4.9850e-09 -5.0000e-03
+ 5.0150e-09 5.0000e-03
+ 5.0850e-09 5.0000e-03
+ 5.1150e-09 -5.0000e-03
+ 5.2850e-09 -5.0000e-03
+ 5.3150e-09 5.0000e-03
+ 5.7850e-09 5.0000e-03
+ 5.8150e-09 -5.0000e-03
+ 5.8850e-09 -5.0000e-03
+ 5.9150e-09 5.0000e-03
+ 5.9850e-09 5.0000e-03
+ 6.0150e-09 -5.0000e-03
+ 6.3850e-09 -5.0000e-03
+ 6.4150e-09 5.0000e-03
+ 6.6850e-09 5.0000e-03
+ 6.7150e-09 -5.0000e-03
+ 6.9850e-09 -5.0000e-03
+ 7.0150e-09 5.0000e-03
+ 7.0850e-09 5.0000e-03
+ 7.1150e-09 -5.0000e-03
+ 7.2850e-09 -5.0000e-03
+ 7.3150e-09 5.0000e-03
+ 7.3850e-09 5.0000e-03
+ 7.4150e-09 -5.0000e-03
+ 7.5850e-09 -5.0000e-03
+ 7.6150e-09 5.0000e-03
+ 7.7850e-09 5.0000e-03
+ 7.8150e-09 -5.0000e-03
+ 7.8850e-09 -5.0000e-03
+ 7.9150e-09 5.0000e-03
+ 8.0850e-09 5.0000e-03
+ 8.1150e-09 -5.0000e-03
+ 8.1850e-09 -5.0000e-03
+ 8.2150e-09 5.0000e-03
+ 8.2850e-09 5.0000e-03
+ 8.3150e-09 -5.0000e-03
+ 8.3850e-09 -5.0000e-03
+ 8.4150e-09 5.0000e-03
+ 8.5850e-09 5.0000e-03
+ 8.6150e-09 -5.0000e-03
+ 8.6850e-09 -5.0000e-03
+ 8.7150e-09 5.0000e-03
+ 9.0850e-09 5.0000e-03
+ 9.1150e-09 -5.0000e-03
+ 9.1850e-09 -5.0000e-03
+ 9.2150e-09 5.0000e-03
+ 9.3850e-09 5.0000e-03
+ 9.4150e-09 -5.0000e-03
+ 9.6850e-09 -5.0000e-03
+ 9.7150e-09 5.0000e-03
+ 9.8850e-09 5.0000e-03
+ 9.9150e-09 -5.0000e-03
+ 9.9850e-09 -5.0000e-03
+ 1.0015e-08 5.0000e-03
+ 1.0085e-08 5.0000e-03
+ 1.0115e-08 -5.0000e-03
+ 1.0285e-08 -5.0000e-03
+ 1.0315e-08 5.0000e-03
+ 1.0385e-08 5.0000e-03
+ 1.0415e-08 -5.0000e-03
+ 1.0485e-08 -5.0000e-03
+ 1.0515e-08 5.0000e-03
+ 1.0785e-08 5.0000e-03
+ 1.0815e-08 -5.0000e-03
+ 1.0885e-08 -5.0000e-03
+ 1.0915e-08 5.0000e-03
+ 1.1185e-08 5.0000e-03
+ 1.1215e-08 -5.0000e-03
+ 1.1385e-08 -5.0000e-03
+ 1.1415e-08 5.0000e-03
+ 1.1585e-08 5.0000e-03
+ 1.1615e-08 -5.0000e-03
+ 1.1785e-08 -5.0000e-03
+ 1.1815e-08 5.0000e-03
+ 1.1885e-08 5.0000e-03
+ 1.1915e-08 -5.0000e-03
+ 1.1985e-08 -5.0000e-03
+ 1.2015e-08 5.0000e-03
+ 1.2085e-08 5.0000e-03
+ 1.2115e-08 -5.0000e-03
+ 1.2185e-08 -5.0000e-03
+ 1.2215e-08 5.0000e-03
+ 1.2285e-08 5.0000e-03
+ 1.2315e-08 -5.0000e-03
+ 1.2385e-08 -5.0000e-03
+ 1.2415e-08 5.0000e-03
+ 1.3085e-08 5.0000e-03
+ 1.3115e-08 -5.0000e-03
+ 1.3685e-08 -5.0000e-03
+ 1.3715e-08 5.0000e-03
+ 2.6500e-08 5.0000e-03
+ 2.7500e-08 -5.0000e-03
+ 2.8000e-08 -5.0000e-03
+ )

* PRBS7 ending in a lone one, ramp from 13.8 ns to 14.8 ns
Vdata_plain data_plain 0 PWL(
+ 0.0000e+00 0.0000e+00
+ 9.8500e-10 0.0000e+00
+ 1.0150e-09 5.0000e-03
+ 1.0850e-09 5.0000e-03
+ 1.1150e-09 -5.0000e-03
+ 1.5850e-09 -5.0000e-03
+ 1.6150e-09 5.0000e-03
+ 1.7850e-09 5.0000e-03
+ 1.8150e-09 -5.0000e-03
+ 2.1850e-09 -5.0000e-03
+ 2.2150e-09 5.0000e-03
+ 2.2850e-09 5.0000e-03
+ 2.3150e-09 -5.0000e-03
+ 2.3850e-09 -5.0000e-03
+ 2.4150e-09 5.0000e-03
+ 2.4850e-09 5.0000e-03
+ 2.5150e-09 -5.0000e-03
+ 2.7850e-09 -5.0000e-03
+ 2.8150e-09 5.0000e-03
+ 3.1850e-09 5.0000e-03
+ 3.2150e-09 -5.0000e-03
+ 3.3850e-09 -5.0000e-03
+ 3.4150e-09 5.0000e-03
+ 3.4850e-09 5.0000e-03
+ 3.5150e-09 -5.0000e-03
+ 3.7850e-09 -5.0000e-03
+ 3.8150e-09 5.0000e-03
+ 3.8850e-09 5.0000e-03
+ 3.9150e-09 -5.0000e-03
+ 3.9850e-09 -5.0000e-03
+ 4.0150e-09 5.0000e-03
+ 4.1850e-09 5.0000e-03
+ 4.2150e-09 -5.0000e-03
+ 4.3850e-09 -5.0000e-03
+ 4.4150e-09 5.0000e-03
+ 4.6850e-09 5.0000e-03
+ 4.7150e-09 -5.0000e-03
+ 4.7850e-09 -5.0000e-03
+ 4.8150e-09 5.0000e-03
+ 4.8850e-09 5.0000e-03
+ 4.9150e-09 -5.0000e-03
+ 4.9850e-09 -5.0000e-03
+ 5.0150e-09 5.0000e-03
+ 5.0850e-09 5.0000e-03
+ 5.1150e-09 -5.0000e-03
+ 5.2850e-09 -5.0000e-03
+ 5.3150e-09 5.0000e-03
+ 5.7850e-09 5.0000e-03
+ 5.8150e-09 -5.0000e-03
+ 5.8850e-09 -5.0000e-03
+ 5.9150e-09 5.0000e-03
+ 5.9850e-09 5.0000e-03
+ 6.0150e-09 -5.0000e-03
+ 6.3850e-09 -5.0000e-03
+ 6.4150e-09 5.0000e-03
+ 6.6850e-09 5.0000e-03
+ 6.7150e-09 -5.0000e-03
+ 6.9850e-09 -5.0000e-03
+ 7.0150e-09 5.0000e-03
+ 7.0850e-09 5.0000e-03
+ 7.1150e-09 -5.0000e-03
+ 7.2850e-09 -5.0000e-03
+ 7.3150e-09 5.0000e-03
+ 7.3850e-09 5.0000e-03
+ 7.4150e-09 -5.0000e-03
+ 7.5850e-09 -5.0000e-03
+ 7.6150e-09 5.0000e-03
+ 7.7850e-09 5.0000e-03
+ 7.8150e-09 -5.0000e-03
+ 7.8850e-09 -5.0000e-03
+ 7.9150e-09 5.0000e-03
+ 8.0850e-09 5.0000e-03
+ 8.1150e-09 -5.0000e-03
+ 8.1850e-09 -5.0000e-03
+ 8.2150e-09 5.0000e-03
+ 8.2850e-09 5.0000e-03
+ 8.3150e-09 -5.0000e-03
+ 8.3850e-09 -5.0000e-03
+ 8.4150e-09 5.0000e-03
+ 8.5850e-09 5.0000e-03
+ 8.6150e-09 -5.0000e-03
+ 8.6850e-09 -5.0000e-03
+ 8.7150e-09 5.0000e-03
+ 9.0850e-09 5.0000e-03
+ 9.1150e-09 -5.0000e-03
+ 9.1850e-09 -5.0000e-03
+ 9.2150e-09 5.0000e-03
+ 9.3850e-09 5.0000e-03
+ 9.4150e-09 -5.0000e-03
+ 9.6850e-09 -5.0000e-03
+ 9.7150e-09 5.0000e-03
+ 9.8850e-09 5.0000e-03
+ 9.9150e-09 -5.0000e-03
+ 9.9850e-09 -5.0000e-03
+ 1.0015e-08 5.0000e-03
+ 1.0085e-08 5.0000e-03
+ 1.0115e-08 -5.0000e-03
+ 1.0285e-08 -5.0000e-03
+ 1.0315e-08 5.0000e-03
+ 1.0385e-08 5.0000e-03
+ 1.0415e-08 -5.0000e-03
+ 1.0485e-08 -5.0000e-03
+ 1.0515e-08 5.0000e-03
+ 1.0785e-08 5.0000e-03
+ 1.0815e-08 -5.0000e-03
+ 1.0885e-08 -5.0000e-03
+ 1.0915e-08 5.0000e-03
+ 1.1185e-08 5.0000e-03
+ 1.1215e-08 -5.0000e-03
+ 1.1385e-08 -5.0000e-03
+ 1.1415e-08 5.0000e-03
+ 1.1585e-08 5.0000e-03
+ 1.1615e-08 -5.0000e-03
+ 1.1785e-08 -5.0000e-03
+ 1.1815e-08 5.0000e-03
+ 1.1885e-08 5.0000e-03
+ 1.1915e-08 -5.0000e-03
+ 1.1985e-08 -5.0000e-03
+ 1.2015e-08 5.0000e-03
+ 1.2085e-08 5.0000e-03
+ 1.2115e-08 -5.0000e-03
+ 1.2185e-08 -5.0000e-03
+ 1.2215e-08 5.0000e-03
+ 1.2285e-08 5.0000e-03
+ 1.2315e-08 -5.0000e-03
+ 1.2385e-08 -5.0000e-03
+ 1.2415e-08 5.0000e-03
+ 1.3085e-08 5.0000e-03
+ 1.3115e-08 -5.0000e-03
+ 1.3685e-08 -5.0000e-03
+ 1.3715e-08 5.0000e-03
+ 1.3800e-08 5.0000e-03
+ 1.4800e-08 -5.0000e-03
+ 1.5300e-08 -5.0000e-03
+ )
