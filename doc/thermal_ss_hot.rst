.. Written by semburst/thermal.py: ``python3 -m semburst.thermal --corner ss_hot --record doc/thermal_ss_hot.rst``

.. list-table:: memory bench at ss_hot, selft=0 on the named blocks
   :header-rows: 1

   * - Without self-heating
     - 5 ns after the step, + (mV)
     - bw_switch, + (mV)
     - memory_bw_mv
   * - as designed
     - +2.087
     - +1.021
     - +1.021
   * - la_input
     - +2.264
     - +1.127
     - +1.127
   * - g1
     - +0.896
     - +0.373
     - +0.373
   * - g2
     - failed: memory g2: Error: Transient op failed, timestep too small
     -
     -
   * - g1 and g2
     - +0.013
     - -0.052
     - -0.052
   * - la_driver
     - +1.852
     - +0.875
     - +0.875
   * - every block
     - +0.022
     - +0.005
     - -0.005

.. list-table:: threshold bench at ss_hot, selft=0 on the named blocks
   :header-rows: 1

   * - Without self-heating
     - after the run (mV)
     - after a lone one (mV)
     - threshold_shift_mv
   * - as designed
     - -1.476
     - -0.489
     - -0.987
   * - la_input
     - -1.484
     - -0.537
     - -0.947
   * - g1
     - -1.267
     - -0.480
     - -0.787
   * - g2
     - failed: threshold g2: Error: Transient op failed, timestep too small
     -
     -
   * - g1 and g2
     - failed: threshold g1 and g2: Error: Transient op failed, timestep too small
     -
     -
   * - la_driver
     - -1.131
     - -0.454
     - -0.677
   * - every block
     - -0.555
     - -0.452
     - -0.103

3 of 14 runs failed and are listed above as failed.
