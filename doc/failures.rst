Design failures
===============

Each entry is a failure met while the circuits were designed, with its cause and the fix that
went in. Figures name the bench and corner that showed them; every run was on the schematic.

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
