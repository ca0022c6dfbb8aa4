Sweeps
======

These runs are too long for CI. Each section names the command that made it, and every run is
listed, failures too. The burst sweeps use the burst bench with one burst of 20 mV and no
identical-digit runs (``benches/burst.py --single``), with the drawn core extracted.

20 mV bursts at tt, stopped after 23 of 64 runs (superseded)
--------------------------------------------------------------

Made by ``python3 benches/sweep.py --corners tt,ss_hot --jobs 7 --record doc/sweeps.rst``,
stopped by hand after 23 runs, all at tt. The runs used the extracted core before la_input's
peaking cap was retuned, the earlier runs with the first join of the extracted fingers and the
later ones with the second, so they describe the design only roughly and no state was chosen
from them. They are kept because they show the spread over start states: the positive bursts
settled in 22.2 to 33.3 ns and the negative ones in 16.7 to 22.4 ns. The states 0x1a, 0x1b, 0x2e
and 0x76, and the negative burst of 0x09, were not run.

.. list-table::
   :header-rows: 1

   * - State
     - Sign
     - settle_ns
     - at_bw_mv
   * - 0x01
     - neg
     - 18.87
     - +0.223
   * - 0x01
     - pos
     - 24.13
     - +0.022
   * - 0x03
     - neg
     - 18.34
     - -0.095
   * - 0x03
     - pos
     - 23.48
     - -0.289
   * - 0x05
     - neg
     - 17.76
     - -0.170
   * - 0x05
     - pos
     - 22.85
     - -0.367
   * - 0x07
     - neg
     - 21.88
     - -0.306
   * - 0x07
     - pos
     - 30.60
     - -0.513
   * - 0x09
     - pos
     - 29.93
     - -0.077
   * - 0x0f
     - neg
     - 17.30
     - -0.281
   * - 0x0f
     - pos
     - 22.21
     - -0.482
   * - 0x11
     - neg
     - 17.30
     - -0.473
   * - 0x11
     - pos
     - 33.34
     - -0.681
   * - 0x2d
     - neg
     - 20.56
     - +0.529
   * - 0x2d
     - pos
     - 28.73
     - +0.308
   * - 0x33
     - neg
     - 17.24
     - -0.451
   * - 0x33
     - pos
     - 32.76
     - -0.660
   * - 0x54
     - neg
     - 16.66
     - -0.742
   * - 0x54
     - pos
     - 32.04
     - -0.946
   * - 0x7d
     - neg
     - 22.36
     - -0.718
   * - 0x7d
     - pos
     - 31.30
     - -0.921
   * - 0x7f
     - neg
     - 19.44
     - +0.386
   * - 0x7f
     - pos
     - 24.78
     - +0.181

Crossed corners
---------------

Each block bench ran once at the crossings that the specification's ranges allow, on the
schematic: ss at 2.625 V and -40 C (ss_hv_cold), ff at 2.375 V at 85 C (ff_lv_hot) and at -40 C
(ff_lv_cold), ss transistors with best-case passives at 2.375 V and -40 C (ss_bcs_cold), and ff
transistors with worst-case passives at 2.625 V and 85 C (ff_wcs_hot). The benches were ls,
startup, bias_loop, int_gm, int_cmfb, int_tau, int_start, int_boost, headroom, offset_dc (no
mismatch), ac, loop and power. doc/crossings.md holds the whole table. These runs came before the
clear switch was widened, the boost's detector was kept biased in payload and the fast cell's
bias chain was doubled (commits 725f51e and 4a7296c), and were not repeated after them. 27 rows
are met at every crossing. These miss, and are listed here rather than kept as rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Reason
   * - gm_linearity (30 % at most)
     - 38.4 %
     - ff_lv_cold; 36.8 % at ss_bcs_cold
     - The fast cell's tail is set for 0.3 V of sense swing at the locked corners. At 2.375 V and
       -40 C its pair loses headroom at the swing's ends. The loop still acquires, because the
       limited output is never that far from the common mode for long, but the cell compresses.
   * - fast_cell_ramp (5 to 12 ns)
     - 4.93 ns
     - ss_bcs_cold
     - The ramp is an rppd and cmim RC, so best-case passives make it fast.
   * - integrator_fast_on (10 ns at most)
     - 13.8 ns
     - ss_hv_cold
     - The same cause as at the locked corners, listed in signoff/pending.
   * - active_power, power_down_current
     - no value
     - ss_hv_cold, ff_lv_cold, ss_bcs_cold
     - The power deck stopped at 1.7 ns with 'timestep too small' in the input pair at the three
       cold crossings. Its TIA source held the input common mode while the supplies ramped. The deck
       now ramps it with the supplies (see Power deck at power-up in doc/failures.rst), but it was
       not rerun at these crossings.

