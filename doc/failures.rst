Design failures
===============

Each entry is a failure met while the circuits were designed, with its cause and the fix that
went in. Figures name the bench and corner that showed them, and the schematic unless the entry
names the extracted core.

Signal chain
------------

Gain-stage loads too large
  With 130 to 180 ohm gain-stage loads, the follower VCE at ss_cold was 1445 mV, over the
  1.4 V limit for a high-impedance base, and g2's off device reached 2064 mV (chain_dc,
  ss_cold). The loads are now 110 ohm, and the emitter degeneration dropped to 2.5 ohm to keep
  the stage gain.

Input-stage load pole
  The chain bandwidth was 6.5 GHz at tt (chain_ac), limited by the input stage's load pole.
  A 150 fF cmim between the input pair's emitters now peaks the stage and cancels it.

Mirror finger widths
  Reference fingers of 5 um against tail fingers of 10 um gave 11 % more driver current than
  the ratio (chain_dc, tt). Every tail now uses its reference's finger width.

Injection pair too narrow
  At 16 um the injection pair's tail margin was 14 mV at ss_hot (chain_dc). It is 40 um wide now.

Plain diode reference against a low-VDS tail
  A diode reference at about 0.8 V against a g2 or driver tail at 0.25 V VDS gave 20 % less tail
  current than the ratio. The reference drain now sits below its gate through an 8 kohm rppd,
  so the reference works at the tail's VDS (DR-1).

Driver degeneration below the kit minimum
  The driver's RE was drawn at l = 0.44 um, below the rppd minimum of 0.5 um. It was resized.

Bias and level shifter
----------------------

Slow start-up kick
  The first start-up circuit kicked the bandgap voltage node from a weak detector, so the gate
  line had to slew down from vcc and wake-up took 150 ns (startup, tt). The kick now acts on the
  gate line itself.

Start-up overshoot
  A full-strength kick to vss overshot every reference by a factor of 4 to 8 (startup, tt). The
  kick now pulls the gate line to a degenerated replica level near the final current, and the
  output stage and constant outputs carry about 0.13 V of degeneration. The overshoot left is
  8 to 24 % for about 10 ns, while clear is still held.

False half-on state on the supply ramp
  Detecting start-up on the constant-current gate line left the constant output at 20 uA with the
  HBTs off and the gain node floating (startup, ss_cold). The detector now watches the PTAT line.

Kick switch lost by body effect
  An NMOS kick switch stopped conducting near the replica level because of body effect. It is a
  PMOS now.

Loop-break switch in the gate line
  A pd-gated PMOS tried as a loop-break point could not pass below about 1 V, and the core stuck
  at 42 uA at ss_cold. It was dropped, and the loop bench opens a series rsil strap instead.

Loop bench replica
  The replica load in the bandgap loop bench first shared the supply resistor and had a floating
  gain node, which gave a loop gain of the wrong sign. The replica now has its own supply and its
  gain node is held at AC ground.

Slow wake tail at ss_cold
  The last percent of the wake-up at ss_cold was set by the bandgap loop bandwidth and took about
  60 ns. The compensation cmim was cut from 20 x 20 um to 12 x 12 um, and the margin stays above
  65 degrees (bias_loop, every corner).

Level shifter keepers drew static current
  Always-on keepers drew static current in one state. The keeper is now switched by a detector
  that sees vddl absent.

Offset integrator
-----------------

Gm pair driving vint directly
  At ff_hot the sense common mode of 2.3 V put the NMOS pair's sources above vint's 1.6 V, so
  the pair could not stay saturated with its drains on vint (int_gm, ff_hot). Both cells are
  folded cascodes now, which costs the fold currents.

Fast common-mode loop rang
  The fast CMFB loop had a unity-gain frequency of 70 MHz, above the pole of its trim mirror, and
  a 2 uA common-mode step overshot by 115 % (int_cmfb, tt). A 1 pF cmim on each vint side, a
  shorter trim mirror and narrow sense devices bring the margin to 68 degrees or more. C_I was
  cut to 9.5 pF to keep 10 pF in all.

vint common mode jumped when bw_switch fell
  vint common mode moved from 1.57 V to 1.96 V when the fast cell ramped off, and stayed above
  1.7 V for more than 300 ns, because the fold bias lagged the directly ramped tail (int_gm, tt).
  The tail, sinks and fast CMFB tail now follow the fold bias through an NMOS mirror, and weak
  switched pull-ups finish turning the fast bias lines off.

