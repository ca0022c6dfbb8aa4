# SemBurstLimiter

SemBurstLimiter is a DC-coupled 10 Gb/s burst-mode limiting amplifier macro for the upstream
receiver of a PON optical line terminal, on IHP SG13G2. A feedback offset integrator senses the
output of the whole chain and injects a cancelling current at the input stage, so a new burst's
offset of up to 20 mV is removed within 40 ns. Its loop bandwidth is high during the preamble
(bw_switch high) and about sixty times lower during the payload, so that identical digits barely
move the decision threshold. While the output is limited by a large offset, an acquisition boost
with its own low-pass adds slew, and it is silent near the null, so the small-signal loop is left
alone. The macro powers down between bursts and wakes on its pd pin. A small synthesisable
sequencer on the 1.2 V supply releases the integrator at BURST_START and times the fast window.
The core (la_input, la_gain and la_int_gm) is drawn in Magic from the PDK's device generators and
signed off extracted.

```
             vint_p/n (injection, k = 0.1 V/V, hv NMOS pair)
        +--------------------------------------------------------+
        |                                                        |
inp --+-v-----------+   +---------+   +---------+   +-----------+ |
      | la_input    |-->| la_gain |-->| la_gain |-->| la_driver |-+-> outp/outn
inn --+ term+pair   |   |  (g1)   |   |  (g2)   |   | CML, 50 R |     100 ohm load
      +-------------+   +---------+   +---------+   +-----------+
                                             sense through series rppd
   bw_switch --[la_ls]--> la_int_gm (slow cell + ramped fast cell) <---+
                          la_int_boost (dead-zone Gm, own low-pass) <-+
   clear -----[la_ls]--> la_int_hold (C_I, clear switch) --> vint_p/n
   pd --------[la_ls]--> la_bias (bandgap, PTAT and constant references) --> every tail
   burst_seq (1.2 V, sg13g2_stdcell): clk, rst_n, pd, burst_start, burst_reset,
             fast_count, wake_count --> clear, bw_switch
```

## Results

Each figure is the worst over the corners that its row covers, from the whole sign-off run of
commit 7d3e702 in CI's form (`bash .ci/run` in a clean clone with an empty HOME), with la_input,
la_gain and la_int_gm extracted. Its three planted faults of signoff/semburst.toml and the layout
fault were all caught. doc/datasheet.md gives every row of that run, made by `make datasheet` in
the same clone. The corners are tt (2.5 V, 27 C), ss_cold (2.375 V, -40 C), ss_hot (2.375 V,
85 C) and ff_hot (2.625 V, 85 C).

| Figure | Limit | Result | Worst corner | Bench, source |
|---|---|---|---|---|
| Burst settling, worse of +20 mV and -20 mV | 40 ns max | 34.8 ns | ss_hot | burst, extracted |
| Payload bit errors, sequencer in the transient | 0 | 0 | every corner | burst, extracted |
| Wake-up from pd falling, from a supply ramp | 150 ns max | 103.6 ns | ss_hot | wake, extracted |
| Residual offset at DC, \|mean\| + 3 sigma, 30 seeds | 1 mV max | 0.089 mV | tt | offset_dc, extracted |
| Bandwidth, -3 dB | 6 GHz min | 8.74 GHz | ss_hot | ac, extracted |
| Midband gain | 32 dB min | 36.2 dB | ss_hot | ac, extracted |
| Output swing at bit centres | 400 mVpp min | 491 mVpp | ss_hot | burst, extracted |
| Threshold shift over 128 identical digits | 1 mV max | -1.21 mV, missed at tt, ss_cold and ff_hot | ff_hot | threshold, extracted |
| Active power, macro vcc and vddl | 130 mW max | 78.2 mW | tt | power, extracted |
| Power-down current | 10 uA max | 1.66 uA | ff_hot | power, extracted |
| Offset loop margin, preamble / payload | 60 deg min | 64.7 / 89.2 deg | ff_hot | loop, extracted |
| Bias start-up from a supply ramp | 1000 ns max | 86 ns | ss_cold | startup, schematic |
| Input noise, 10 MHz to 6 GHz (stretch) | 300 uVrms max | 198 uVrms | ss_hot | noise, extracted |
| Deterministic jitter, PRBS7 (stretch, devices silent) | 15 ps max | 2.9 ps | ff_hot | jitter, extracted |
| Sequencer setup / hold slack, 5 % derate | 0 ns min | 0.28 / 0.12 ns | slow / fast library | seq_flow |

