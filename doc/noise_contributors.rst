Noise contributors
==================

Integrated output noise from 10 MHz to 6 GHz of each device, payload mode, tt, schematic, with the bench source and load resistors noiseless. Total 13792.6 uVrms at the output. Made by ``make noise-contributors``.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Output noise (uVrms)
     - Share of noise power
   * - ``n.xdut.xcore.xinput.xrl_n1.nr1``
     - rppd
     - 2915.6
     - 4.5 %
   * - ``n.xdut.xcore.xinput.xrl_n2.nr1``
     - rppd
     - 2915.6
     - 4.5 %
   * - ``n.xdut.xcore.xinput.xrl_p1.nr1``
     - rppd
     - 2915.6
     - 4.5 %
   * - ``n.xdut.xcore.xinput.xrl_p2.nr1``
     - rppd
     - 2915.6
     - 4.5 %
   * - ``n.xdut.xcore.xinput.xm_tail_injn.nsg13_hv_nmos``
     - hv NMOS
     - 2740.1
     - 3.9 %
   * - ``n.xdut.xcore.xinput.xm_tail_injp.nsg13_hv_nmos``
     - hv NMOS
     - 2740.1
     - 3.9 %
   * - ``n.xdut.xcore.xinput.xre_p1.nr1``
     - rppd
     - 2617.2
     - 3.6 %
   * - ``n.xdut.xcore.xinput.xre_p2.nr1``
     - rppd
     - 2617.2
     - 3.6 %
   * - ``n.xdut.xcore.xinput.xre_p3.nr1``
     - rppd
     - 2617.2
     - 3.6 %
   * - ``n.xdut.xcore.xinput.xre_p4.nr1``
     - rppd
     - 2617.2
     - 3.6 %
   * - ``n.xdut.xcore.xinput.xre_n1.nr1``
     - rppd
     - 2617.2
     - 3.6 %
   * - ``n.xdut.xcore.xinput.xre_n2.nr1``
     - rppd
     - 2617.2
     - 3.6 %

Share of the output noise power by device kind: rppd 56.7 %, npn13G2 32.2 %, hv NMOS 11.2 %, other 0.0 %, hv PMOS 0.0 %.