Ramp drew its charge from ib_gm
  Ramping the fast cell on pulled ib_gm down by 0.13 V and the slow tail by 29 %. The ramp now
  charges from its own line.

Degeneration larger than drawn
  Body effect in the hv NMOS pairs made the degeneration act about 1.35 times larger than drawn,
  and Gm came out 25 % low. The degeneration resistors were resized.

Payload offset of the slow cell
  The slow cell's offset sigma was 3.0 mV at the sense point, 2 mV of it from 5u/0.5u cascodes,
  against 0.3 mV predicted from a threshold shift. The cascodes are 20u/2u now. The cause of the
  difference between the estimate and the Monte Carlo run was not found.

Integrator started in hundreds of nanoseconds
  The first whole-macro transient from power-up (burst, tt) showed vint common mode near 0.2 V for
  over 300 ns, so the injection pair was off and the offset loop did nothing. Microamp divider
  strings and diodes drove about 1 pF of cascode gates and 3 pF of long fold gates. The bias lines
  are now low-impedance mirror stacks of ib_gm, the slow devices are shorter, and a common-mode
  boost acts while bw_switch is high and vint is far below its reference. The lines settle in
  45 to 60 ns (int_start, every corner).

Integrator start-up once drawn
  With the core extracted, int_start's start-up figure is 61.2 ns at ss_hot against 60 ns, and
  64.8 ns since the clear switch was made four times wider (int_start, extracted). On the
  schematic it is 54.9 ns there. The last line to settle is vint's common mode. It probably
  follows the fast common-mode loop, whose tail hangs on the end of the fast cell's serial bias
  chain (nbias_fast settles at 59.9 ns). A trial that held vint at vss until enable_b fell, so that the
  start boost lifted it from below, gave 57.7 ns against 54.9 ns at ss_hot and 47.9 ns against
  50.9 ns at ff_hot (int_start, schematic), and was not taken. The faster bias chain made for the
  restart brought the figure to 61.6 ns at ss_hot and 61.9 ns at ff_hot (int_start, extracted).

Integrator strings drew current in power-down
  The divider strings stayed on in power-down, and the macro drew 7.2 uA at ff_hot (power). The
  reference string is now switched from ib_gm, and every other string is a mirror of ib_gm.

Slow pair sources after power-up
  The slow pair's sources charged only from the 8 uA slow folds, which took about 150 ns, and
  vint common mode jumped 20 mV when they arrived. Small followers now hold both pairs' sources.

Fast cell restart
  In payload mode the off fast pair pulled its fold nodes to 0.2 V, and on a restart vint fell by
  0.9 V at ss_cold. The source followers hold the pair sources up.

Chain offset
  The open chain's own offset was 7.44 mV sigma and 24.05 mV at |mean| + 3 sigma (chain_offset,
  tt, 30 seeds, schematic), most of it the kit's per-instance HBT area spread. The input pair and
  both gain stages now use four single-emitter units a side, each with its own emitter resistor in
  the gain stages, which gives 3.68 mV sigma and 11.05 mV at |mean| + 3 sigma (same bench).