Rows of the project's own, from the same run:

| Figure | Limit | Result | Worst corner | Bench, source |
|---|---|---|---|---|
| Burst of 20 mV plus the chain's 3-sigma offset (31.05 mV) | 40 ns max | 34.9 to 35.5 ns, none in the window at ss_hot | ss_hot | burst, extracted |
| Restart of the opposite offset, no burst_reset | 40 ns max | 29.6 ns at ff_hot, 38.3 ns at tt, 42.2 ns at ss_cold, none in the window at ss_hot | ss_hot | burst, extracted |
| Open chain offset, \|mean\| + 3 sigma, 30 seeds | 16 mV max | 9.28 mV | tt | chain_offset, schematic |
| Null shift between the Gm cells, 3 sigma | 0.1 mV max | 0.128 mV | tt | offset_dc, extracted |
| Fast cell on after a restart | 10 ns max | 15.5 ns | ss_hot | int_start, extracted |
| Integrator start-up | 60 ns max | 61.9 ns | ff_hot | int_start, extracted |
| Wake-up from pd falling, from the power-down operating point | 150 ns max | 103.4 ns | ss_hot | wake, extracted |
| Supply current settled when clear falls | 64 ns max | not settled, 0.8 to 4.8 % creep in the last 10 ns | ss_hot | wake, extracted |

The threshold shift after 128 identical digits and a row of the project's own measure the gain
chain's self-heating with the loop opened at vint (doc/thermal.rst). Their figures come from
`signoff sim signoff/semburst.toml memory threshold` at the four corners with the core extracted,
and both rows miss, because the limiting stages switch their whole tails: g1 and g2 at 0.5 mA an
emitter and 0.9 to 1.5 V of VCE, and the driver at 12 mA and 1.6 V. The threshold bench reads the
threshold at the output, after 128 ones against after a lone one: -1.18 mV (tt), -1.16 mV
(ss_cold), -0.99 mV (ss_hot) and -1.21 mV (ff_hot). The cuts that were tried are in
doc/failures.rst under Thermal memory.

| Figure | Limit | Result | Worst corner | Bench, source |
|---|---|---|---|---|
| Thermal error of the open chain when bw_switch would fall, +-31.05 mV | 0.1 mV max | 1.02 to 1.28 mV | ff_hot | memory, extracted |

The sign-off of the drawn core (signoff/core.toml) passes: DRC with no error, LVS matched, the
three block rows met at every corner (la_input 2.24 V/V at ff_hot, la_gain 16.3 GHz at ss_hot,
la_int_gm 413 uS at ss_hot), and the planted layout slip caught. The schematic configuration
(signoff/schematic.toml) passes too.

The figure below is the residual input-referred offset of every burst of the burst bench at tt,
with the core extracted, made by `make plots` from the burst run of that sign-off.

![Burst settling at tt](doc/burst_settling_tt.png)

Open items are listed in `signoff/pending` with their reasons, and doc/failures.rst records the
attempts made on each. The model misses its agreement row, and the boost is not drawn yet. At ss_hot
the fast window ends with the large-offset burst's residual near -1.9 mV, so both the large-offset
and the restart rows miss there, and the restart also misses at ss_cold, probably because the fast
cell's bias is still cut in payload. The null shift between the Gm cells is 0.128 mV against
0.1 mV, and the chain's supply current still creeps by up to 4.8 % in the last 10 ns of the
20-cycle wake count. The threshold shift after 128 identical digits misses at tt, ss_cold and
ff_hot, through the gain chain's self-heating.

