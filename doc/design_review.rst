Design review
=============

The plan was reviewed before design work, and again by a second reading of the plan and the
specification. The tables below keep each fault that was shown, how it was fixed, and the test or
run that covers it now. Rows of the project's own configuration are named by their row name in
the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - At ss_cold an EF plus a CML pair leaves about 0.15 V for the tails of g2 and the driver,
       so a plain hv NMOS tail falls into triode.
     - high
     - The input stage drives g1 directly. The g2 and driver tails are wide, and their references
       work at the tail's VDS through an 8 kohm rppd between gate and drain.
     - headroom bench, row tail_margin (50 mV or more) at every corner
   * - DR-2
     - settle_ns counted the identical-digit runs, so it read the end of a run.
     - high
     - settle_ns is judged inside a PRBS7-only window (80 ns in the burst bench), and the runs
       follow it.
       cid_shift_mv is taken from the residual at the start of each run.
     - burst bench structure, tests/test_measure.py (late excursion outside the window)
   * - DR-3
     - Remainder, frozen ripple, kick and static residual added to 1.0 to 1.2 mV at 30 to 40 ns.
     - high
     - Sensing at outp/outn, tau_fast under 4.5 ns, fast_count 9, a ramped fast cell and
       tau_slow of 150 ns or more.
     - burst_settling at every corner; the burst bench prints the residual at the fall of
       bw_switch (at_bw_mv); rows tau_fast and tau_slow
   * - DR-4
     - An HBT injection pair loaded vint through its base current, so T0 fell to 17 at ss_hot.
     - high
     - The injection pair is hv NMOS, and every load on vint counts in R_vint.
     - rows static_residual and r_vint (10 Mohm or more) at every corner
   * - DR-5
     - The driver's HBTs sat outside the loop, so their mismatch broke the residual budget.
     - high
     - The integrator senses outp/outn through series rppd, and every matched device is its own
       instance.
     - residual_offset (30 seeds)
   * - DR-6
     - Taking the larger of the two polarities per seed turned the finite-gain term into spread.
     - medium
     - residual_mv is the residual at +20 mV; residual_neg_mv stands beside it.
     - offset_dc bench, row residual_offset_negative
   * - DR-7
     - The fast Gm cell slewed over the sense swing.
     - medium
     - Each cell's tail is at least 2 Gm times 0.3 V.
     - int_gm bench, row gm_linearity
   * - DR-8
     - The null moves when the fast cell turns off.
     - medium
     - The two cells use the same pair geometry as separate instances. The shift is 0.137 mV at
       3 sigma (offset_dc, tt, 30 seeds, schematic) against 0.1 mV, so the row is still open.
     - offset_dc bench, row mode_shift (30 seeds), listed in signoff/pending
   * - DR-9
     - A start during the wake count survived a pd cycle, and a start with burst_reset was
       dropped.
     - medium
     - pd clears the pending start, and a start during a burst or with burst_reset restarts the
       sequence.
     - tests/burst_seq_tb.sv (seq_bench), with fast_count and wake_count at 0 and 31
   * - DR-10
     - Without vddl the level shifter kept whatever state mismatch gave it.
     - medium
     - A detector of vddl absence switches a keeper that asserts y.
     - ls bench, row level_shifter_no_vddl, which also catches the planted fault with the keeper
       on nreset
   * - DR-11
     - Self-heating adds a pole near tau_fast, against the 10 % model agreement row.
     - medium
     - High-dissipation HBTs use Nx of 4 or more. The model carries a thermal state fitted from
       two open-loop offset steps, whose memory is self-heating (the same step with selft set to 0
       showed none).
     - model_agreement row, pending
   * - DR-12
     - A PTAT driver tail left 310 to 390 mVpp at ss_cold.
     - medium
     - The driver's tail comes from the temperature-constant reference.
     - output_swing at every corner, headroom bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The chain's own mismatch offset, about 12 mV at 3 sigma, adds to the burst's 20 mV, and no
       row settles a burst with it.
     - high
     - The burst bench runs a burst of 20 mV plus the chain's 3-sigma offset. See DR-14.
     - row burst_large_offset
   * - 2
     - A burst_start held for more than one cycle restarted the sequence every cycle.
     - medium
     - burst_start counts on its rising edge, detected without added latency.
     - tests/burst_seq_tb.sv: starts held for 8 cycles, a whole burst and through wake-up, which
       also catch the planted fault that takes burst_start as a level
   * - 3
     - Data of 10 mVpp compresses the chain, so the loop gain near zero offset drops.
     - medium
     - The burst bench runs the transistor chain with PRBS7 data, so the settling figure contains
       the compression. The worst corner settles in 37.5 ns (burst, ff_hot, schematic).
     - burst_settling at every corner
   * - 4
     - A start given together with a late pd release was lost.
     - medium
     - pd passes a two-flop synchroniser, and a start seen in the last three cycles before pd is
       seen low becomes pending.
     - tests/burst_seq_tb.sv: pd edge swept across a clock period in 200 ps steps
   * - 5
     - Stability of the integrator's CMFB and of the bandgap loop was never shown.
     - medium
     - Both loops are broken and measured with their real loads.
     - rows cmfb_margin_fast, cmfb_margin_slow, cmfb_margin_clear and bandgap_margin

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-13
     - Settling depends on the PRBS7 phase, and one phase was judged.
     - high
     - make sweep runs 16 start states and both signs at tt and at the worst corner of
       burst_settling (now ss_hot), and the burst bench sends the worst state found.
     - doc/sweeps.rst; burst_settling with the worst state
   * - DR-14
     - The chain's own offset was in no burst, and 32 mV did not settle at ss_cold.
     - high
     - The input pair and both gain stages are single-emitter units, four a side, which averages
       the per-instance area spread. la_int_boost adds a dead-zone Gm behind its own low-pass that
       slews vint while the output mean is large. The burst bench runs 20 mV plus the chain's
       3-sigma offset. The row is met at tt, ss_cold and ff_hot and missed at ss_hot, where the
       fast window ends with the residual near -1.9 mV, so it is pending with three recorded
       attempts.
     - rows chain_offset (schematic configuration) and burst_large_offset, listed in
       signoff/pending
   * - DR-15
     - A restart could not settle within 40 ns of its BURST_START.
     - high
     - A restart now clears for one cycle and gives a full fast window. The clear switch empties
       C_I within that cycle, and the boost's detector stays biased in payload with only its
       outputs held off, so both act as soon as bw rises. The fast cell's bias is still cut in
       payload, and its bias chain at twice the current turns it on in 12 to 16 ns. A version
       that kept it biased met its rows on the schematic but not once drawn, and was not taken.
       The restart row is met at tt and ff_hot and missed at ss_cold (42.2 ns) and ss_hot.
     - tests/burst_seq_tb.sv (seq_bench); rows burst_restart and integrator_fast_on, listed in
       signoff/pending
   * - DR-16
     - The burst row's first burst was a wake-up at ss_cold.
     - medium
     - The first burst starts 238 ns after pd falls, and the burst bench prints the supply current
       before it and its creep (row burst_after_wake). The wake bench prints the supply current's settling and creep over
       the wake count. The chain's bias lines are not up within the 20-cycle wake count, so those
       rows are pending.
     - burst bench, row burst_after_wake; wake bench, rows supply_wake and supply_creep, listed
       in signoff/pending
   * - DR-17
     - Benches that read device internals break once the core is drawn.
     - high
     - la_int_gm has common-mode sense ports, joined to vint in the macro, so int_cmfb breaks the
       loop outside the cell. The headroom rows are judged in the schematic configuration.
     - the macro configuration with the layout keys in; signoff/schematic.toml
   * - DR-18
     - The model cannot match a last-exit settling time within 10 %.
     - high
     - The model bench takes both settling times from residuals averaged over one PRBS7 period,
       and prints the raw last exits and the wander of both beside them. The model still misses
       by 112 to 164 % at tt, ss_cold and ss_hot (see Model agreement in the failure notes).
     - model_agreement, listed in signoff/pending
   * - DR-19
     - CI grows past 30 minutes with the next stages.
     - medium
     - The large-offset and restart bursts run inside the burst transient. The channel
       transients run at a relative tolerance of 1e-3, the extracted core's fingers are joined
       into one device each, and the chain offset's samples run on the schematic. The model is
       a fit bench that runs at tt alone in CI and an agreement bench whose burst starts from the
       macro's operating point with a wake count of one. The agreement bench runs under make
       model and not in CI, because a CI run that held it and the next circuit changes took 255
       CPU-minutes. Each planted
       fault reruns one short row: model_tau_slow of the model_fit bench at tt for the missing C_I plates,
       level_shifter_no_vddl for the keeper and the sequencer bench for the start level.
     - the CI time in the README
   * - DR-20
     - A crossed-drain layout fault may pass as a pin swap.
     - medium
     - The layout fault leaves out the via between la_input's injection resistor and its source
       track, which changes the extracted topology.
     - the faults check of signoff/core.toml
   * - DR-21
     - The kit's fixed npn13G2 cell has one emitter.
     - medium
     - Every HBT of la_input and la_gain is written in the schematic as the single-emitter
       instances that the layout draws.
     - lvs of la_input and la_gain; residual_offset and chain_offset after the change

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-22
     - Self-heating doubles the settling time at the worst corner: the 31.05 mV burst did not
       settle in its window at ss_hot, and settled in 34.9 ns with selft=0 on every HBT.
     - high
     - Attributed to g1 and g2 in about equal shares (doc/thermal.rst). Three cuts of the memory
       were tried and none was taken (the failure notes, Thermal memory). A cascode on the gain
       stages does not fit, because g1's input sits one load drop below vcc and the input pair's
       collector-base voltage leaves no room to move it.
     - memory bench, row memory_thermal, listed in signoff/pending; burst_large_offset
   * - DR-23
     - The fast loop's null moves with the offset, -0.74 mV at 31.05 mV without self-heating.
     - medium
     - Measured in a trial: 0.377 mV at ss_hot, from vint's common mode, which each common-mode
       loop takes from the higher side, and under 0.11 mV from the data. A sense pair for each
       side brought it to 0.003 to 0.018 mV, but is held back until its bench holds on every
       mismatch sample (the failure notes, Null shift at large offsets, held back).
     - burst_large_offset, listed in signoff/pending
   * - DR-24
     - The locked model agreement row is not run in CI.
     - high
     - Not done in this design step. The model's thermal states come first.
     - model_agreement, listed in signoff/pending
   * - DR-25
     - CI's CPU time depends on the machine.
     - medium
     - The channel, power and block transients run on KLU, which took 23 % less CPU over a burst's
       data window with the same figures (burst_single, tt, three repeats). The README gives the
       CPU time of the run that lands.
     - the README's CI figures
   * - DR-26
     - Two VCE rows sit on their limits.
     - low
     - The gain stages did not change, so both rows stand as before: 1368 mV against 1400 mV and
       1964 mV against 2000 mV at ss_cold (headroom, schematic).
     - vce_high_impedance_base and vce_low_impedance_base
   * - DR-27
     - supply_wake prints the clear time when the supply has not settled.
     - low
     - Not changed in this design step.
     - supply_wake and supply_creep, listed in signoff/pending
   * - DR-28
     - The burst bench's PRBS7 state is not the worst.
     - medium
     - Not swept again in this design step.
     - doc/sweeps.rst; burst_settling
   * - DR-29
     - Self-heating moves the threshold after identical digits, and cid_shift_mv cannot see it.
     - high
     - The threshold bench measures it with the loop open: -0.99 to -1.21 mV (threshold,
       extracted). g2, the driver, g1 and la_input carry it, in that order. A cascoded driver met
       the row at every corner but left the macro's operating points unsolved, and was not taken
       (the failure notes, Thermal memory).
     - threshold bench, row cid_threshold_shift, listed in signoff/pending
   * - DR-30
     - The thermal budget did not fit inside the band.
     - high
     - One joint budget for the 31.05 mV burst: 0.6 mV, the thermal part 0.1 mV and the large-offset
       null 0.1 mV. The thermal part is about ten times over.
     - row memory_thermal; burst_large_offset
   * - DR-31
     - An open-loop input step measures la_input's memory, which a burst does not have.
     - medium
     - The memory bench holds the input at +-31.05 mV and steps vint from zero to its map value.
     - memory bench
   * - DR-32
     - A cascode cannot hold g1's pair near 0.5 V.
     - medium
     - No cascode on the gain stages. A cascode fits the driver, whose input sits two VBE below
       vcc, and was tried for the threshold shift (DR-29).
     - headroom rows
   * - DR-33
     - A CPU-minute figure cannot show that a 2-core machine finishes in time.
     - medium
     - Not measured in this design step.
     - the README's CI figures
   * - DR-34
     - Wake-up from the settled power-down state missed 150 ns at ss_cold, with the chain's bias
       lines still charging.
     - high
     - la_bias precharges each line of the chain and the boost until a copy of its reference
       sees it near its level.
     - wake bench, row wake_up_settled