20 mV bursts over PRBS7 start states (extracted core where drawn)
------------------------------------------------------------

Made by ``python3 benches/sweep.py --corners ss_hot --jobs 8 --record doc/sweeps.rst``. It ran
before the clear switch, the boost and the fast cell's bias chain were changed (commits 725f51e
and 4a7296c), and was not repeated after them, so the burst bench's state comes from the earlier
design.

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Sign
     - settle_ns
     - at_bw_mv
   * - ss_hot
     - 0x01
     - neg
     - 19.03
     - +0.590
   * - ss_hot
     - 0x01
     - pos
     - 24.03
     - -0.313
   * - ss_hot
     - 0x03
     - neg
     - 18.18
     - +0.382
   * - ss_hot
     - 0x03
     - pos
     - 23.27
     - -0.513
   * - ss_hot
     - 0x05
     - neg
     - 12.07
     - +0.316
   * - ss_hot
     - 0x05
     - pos
     - 22.68
     - -0.573
   * - ss_hot
     - 0x07
     - neg
     - 12.31
     - +0.124
   * - ss_hot
     - 0x07
     - pos
     - 31.16
     - -0.771
   * - ss_hot
     - 0x09
     - neg
     - 12.27
     - +0.399
   * - ss_hot
     - 0x09
     - pos
     - 30.53
     - -0.511
   * - ss_hot
     - 0x0f
     - neg
     - 12.10
     - +0.214
   * - ss_hot
     - 0x0f
     - pos
     - 34.15
     - -0.673
   * - ss_hot
     - 0x11
     - neg
     - 12.19
     - +0.078
   * - ss_hot
     - 0x11
     - pos
     - 33.73
     - -0.815
   * - ss_hot
     - 0x1a
     - neg
     - 12.75
     - +0.678
   * - ss_hot
     - 0x1a
     - pos
     - 27.89
     - -0.228
   * - ss_hot
     - 0x1b
     - neg
     - 12.49
     - +0.558
   * - ss_hot
     - 0x1b
     - pos
     - 29.89
     - -0.358
   * - ss_hot
     - 0x2d
     - neg
     - 12.67
     - +0.647
   * - ss_hot
     - 0x2d
     - pos
     - 29.24
     - -0.267
   * - ss_hot
     - 0x2e
     - neg
     - 12.66
     - +0.493
   * - ss_hot
     - 0x2e
     - pos
     - 27.22
     - -0.414
   * - ss_hot
     - 0x33
     - neg
     - 12.30
     - +0.070
   * - ss_hot
     - 0x33
     - pos
     - 33.16
     - -0.820
   * - ss_hot
     - 0x54
     - neg
     - 12.49
     - -0.158
   * - ss_hot
     - 0x54
     - pos
     - 32.51
     - -1.043
   * - ss_hot
     - 0x76
     - neg
     - 12.71
     - +0.700
   * - ss_hot
     - 0x76
     - pos
     - 28.57
     - -0.211
   * - ss_hot
     - 0x7d
     - neg
     - 12.46
     - -0.144
   * - ss_hot
     - 0x7d
     - pos
     - 31.83
     - -1.031
   * - ss_hot
     - 0x7f
     - neg
     - 19.08
     - +0.679
   * - ss_hot
     - 0x7f
     - pos
     - 24.83
     - -0.229

Worst at ss_hot: state 0x0f, pos, 34.15 ns. The burst bench sends this state. In these runs the
burst started 161 ns after pd falls, before the bench's first-burst delay was lengthened to 238 ns
because the supply current was still rising.
