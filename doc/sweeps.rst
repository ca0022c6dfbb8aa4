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
