# SemBurstLimiter

SemBurstLimiter is a DC-coupled 10 Gb/s burst-mode limiting amplifier macro for the upstream
receiver of a PON optical line terminal, on IHP SG13G2. A feedback offset integrator senses the
output of the whole chain and injects a cancelling current at the input stage, so a new burst's
offset of up to 20 mV is removed within 40 ns. Its loop bandwidth is high during the preamble
(bw_switch high) and about sixty times lower during the payload, so that identical digits barely
move the decision threshold. The macro powers down between bursts and wakes on its pd pin. A small
synthesisable sequencer on the 1.2 V supply releases the integrator at BURST_START and times the
fast window.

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
   clear -----[la_ls]--> la_int_hold (C_I, clear switch) --> vint_p/n
   pd --------[la_ls]--> la_bias (bandgap, PTAT and constant references) --> every tail
   burst_seq (1.2 V, sg13g2_stdcell): clk, rst_n, pd, burst_start, burst_reset,
             fast_count, wake_count --> clear, bw_switch
```

## Results

Each figure is the worst over the corners that its row covers, from the whole sign-off run on the
schematic (no layout is drawn yet). The corners are tt (2.5 V, 27 C), ss_cold (2.375 V, -40 C),
ss_hot (2.375 V, 85 C) and ff_hot (2.625 V, 85 C).

| Figure | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| Burst settling, worse of +20 mV and -20 mV | 40 ns max | 37.5 ns | ff_hot | burst |
| Payload bit errors, sequencer in the transient | 0 | 0 | every corner | burst |
| Wake-up from pd falling | 150 ns max | 106.9 ns | ss_cold | wake |
| Residual offset at DC, \|mean\| + 3 sigma, 30 seeds | 1 mV max | 0.125 mV | tt | offset_dc |
| Bandwidth, -3 dB | 6 GHz min | 7.16 GHz | ss_hot | ac |
| Midband gain | 32 dB min | 36.0 dB | ss_hot | ac |
| Output swing at bit centres | 400 mVpp min | 490 mVpp | ss_hot | burst |
| Threshold shift over 128 identical digits | 1 mV max | 0.145 mV | ff_hot | burst |
| Active power, macro vcc and vddl | 130 mW max | 69.4 mW | tt | power |
| Power-down current | 10 uA max | 0.92 uA | ff_hot | power |
| Offset loop margin, preamble / payload | 60 deg min | 63.2 / 88.4 deg | ff_hot | loop |
| Bias start-up from a supply ramp | 1000 ns max | 83 ns | ss_cold | startup |
| Input noise, 10 MHz to 6 GHz (stretch) | 300 uVrms max | 218 uVrms | ss_hot | noise |
| Deterministic jitter, PRBS7 (stretch, devices silent) | 15 ps max | 3.2 ps | ss_cold | jitter |
| Sequencer setup / hold slack, 5 % derate | 0 ns min | 0.22 / 0.14 ns | slow / fast library | seq_flow |

The figure below is the residual input-referred offset of both bursts at tt (burst bench,
schematic), made by `make plots` from the burst run of the last `make test`.

![Burst settling at tt](doc/burst_settling_tt.png)

Open items are listed in `signoff/pending`. The model is not built yet, the null shift between the
two Gm cells is 0.137 mV at 3 sigma against the plan's 0.1 mV (offset_dc, tt, 30 seeds), and the
fast Gm cell turns on 12 to 14.5 ns after a restart against the plan's 10 ns (int_start).

## Set-up

You need the machine's `signoff` command (see below), ngspice 45 with its XSPICE code models and
the Icarus bridge, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with
numpy, scipy, matplotlib and pytest.

Run the whole channel on transistors at one corner:

    make sim CORNER=tt

Run what CI runs (unit tests, the sequencer bench and reset test, then `signoff run` on every
configuration in signoff/):

    make test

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
| burst_start | in | MAC BURST_START, synchronous; acts on its rising edge |
| burst_reset | in | end-of-burst reset, synchronous |
| fast_count[4:0] | in | cycles of preamble bandwidth after clear falls (9 by default) |
| wake_count[4:0] | in | cycles that clear is held after pd is seen low (20 by default) |
| clear, bw_switch | out | to the macro |

While rst_n is low or pd is high, clear and bw_switch are high. After pd is seen low, clear stays
high for wake_count cycles. A burst_start that arrives during this time is remembered, and clear
falls at the first edge at which the wake count has expired and a start is pending. bw_switch
stays high for fast_count cycles after that. burst_reset raises both outputs at the next edge. A
burst_start during a burst, or in the same cycle as burst_reset, restarts the sequence with two
cycles of clear. Note that pd passes a synchroniser, so the wake count starts two cycles after pd
falls, and a start that arrives in the last three cycles before pd is seen low is kept.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the macro semburst.spice that wires them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, and the Python command benches burst, wake and jitter |
| semburst/ | measurement code used by the command benches |
| tests/ | pytest tests of the measurements, the sequencer bench and reset test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design failures met, and the settling plot |
| flow/ | the sequencer's OpenROAD flow script, constraints and slack report |

What is not built yet (layout, model, the sequencer's flow, planted faults, datasheet) is listed
in `signoff/pending`, and the make targets for it stop with an error.