Large offsets at ss_cold and ss_hot
  A burst of 20 mV plus 24.1 mV (the chain's 3-sigma offset before the split) settled in 38.2 ns
  at tt and ff_hot, 41.7 ns at ss_cold, and not within its 60 ns window at ss_hot (burst,
  extracted core before the peaking cap was retuned). The boost is weakest at ss_hot (101 uA,
  int_boost), where its threshold is also highest. The burst now carries the chain's offset after
  the split, 11.05 mV.

Large offset at ss_hot
  With the chain's offset after the split, the burst of 31.05 mV settles in 34.5 to 35.6 ns at tt,
  ss_cold and ff_hot, but at ss_hot its residual leaves the fast window at -1.6 to -1.9 mV and
  then creeps back with the payload loop's time constant of about 300 ns (burst, extracted core).
  The residual is taken against the closed-loop DC map in payload mode. Scratch runs of that burst
  alone at ss_hot (extracted core) showed where the error comes from:

  - In the fast window the residual sits flat near -1.5 mV from 22 ns on, so it is an equilibrium
    of the fast loop with data, not the boost's overshoot decaying.
  - Without data the residual overshoots to -3.2 mV and is at -1.2 mV when bw_switch falls.
  - Over a 300 ns burst the payload residual is still -0.75 mV at the end with data and -0.34 mV
    without, so data moves the null by about 0.4 mV at ss_hot (0.15 mV at tt).
  - The closed-loop DC maps in the two modes differ by 1 % of vint at 30 mV. vint's common mode
    differs by mode, and the injection gain probably follows it. This was not run apart.

  Three attempts are recorded, each on that scratch burst at ss_hot:

  1. A faster boost filter (0.18 pF in place of 0.38 pF): the residual at the fall of bw_switch
     went from -1.81 mV to -1.64 mV, and the burst still did not settle within 50 ns.
  2. A longer fast window (fast_count 10 and 11 in place of 9): -1.81 mV and -0.93 mV when
     bw_switch falls, and neither settled within 50 ns, because the fall now comes after 40 ns.
  3. The clear switch and the boost changes made for the restart: -1.81 mV, not settled.

  The best figure is 49.9 ns (fast_count 11), against 40 ns. The limit is probably the fast loop's
  gain with data. The limited output's mean follows the residual with only part of the
  small-signal gain, and the residual without data decayed with about 10 ns in the fast window
  against a tau_fast of 4.5 ns.

Restart from the opposite offset
  A restart from +44.1 mV to -44.1 mV left 2.5 mV when bw_switch fell at tt and did not settle
  within 60 ns (burst, tt, extracted). One cycle of clear leaves about a fifth of the old
  correction on C_I, and the fast cell, whose bias is cut in payload, takes 13 ns to turn on
  (int_start).

  With the burst of 20 mV plus the chain's 3-sigma offset, the restart from +31.05 mV to
  -31.05 mV settled in 39.2 ns at ff_hot and 45.0 ns at tt and not within its 50 ns window at
  ss_cold and ss_hot (scratch deck of the burst bench's last two bursts, extracted core). At
  ss_hot three causes showed in its vint:

  1. The clear switch took vint only from 324 mV to 190 mV in its one cycle, a time constant of
     about 6 ns against 10 pF. It is now four times wider, and vint falls to under 40 mV at
     ss_hot in the same cycle.
  2. The boost's tail was switched by bw, so after a restart the boost needed about 10 ns before
     vint moved, while at a start from idle it is already running. Its detector now stays biased
     in payload, and only its outputs are held off there (a clamp on each pull gate and an open
     feed to each push mirror). vint then moves as soon as clear falls.
  3. The fast cell still starts cold (see Fast cell in payload).

  With the first two fixes the restart settles in 38.9 ns at ff_hot, 39.3 ns at tt and 43.5 ns at
  ss_cold, and still not within the window at ss_hot, where it ends at +1.5 mV (burst, extracted
  core). The third attempt, the fast cell kept biased in payload, brought ss_cold to 39.0 ns on
  the schematic but missed its own rows once drawn, and was not taken. A faster bias chain for
  the cut fast cell was taken, and gives 29.6 ns at ff_hot, 38.3 ns at tt and 42.2 ns at ss_cold
  (burst, extracted core; see Fast cell in payload). At ss_hot the residual when bw_switch falls
  is the large-offset burst's problem (see Large offset at ss_hot), so the row stays open with
  42.2 ns at ss_cold and no settling at ss_hot.

Fast cell in payload
  The fast cell's bias is cut in payload, so after a restart its tail reaches 90 % of final 17.4
  to 20.5 ns after bw rises (int_start, extracted), against the 10 ns of integrator_fast_on. Its
  lines come up one after the other (ramp gate, fold bias, NMOS bias, tail), each charged by a
  50 to 144 uA mirror.

  An attempt kept the fast cell biased in payload. Its tail was steered by a ramp from the pair
  into two switches that feed both fold nodes alike, and about 25 ns after bw fell the cascode
  drains moved from vint into resistor dumps. On the schematic every row of int_start, int_gm,
  int_tau, int_cmfb and loop held at the four corners, the tail was on 2.2 to 3.3 ns after bw
  rose, and the restart of the large offset settled in 39.0 ns at ss_cold against 42.6 ns before
  (scratch deck of the burst bench's last two bursts, ss_cold, schematic). Drawn and extracted,
  it missed three rows: the tail never held within 10 % after a restart (32.3 ns, the whole fast
  window, every corner), the ramp took 17.8 to 22.8 ns, and start-up took 75.9 ns at ss_hot
  (int_start and int_gm, extracted). The extracted netlist couples the switched tracks into the
  bias lines (41 fF from the output delay node to casn, 13 fF from bw to the steering reference).
  Between the ramp and the output switch the fold, sink and steering mismatch also drives vint
  with no Gm against it, which mismatch runs did not cover. The attempt was not taken into the
  core, which keeps the cut bias.

  A second attempt kept the cut bias and made its chain faster. The ramp replica, the fold bias
  feed and diode and the NMOS bias feed and diode now carry twice the current at the same
  current density, so each line charges twice as fast for the same voltages. With only that, the
  tail fell in 4.2 to 5.2 ns when bw fell, under the 5 ns of fast_cell_ramp, probably because the
  lines no longer lagged the ramp. With a 12.8k ramp resistor it still fell in 4.5 to 5.6 ns, and
  vint's common mode stepped by up to 157 mV at the fall (int_gm, schematic). The ramp resistor is now 36k in place of 8k and the fold gate delay 1.3k in place
  of 5k. Extracted, the tail is on 12.3 to 15.5 ns after bw rises (17.4 to 20.5 ns before), it
  falls in 8.3 to 10.4 ns, and start-up takes 54.3 to 61.9 ns (57.1 to 64.8 ns before) (int_start
  and int_gm, extracted). integrator_fast_on is still missed.

Null shift between the Gm cells
  The row mode_shift holds the 3-sigma shift of the null between preamble and payload at 0.1 mV.
  Four attempts are recorded, all on offset_dc at tt over 30 seeds:

  1. Both cells with the same pair geometry as separate instances (DR-8).
  2. The slow cell's cascodes at 20u/2u instead of 5u/0.5u, which cut its own offset (see
     Payload offset of the slow cell). With the first two steps the shift was 0.137 mV
     (schematic). Their separate effects were not measured.
  3. Both pairs split into four common-centroid quarters a side, as drawn: 0.165 mV (extracted
     core). The split changes nothing in the fold and sink devices, whose current mismatch over
     the slow cell's 6 uS probably sets most of the payload null.

  4. The fast cell's bias chain at twice the current, made for the restart (see Fast cell in
     payload), with its diodes twice as wide: 0.128 mV (extracted core). The residual offset at
     +20 mV fell from 0.149 mV to 0.098 mV with it.

  The best figure is 0.128 mV. Larger, more strongly degenerated slow folds and sinks are the
  next step.

Supply not up within the wake count
  At clear release, 73 ns after pd falls, the macro draws 16.7 mA of about 24 mA at ss_cold and
  its current still rises 44 % in 10 ns (wake, extracted). The chain's tail gate lines charge
  from 50 uA references through reference diodes of about 3 kohm. A trial with four times the
  reference current on the gain stages' lines settled the supply within 1 % in 96 ns instead of
  134 ns (scratch deck of the macro with bench control pins, ss_cold, schematic), which is still
  past the 64 ns wake count. The wake-up row was met at every corner all the same, because the loop
  acquired while the bias settled. With the wake precharge below, the current still grows by 0.8 %
  (ff_hot) to 4.8 % (ss_hot) over the last 10 ns of the wake count (wake, extracted), because each
  line's last 0.1 V or so is charged by its reference current through the reference diode.

Wake-up from the settled power-down state
  The wake bench first started only from a supply ramp. From the macro's power-down operating
  point, with pd falling 0.2 ns before the clock edge that samples it, the wake-up at ss_cold ended
  its 160 ns window at 2.05 mV and never came within 1 mV (wake, extracted). la_bias's PTAT lines
  come up about 30 ns after pd at ss_cold, and the gain stages' tail gate lines, 3 to 6 pF each
  by their gate area, then charge from 50 uA, so the macro drew about 19 mA when clear fell,
  against 26 mA once up (a copy of the wake deck with bias nodes saved, pd 25 ns in). The loop
  began to acquire late, the fast window closed about 2 mV short, and the payload loop could not
  remove that within the row. The start from a supply ramp passed in 111.0 ns, and why it passed
  was not examined. A wake precharge in la_bias now charges each line of the gain chain and the
  boost through a follower from vcc until a copy of its receiving reference sees the line within
  about 0.1 V of its level. Both starts then wake in 103.2 to 103.6 ns at every corner (wake,
  extracted), that is the 72 ns wake count and one acquisition. At -40 C with the tt and ff
  corners at 2.375 V and at 2.625 V they wake in 103.2 to 103.4 ns (wake, extracted, a run of
  `signoff sim signoff/semburst.toml wake --corner tt,ff_hot --at temp=-40 --at vdd=2.375,2.625`).

Acquisition boost overshoot
  The first acquisition boost pushed 3.5 times its excess current into vint, about 280 uA at tt.
  It turned off about 3 ns after the filtered output mean fell below its threshold, and a 20 mV
  burst overshot the null by 5.7 mV at 10 ns (scratch acquisition deck, tt, schematic, bench
  control edges). At about twice the excess (170 uA at tt, int_boost) the overshoot is 2.3 mV and
  the burst still settles in 25 ns on that deck.

Boost divider in power-down
  The boost's sense divider ran from each macro output to vss, and in power-down the outputs sit
  at vcc, so the macro drew 180 uA at tt and 207 uA at ff_hot with pd asserted (power,
  extracted). An NMOS switch driven by the level-shifted pd now opens each divider string.

Power deck at power-up
  With the core extracted the power deck stopped at 0.9 ns with 'timestep too small' in the input
  pair (power, tt), as the channel decks once did. Its TIA common mode now ramps with the
  supplies, and its data starts after the ramp.

Active power read before the macro was up
  The power deck averaged from 110 to 135 ns after its supply ramp, while the macro's current was
  still rising, and read 70.2 mW at tt (power, extracted). A 600 ns run of the deck with pd held
  low read 64.0 mW over 100 to 125 ns and 77.8 mW from 200 ns on at tt, and from 225 ns it was
  within 0.1 % of its value at 575 ns at tt, ss_cold and ss_hot (power, extracted). At ff_hot it
  still rose by 0.4 % over that time. The mean is now taken from 225 to
  250 ns, pd rises at 250 ns, and the power-down current is read 180 ns later, as before. With
  the wake precharge in la_bias the deck reads 78.2 mW at tt and 1.66 uA at ff_hot (power,
  extracted).

Preamble margin without the wire-load estimates
  With the Cw_ estimates gone from the split blocks, the preamble loop margin fell to 59.6 degrees
  at ff_hot (loop, schematic). The sense low-pass now sits near 400 MHz (0.35 kohm), which gives
  66.6 degrees at ff_hot and 74 degrees at tt (loop, schematic). The filtering it gave up did
  little, because the Gm cells are linear over the whole limited swing.

Drawn core
----------

Extracted operating points stalled
  Magic extracts each rppd body as a node tied only by capacitance, so the extracted operating
  points went through gmin stepping and the closed-loop DC map of the burst bench took over
  eight minutes (burst, tt, extracted). Every deck of the macro configuration now runs with a
  1 Tohm shunt on each node.

Extracted transients five times slower
  Magic's netlist has one PSP instance a finger, 1124 devices in the three drawn blocks against
  about 300 in their schematics, and 11957 circuit equations against 3655. One closed-loop
  operating point took 21.9 s against 4.2 s on the schematic (offset_dc, tt). make extracted now
  joins each device's fingers (python -m semburst.fingers), and signoff matches that netlist to the
  schematic and to Magic's capacitance. The same operating point takes 8.1 s.

Joined fingers changed the drain capacitance
  The first join wrote each device as one PSP instance with ng fingers. The chain bandwidth with
  the extracted gain stages fell from 7.58 GHz (Magic's netlist) to 6.59 GHz (ac, tt), because
  PSP models a 60-finger follower tail with 131 fF at its drain at 1 GHz against 108 fF for 60
  single fingers. The join now writes one finger with a multiplier, which gives 7.58 GHz exactly.

Chain bandwidth after extraction
  With the core extracted the chain reached 4.95 GHz at ss_hot against 8.06 GHz on the schematic
  (ac). la_input alone cost the most, through 13 fF between its outp and outn buses, which the
  stage's gain multiplies. Its emitter peaking cap was tuned for the schematic's wire estimates.
  At 290 fF (14 x 14 um) it gives 8.74 GHz at ss_hot and 9.93 GHz at tt, extracted, with no peak
  above the midband gain (ac).

Gain stage bandwidth after extraction
  The extracted la_gain stage reached 16.3 GHz at ss_hot against 23.5 GHz on its schematic
  (core_gain). Most of the loss is the coupling of the output runs to the poly of the 300 um
  follower tails. The Metal2 on the tails' source strips was removed and the buses narrowed,
  which halved the output capacitance to vss.

Thermal memory
--------------

Self-heating memory of the gain stages
  While a burst's offset limits the chain, the driven side of each limiting pair carries the
  whole tail and its partner none, so their junctions part by several kelvin and the VBE
  difference recovers slowly after the loop reaches its null. The loop tracks it as input offset,
  and the 31.05 mV burst ended its fast window at -1.83 mV and never settled in its window
  (burst_single, ss_hot, PRBS7 state 0x0f, extracted). With selft=0 on g1 alone it left -1.32 mV,
  on g2 alone -1.30 mV and on both -0.78 mV (scratch copies of the extracted la_gain), so the two
  stages carry about equal shares and la_input, the driver and the bias almost none. The memory
  recovers more slowly than the kit's 5 ns: one npn13G2 stepped from 1 mA to 0.2 mA at 1.5 V
  was 12.0 mV from its final VBE after 0.2 ns, 5.0 mV after 10 ns and 2.0 mV after 20 ns
  (scratch deck, ss_hot), about 11 ns. The memory bench holds the open chain at +-31.05 mV and
  steps vint to its map value, and its first version read 1.25 mV (tt) to 1.06 mV (ss_hot) where
  bw_switch would fall (memory, extracted). Three cuts were tried, none taken (open chain at ss_hot with la_gain or la_input as
  schematics, error 5 ns and 14 ns after the vint step, DC gain):

  1. Eight units a side in la_gain at 0.25 mA each: 1.43 to 0.71 mV and 0.79 to 0.37 mV, but
     la_gain fell from 23.5 to 15.1 GHz and the chain from 13.5 to 5.96 GHz (core_gain and ac,
     ss_hot), and the preamble margin to 53 degrees at ff_hot (loop). The extra collector and
     base capacitance of the kit's fixed cell costs more bandwidth than the stage has.
  2. More gain ahead of g1: la_input's degeneration halved, la_gain's raised to keep the chain's
     gain, and la_input's peaking cap doubled: 1.43 to 1.07 mV and 0.79 to 0.56 mV, and the
     31.05 mV burst's residual when bw_switch falls from -1.79 to -1.17 mV (burst_single, ss_hot,
     schematic). Its residual at the window's end went from -1.07 to -1.71 mV, and the chain
     fell to 11.1 GHz (ac, ss_hot, schematic). The cause of the larger end residual was not
     measured.
  3. A faster acquisition, with the boost's push and pull mirrors doubled: the 31.05 mV burst
     left -2.23 mV when bw_switch fell against -1.83 mV, and -1.11 mV at its window's end against
     -1.05 mV (burst_single, ss_hot, extracted). The faster slew overshoots further into the
     thermal offset.

  The memory follows the current per emitter and the VCE of the limiting pairs (g1 about 0.9 V,
  g2 about 1.5 V). A cascode would cut it, but g1's bases sit one load drop below vcc and the
  input pair's collector-base voltage is only 65 mV at ss_hot (headroom), so g1's input cannot
  move down to make room. memory_thermal stays pending.

Threshold shift after identical digits
  The threshold bench (loop open, vint at its map value for +20 mV, a ramp through the null after
  128 ones against one after a lone one) read -1.17 mV at tt and -0.98 to -1.20 mV over the
  corners, against the specification's 1 mV, in the direction that favours the run (threshold,
  extracted). With selft=0 block by block it read -0.84 mV without the driver's heating, -0.92 mV
  without g1's, -0.74 mV without g2's and -1.09 mV without la_input's (threshold, tt, scratch
  copies). The driver's pair switches its whole 12 mA at about 1.6 V of VCE. A cascode on it,
  with its base near 0.4 V below vcc (taken from the output common mode through 3 kohm a side and
  pulled down by 20 kohm to the tail) and twelve emitters in the pair, gave -0.76 to -0.97 mV at
  every corner (threshold, extracted), and restarted the ss_cold burst in 39.3 ns against 42.2 ns
  (burst, extracted). It was not taken, because the macro's operating points then failed in
  offset_dc (28 of 30 samples at tt), loop (ss_cold), noise (tt) and model_fit (tt), with
  'timestep too small' in ngspice's transient operating point. A ramp of the supplies inside that
  operating point (optran with a 1 us ramp) solved offset_dc and loop at tt and ss_cold, but the
  whole set of rows was not rerun with it. The preamble margin fell from 72.5 to 69.0 degrees at
  tt with the cascode (loop, extracted), and ff_hot was not run. cid_threshold_shift stays pending
  with -1.18 mV (tt), -1.16 mV (ss_cold), -0.99 mV (ss_hot) and -1.21 mV (ff_hot) (threshold,
  extracted). That row first read the burst bench's cid_shift_mv, which reads vint through the DC
  map and so counts the integrator's drift only, and it was given as met at 0.155 mV (burst,
  ff_hot, extracted). It now reads the threshold bench.