## Layout

The drawn core is la_input, la_gain (one drawing, placed twice) and la_int_gm. Each has one Magic
Tcl script in layout/ that places the PDK's generated hv MOS, rppd and cap_cmim cells and the
PDK's fixed single-emitter npn13G2 cell, and wires them on Metal1 to Metal3. The input pair, both
gain stages' pairs and both Gm pairs are common-centroid rows with dummies, and their resistors
are interleaved. Every HBT of more than one emitter is written in the schematic as the
single-emitter instances that the layout draws, so each carries its own area mismatch as drawn.

| Block | Size (um) | Area (um2) |
|---|---|---|
| la_input | 161 x 80 | 12936 |
| la_gain | 178 x 65 | 11499 |
| la_int_gm | 259 x 212 | 54939 |

![la_input](doc/layout_la_input.png)
![la_gain](doc/layout_la_gain.png)
![la_int_gm](doc/layout_la_int_gm.png)

`make layout` writes the GDS to build/layout/, and `make drc lvs pex` checks it through signoff.
signoff/core.toml judges DRC (the PDK's KLayout deck), LVS (Magic and netgen) and one row for each
block alone with its next stage as load. It also plants a layout slip, a via left out of la_input,
which LVS must catch. Every row of signoff/semburst.toml simulates the extracted core. Magic's
netlist has one MOS instance a finger, so `make extracted` joins the fingers of each device into
one finger with a multiplier, which signoff matches to the schematic and to Magic's capacitance.
The rows that read device internals (headroom) and the chain offset's 30 samples are judged on
the schematic in signoff/schematic.toml.

## Set-up

You need the machine's `signoff` command (see below), ngspice 45 with its XSPICE code models and
the Icarus bridge, Icarus Verilog, Yosys, Magic, Netgen, KLayout with its Python module (named by
`PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with pip. `make sim` and
`make test` install the Python packages that they import where they are missing, as `.ci/run`
does: numpy and matplotlib for `make sim`, and numpy, scipy, matplotlib, pytest and KLayout's
module for `make test`.

Run the whole channel on transistors at one corner, with every block as a schematic:

    make sim CORNER=tt

At tt it takes about 7.5 minutes, most of it in the burst bench's transient (`make sim CORNER=tt`
on this machine with one other simulation beside it). While it runs, `make sim` prints each step
of the bench and, every minute that ngspice is quiet, how long it has been running. At the end it
prints the worst figure of each row of the burst bench with its limit, and writes the settling
plot to build/sim/burst_settling_tt.png. signoff's own output goes to build/sim.log. The run goes
into build/sim, so the tables of the last sign-off run in build/signoff are kept.

Run what CI runs (unit tests, the layout and its extraction, then `signoff run` on every
configuration in signoff/, which includes the sequencer bench, reset test and flow):

    make test

The run of commit 7d3e702 (`time bash .ci/run` in a clean clone, alone on an 8-core machine)
ended SIGNOFF PASS for core and schematic and SIGNOFF OPEN for semburst, with every failed row in
signoff/pending. It took 47.9 minutes and 285.8 CPU-minutes of user time. That is more than the
240 CPU-minutes that two cores give within CI's 120 minutes, so a 2-core machine would not finish
it in time. By the times of their run folders, the burst bench took 72 minutes over its four
corners, the wake bench 67 (two transients a corner), the power bench 35 over its two corners and
offset_dc 27. The model agreement bench is not part of it (see signoff/pending).

Longer runs are make targets whose results go into doc/ with the command that made them:

| Target | What it runs | Record |
|---|---|---|
| `make sweep` | the burst at 16 PRBS7 start states and both signs, at tt and ss_hot | doc/sweeps.rst |
| `make crossings` | every block bench at the crossed corners of process, supply, temperature and passives | doc/crossings.md |
| `make noise-contributors` | each device's integrated output noise at tt | doc/noise_contributors.rst |
| `make thermal` | the memory and threshold benches with self-heating off block by block, at THERMAL_CORNER (ss_hot) | doc/thermal_ss_hot.rst |
| `make model` | the model's fits at every corner and its studies | doc/model.rst |
| `make mc` | offset_dc over 300 seeds | the terminal |

After a sign-off run (`make test`), `make datasheet` writes doc/datasheet.md from the tables that
the run left in build/signoff and from the model's results in doc/model_results.json, with the AC
response and the settling plot beside it. It stops with an error if a configuration's table is
missing. `RUNS` reads a configuration from another run folder, for example
`RUNS="semburst=build/try"` after `signoff sim ... --out build/try`, and `DATASHEET` names another
output file.

`signoff` is the project's sign-off tool and is not part of this repository. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason.

## Macro pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | common mode 1.6 to 1.8 V | data from the TIA, 100 ohm differential termination |
| outp, outn | out | CML | 400 mVpp differential or more into 100 ohm |
| clear | in | 1.2 V logic | high shorts C_I |
| bw_switch | in | 1.2 V logic | high selects the preamble bandwidth |
| pd | in | 1.2 V logic | high powers down every tail and the reference |
| vcc, vddl, vss | supply | 2.5 V, 1.2 V, 0 | |

With vddl absent the level shifters hold pd, clear and bw_switch asserted, so the macro stays
powered down.

## Sequencer

`rtl/burst_seq.sv` runs at 312.5 MHz (the bit clock divided by 32). In the transient benches it
runs in ngspice through d_cosim with Icarus, and its outputs reach the macro through kit
sg13g2_buf_2 cells at transistor level on vddl.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 312.5 MHz clock |
| rst_n | in | asynchronous reset, active low |
| pd | in | MAC power-down, taken through a two-flop synchroniser |
| burst_start | in | MAC BURST_START, synchronous; acts on its rising edge, which must come no earlier than the burst's first bits at inp and inn |
| burst_reset | in | end-of-burst reset, synchronous |
| fast_count[4:0] | in | cycles of preamble bandwidth after clear falls (9 by default) |
| wake_count[4:0] | in | cycles that clear is held after pd is seen low (20 by default) |
| clear, bw_switch | out | to the macro |

While rst_n is low or pd is high, clear and bw_switch are high. After pd is seen low, clear stays
high for wake_count cycles. A burst_start that arrives during this time is remembered, and clear
falls at the first edge at which the wake count has expired and a start is pending. bw_switch
stays high for fast_count cycles after that. burst_reset raises both outputs at the next edge. A
burst_start during a burst, or in the same cycle as burst_reset, restarts the sequence with one
cycle of clear and a full fast window. Note that pd passes a synchroniser, so the wake count starts two cycles after pd
falls, and a start that arrives in the last three cycles before pd is seen low is kept.

## Planted faults

Each planted fault is a designer's slip, kept as a patch in tests/faults/ whose first lines say
that it is a deliberate test bug. signoff applies the patch to a copy of the project, reruns the
check or row that its [[fault]] entry names at every corner, and counts the fault as caught only
if that item passes without the patch and fails with it.

| Slip | Caught by | With the slip | Without |
|---|---|---|---|
| Via from la_input's injection resistor to the source_p track left out | lvs of signoff/core.toml | mismatch | match |
| Two of the four C_I plates left out of la_int_hold | model_tau_slow (model_fit), 130 ns min, tt | 120.6 ns | 221.5 ns |
| la_ls keeper on nreset instead of nset | level_shifter_no_vddl (ls) | 0 at every corner | 1 at every corner |
| burst_start taken as a level in burst_seq | logic_bench (seq_bench) | 3 failed checks | 0 |

The keeper and level slips were run alone at the four corners on a patched copy of commit 8291fa2
and on the unpatched commit, with la_int_gm extracted and la_int_hold and la_ls as schematics. The
plate slip was run the same way on model_fit at tt, the only corner of its row. The layout slip is
caught in the core sign-off of the CI run given under Results.

The missing plates take the model's C_I from 10.46 pF to 5.69 pF at tt, so the payload time
constant that the model predicts falls from 221.5 ns to 120.6 ns, under the 130 ns of its row.
The Gm cells' and injection gates' own capacitance stays, so the fault's margin is 7 %. If you
raise tau_slow in a later change, check that this fault still fails the row. The same slip takes
int_tau's tau_slow to 0.55 of its value, but that row still passes at ss_cold and ss_hot, so the
fault is aimed at the model. The keeper slip leaves switching with vddl present nearly unchanged
and drives y low instead of high when vddl is lost. The level slip fails the bench's cases with
burst_start held for 8 cycles, for a whole burst and through wake-up.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the macro semburst.spice that wires them |
| layout/ | one Magic script for each drawn block, the EXTBlock step and the layout views |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the offset loop model |
| benches/ | ngspice decks, the threshold bench's data and its generator, the Python command benches burst, wake, jitter, model_fit and model, and the sweep |
| semburst/ | measurement code used by the command benches, the model's block runs and studies, the finger join, the plots, the datasheet and make sim's runner |
| tests/ | pytest tests of the measurements, the sequencer bench and reset test, cases and faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures met, the sweeps and the plots |
| flow/ | the sequencer's OpenROAD flow script, constraints and slack report |

## Model

model/loop.py models the offset loop in the input-referred domain. The chain is a limiter
Vlim s(A x / Vlim), with s(u) = u / (1 + |u|^n)^(1/n), behind one pole at its bandwidth. The sense
low-pass feeds the Gm cells, and C_I dvint/dt = (Gm_slow + Gm_fast g(t)) vsense + I_boost - vint /
R_vint, where g(t) is the fast cell's share as it ramps off after bw_switch falls. The injection
removes a null that is a cubic in vint, the boost acts through its own detector pole and lag, and a
thermal state adds an input offset that follows the chain's input error with its own time constant.
Every parameter comes from block runs of semburst/blocks.py at the same corner, through signoff's
model header and netlist: the open chain's DC transfer and AC response, the Gm cells' AC current in
both modes, vint's admittance, the boost detector's AC response, the closed-loop DC map (the
injection), .noise, and one open-loop transient with a 10 mV and a 40 mV offset step followed by
the fall of bw_switch (boost lag, thermal state, ramp and the control level shifters' delay).

| Bench | Corners | What it prints |
|---|---|---|
| model_fit | tt in CI, every corner under `make model` | the parameters and the model's tau_fast_ns, tau_slow_ns, settle_ns and cid_shift at 128 and 512 identical digits |
| model | every corner, under `make model` and not in CI (see signoff/pending) | the fit again, one transistor burst with the burst bench's bits and sequencer, both settling times, the raw last exits, the wander and settle_error_pct |

Both settling times are taken from residuals averaged over one PRBS7 period, so that the data's
wander counts the same in both. The model bench leaves model_burst.png, which overlays both
residuals, in its run folder. The model misses model_agreement by 112 to 164 % at tt, ss_cold and
ss_hot and meets it at ff_hot (model bench, extracted core), because it undershoots after
acquisition. The row is pending, and doc/failures.rst records three attempts.

`make model` fits the model at the four corners on the extracted core, runs the model bench there
through signoff/sweeps/model.toml, then runs every PRBS7
start state of both signs at 20 mV and at 31.05 mV, identical-digit runs of 16 to 1024 digits and
the sensitivity of settling to tau_fast, fast_count, the ramp's length and the offset, and reruns
the model's worst 20 mV burst once on transistors. It writes doc/model.rst, doc/model_cid.png,
doc/model_sensitivity.png and doc/model_results.json.
