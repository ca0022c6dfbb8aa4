Thermal memory
==============

While a burst's offset limits the chain, the driven side of each limiting pair carries its whole
tail and its partner none. The two junctions part by several kelvin, and after the offset loop
reaches its null their VBE difference recovers with the HBTs' thermal time constant. The loop
follows that recovery as if it were input offset, so the residual that the fast window leaves
holds part of it. A run of identical digits heats the stages the same way and moves the decision
threshold. The tables below give what the runs of this design measured. The design failures
record the cuts that were tried.

Attribution in a burst
----------------------

The 31.05 mV burst (20 mV plus the chain's 3-sigma offset) at ss_hot, PRBS7 state 0x0f, positive
sign, with the core extracted. In each run the named stages used a scratch copy of the extracted
la_gain under a second name with selft=0 on every npn13G2 instance, and nothing else changed:

.. code-block:: sh

   sed -e 's/^\.subckt la_gain /.subckt la_gain_cool /' -e 's/^\.ends la_gain$/.ends la_gain_cool/' \
       -e '/^[Xx][^ ]* .* npn13[gG]2 /s/$/ selft=0/' build/merged/la_gain.spice > la_gain_cool.spice
   # include la_gain_cool.spice in circuits/semburst.spice and name it on Xgain1, Xgain2 or both
   signoff sim signoff/sweeps/sweep.toml burst_single --corner ss_hot \
       -D state=0x0f -D sign=pos -D offset=31.05

.. list-table::
   :header-rows: 1

   * - Without self-heating
     - settle_pos_ns
     - Residual when bw_switch falls (mV)
     - At the window's end (mV)
   * - none (as designed)
     - none in the window
     - -1.828
     - -1.046
   * - g1
     - 51.34
     - -1.317
     - -0.906
   * - g2
     - 50.81
     - -1.302
     - -0.903
   * - g1 and g2
     - 34.92
     - -0.776
     - -0.725

g1 and g2 each recover about half of the memory when bw_switch falls, and the two shares add.
Without self-heating in la_input alone, or in the driver and the bias alone, the same burst
still did not settle in its window (-1.96 mV and -1.73 mV when bw_switch fell), and without
self-heating in every HBT it settled in 34.9 ns (-0.74 mV). Those three runs come from the design
review of the drawn core (Design review, DR-22) and were not repeated here.

One npn13G2 at 1.5 V of VCE stepped from 1 mA to 0.2 mA at ss_hot was 12.0 mV from its final
VBE after 0.2 ns, 5.0 mV after 10 ns and 2.0 mV after 20 ns (a scratch deck of one device), so the
memory recovers with about 11 ns, not the 5 ns of the model card's product of thermal resistance
and capacitance.

The open chain, block by block
------------------------------

``make thermal`` runs the memory and threshold benches through signoff at one corner, then reruns
their decks with selft=0 on the HBTs of the named blocks (semburst/thermal.py). It writes
doc/thermal_ss_hot.rst. Its last run was made on this design with the core extracted, and three
of its fourteen runs
(g2 alone, and g1 with g2 in the threshold bench) failed to find their operating point and are
listed as failed.

In the memory bench at ss_hot, g1 carries most of the error where bw_switch would fall: 1.021 mV
as designed, 0.373 mV without g1's heating, 0.875 mV without the driver's, -0.052 mV without g1's
and g2's together, and 1.127 mV without la_input's, whose heating opposes the rest. In the
threshold bench the driver and g1 carry most of the shift at ss_hot: -0.987 mV as designed,
-0.677 mV without the driver's heating and -0.787 mV without g1's. At tt, in scratch runs of an
earlier version of the threshold bench, the shares were 0.43 mV for g2, 0.33 mV for the driver,
0.25 mV for g1 and 0.08 mV for la_input, out of -1.17 mV.

Memory and threshold benches
----------------------------

The memory bench holds the input at +-31.05 mV with the loop opened at vint, keeps the chain
limited for 50 ns, then steps vint from zero to its closed-loop map value and reads the
input-referred error 5 ns later and where bw_switch would fall, 15.8 ns after the step. The
threshold bench holds vint at its map value for +20 mV, sends PRBS7 and 128 ones, ramps the data
through the null, and subtracts the crossing of the same ramp after a lone one. Both are run by
``signoff sim signoff/semburst.toml memory threshold --corner tt,ss_cold,ss_hot,ff_hot`` on the
extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 ns after the step, + (mV)
     - memory_bw_mv
     - threshold_shift_mv
   * - tt
     - 2.249
     - 1.200
     - -1.182
   * - ss_cold
     - 2.134
     - 1.077
     - -1.156
   * - ss_hot
     - 2.087
     - 1.021
     - -0.987
   * - ff_hot
     - 2.255
     - 1.277
     - -1.207

Both rows miss: memory_thermal at every corner against 0.1 mV, and cid_threshold_shift at tt, ss_cold
and ff_hot against the specification's 1 mV. The threshold moves in the direction that favours
the run. cid_shift_mv of the burst bench reads vint through the DC map, so it shows the
integrator's drift only and cannot see this shift.