Open-chain operating points
  The memory and threshold benches first found their states from a bare operating point at the
  offset and from operating points of the open chain. With the cascoded driver above these failed
  to converge at one or two corners in each run. Each bench now finds vint's map value from a closed-loop sweep of the
  offset up from zero, and starts each transient fresh from the closed loop at zero offset, which
  opens 0.5 ns in. A transient at a relative tolerance of 1e-3 failed its operating point at
  ss_hot, so they run at 1e-4.

Null shift at large offsets, held back
  At a TIA offset of 31.05 mV the preamble null, read through the payload DC map as the burst
  bench reads vint, was 0.377 mV off at ss_hot and 0.005 to 0.022 mV at the other corners (an
  offset_dc version with the large offsets, extracted). The Gm cells' own null moved by only
  0.002 mV between the modes. The rest came from vint's common mode. Each common-mode loop of
  la_int_gm senses both sides with one pair against ref, so it follows the higher side. From zero
  offset to 31.05 mV the common mode fell by 102 mV in payload and by 38 mV in preamble, which left
  the modes 30 mV apart (1.381 V and 1.411 V). At ss_hot la_input's injection gain follows the
  common mode below about 1.55 V, because the injection tail on the low side goes into triode, and
  the null moved by 0.016 mV for each millivolt of common mode (scratch open-loop deck, ss_hot,
  extracted).

  A trial with one sense pair for each side in both common-mode loops, ref at 0.665 vcc in place
  of 0.641 vcc and the fast loop's sense devices at 8 um in place of 4 um, redrawn, passed the
  core sign-off and brought the shift to 0.003 to 0.018 mV at the four corners (offset_dc,
  extracted). The fast common-mode loop's margin fell to 64 to 67 degrees (int_cmfb, extracted),
  and 16 um sense devices took it to 58.9 degrees at ss_hot. One 31.05 mV burst at ss_hot then
  settled in 35.2 ns with -1.00 mV when bw_switch fell, against none in its window before
  (burst_single, state 0x0f, extracted). The data moved the fast loop's equilibrium by under
  0.11 mV at +-31.05 mV (scratch transient, ss_hot, extracted). The trial is not in this design,
  because the offset_dc version that measured it lost the loop's solution on 5 of 21 mismatch
  samples at tt, and neither the burst bench nor the whole sign-off was run with it.

