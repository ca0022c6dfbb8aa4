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

RESULTS_TABLE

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