Offset loop model
-----------------

Model agreement
  The model bench compares the settling of one 20 mV burst (the burst bench's first burst, its
  bits and its sequencer, started from the macro's operating point) with the model's, both taken
  from the residual averaged over one PRBS7 period. The model's acquisition follows the
  transistors to within about 1 mV up to 12 ns at every corner, but after it the averaged
  residual undershoots to -2.6 mV at tt against -1.0 mV on transistors, and settles in 25.5 ns
  against 12.0 ns. On transistors the undershoot at tt peaks at -0.95 mV, just inside the 1 mV
  band, so that a tenth of a millivolt more would move the figure from 12 ns to about 24 ns
  (DR-18). Three attempts are recorded (model bench, extracted core unless named):

  1. A thermal state driven by the limited output and fitted from one 40 mV open-loop step, and
     the boost driven by the Gm cells' sensed output: 114 % at tt (schematic).
  2. The boost driven through its own detector pole (88 MHz at tt, from .ac) with its lag, and
     the control level shifters' delay (0.82 ns at tt) on clear and bw_switch: 111 % at tt,
     133 % at ss_cold, 158 % at ss_hot and 1.0 % at ff_hot.
  3. The thermal drive taken from the chain's input error and saturating, fitted from a 10 mV
     and a 40 mV step: 112 % at tt, 144 % at ss_cold, 164 % at ss_hot and 1.8 % at ff_hot.

  The third is kept, because the two steps show that the drive saturates (a thermal level of
  4.5 mV reached at an input error of 13.5 mV at tt), and the second was closest. The open-loop
  memory is self-heating: with selft set to 0 on every npn13G2 the same step left no memory
  (scratch copy of the step deck, tt, schematic). The chain's gain is 60 at 1 MHz and 82 at
  200 MHz, so at small signal the self-heating lowers the gain, while after a large step it holds
  the output on the side it was driven to. One thermal state cannot hold both signs, and a
  second state with its own saturation, fitted from the AC run and both steps, is the next step.
  Without any thermal state the model undershoots to -1.5 mV at tt. model_agreement stays
  pending with 111 % as its best worst-corner figure.

Whole channel and benches
-------------------------

Whole run past its CPU budget
  With la_int_boost drawn, a wake-up assist in la_bias, a kicked turn-on of the fast cell and the
  model bench at four corners, a whole CI run took 37.5 minutes and 255 CPU-minutes against 180,
  and two operating points failed (offset_dc at tt, mismatch sample 27, and the model's block runs
  at ss_hot, both "timestep too small" in the transient operating point). By the wall time of its
  run folders, the burst bench took 70 minutes over four corners against 49 before, the model
  bench 39, wake 33, offset_dc 33 and power 20. Those circuit changes are held back from this
  design until the run fits its budget, and the model bench runs under make model only.

Burst bench past its time-out
  With the large-offset burst and the restart added, the burst transient ran over 860 ns and was
  stopped by the bench's 25-minute limit while the machine ran twice as many jobs as cores (burst,
  tt, schematic). The first burst now starts 238 ns after pd falls, the bursts follow each other
  after four cycles, the 20 mV bursts are judged over 80 ns and the large-offset bursts over 50 ns, and ngspice
  gets 38 minutes.

Sequencer counted two edges per clock
  In the first burst run (burst, tt) bw_switch stayed high for 4 cycles with fast_count at 9. The
  analog-to-digital bridge into Icarus had separate low and high thresholds, so every clock edge
  went 0 to X to 1, and Verilog takes both steps as posedges. The bridge now has one threshold.

No operating point for the whole macro
  ngspice found the macro's operating point only by its transient method, and failed on 2 of 30
  mismatch samples (offset_dc, tt) and in every transient deck. The transient benches now start
  from zero state with the supplies ramped, which also shows start-up, and the DC and AC decks
  run the transient method with 10 ns steps over 5 us.

TIA source at half scale
  The first channel decks put the specified offset and swing on the open-circuit TIA source, so
  the input pins saw half of each. The bench source now swings twice the pin figure.

Input pair at power-up
  The wake bench stopped at 1 ns with 'timestep too small' in the input pair (wake, tt). The TIA
  source held its 1.7 V common mode while vcc was still near zero, so the pair's base-collector
  junctions were forward biased with self-heating on. The bench TIA now ramps its common mode
  with the supplies, as a TIA on the same supply would.

Small time steps at PWL corners
  With a print step of 20 ps, the jitter run stopped with 'timestep too small' at the first data
  corner (jitter, tt), while 40 ps ran. Only these two steps were tried. Every channel deck now uses 40 ps. The PWL
  corners still force time points at every data edge.

Offset loop margin at ff_hot
  The first whole sign-off run gave a preamble loop margin of 59.5 degrees at ff_hot (loop) and a
  preamble time constant of 4.53 ns at ss_hot (int_tau), both just outside their rows. The sense
  low-pass sat at 150 MHz, only two to three times above the loop's unity-gain frequency. The
  series sense resistors went from 0.95 kohm to 0.7 kohm, which moves the pole to about 200 MHz.
  The margin is now 63 degrees at ff_hot and the time constant 4.33 ns at ss_hot.
