#!/usr/bin/env python3
# Burst bench
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst import channel, measure, spice  # noqa: E402

# The chain's own offset, |mean| + 3 sigma of chain_offset at tt over 30 seeds on the schematic
# (11.05 mV), adds to the TIA's offset in the last two bursts.
CHAIN_OFFSET_3SIGMA = 11.05e-3

# The bursts with the chain's offset are judged over 50 ns, which still holds 100 payload bits
# after 40 ns, to keep the transient short.
WINDOW = channel.BURST_WINDOW
SHORT_WINDOW = 50e-9

parser = argparse.ArgumentParser(description="bursts of both signs through the whole channel")
parser.add_argument("--state", type=lambda text: int(text, 0), default=channel.WORST_STATE,
                    help="PRBS7 start state of every burst")
parser.add_argument("--single", choices=("pos", "neg"),
                    help="one burst of this sign with no identical-digit runs (for sweeps)")
parser.add_argument("--offset-mv", type=float, default=channel.OFFSET * 1e3,
                    help="offset of the single burst")
args = parser.parse_args()

folder, header, netlist, vcm_in = spice.corner_environment()

# Map vint against TIA offset
print("burst bench: closed-loop DC map", flush=True)
dcmap = channel.run_dc_map(header, netlist, folder)

# Schedule the bursts
# The first burst starts 238 ns after pd falls, when the macro's supply current has settled, so
# that the burst rows measure bursts and not the wake-up. At 161 ns it still rose by 6 % in 10 ns
# at ss_cold (burst, extracted), and supply_creep_pct shows it.
edges = channel.clock_edges(800)
first_start = edges[84] - channel.CLOCK / 2
pd_events = [(30e-9, 0)]
if args.single:
    sign = 1 if args.single == "pos" else -1
    bursts = [channel.Burst(start=first_start, offset=sign * args.offset_mv * 1e-3, with_runs=False,
                            state=args.state)]
    names = [args.single]
    resets = []
else:
    first = channel.Burst(start=first_start, offset=+channel.OFFSET, window=WINDOW, state=args.state)
    reset_first = edges[int((first.end + 5e-9 - 1e-9) / channel.CLOCK)] - channel.CLOCK / 2
    second = channel.Burst(start=reset_first + 4 * channel.CLOCK, offset=-channel.OFFSET, with_runs=False,
                           window=WINDOW, state=args.state)
    reset_second = edges[int((second.end + 5e-9 - 1e-9) / channel.CLOCK)] - channel.CLOCK / 2
    large = channel.OFFSET + CHAIN_OFFSET_3SIGMA
    third = channel.Burst(start=reset_second + 4 * channel.CLOCK, offset=+large, with_runs=False,
                          window=SHORT_WINDOW + 2 * channel.CLOCK, state=args.state)
    fourth = channel.restart_after(third, edges, -large, window=SHORT_WINDOW)
    bursts = [first, second, third, fourth]
    names = ["pos", "neg", "offset", "restart"]
    resets = channel.pulse_events(reset_first, 1) + channel.pulse_events(reset_second, 1)
t_end = bursts[-1].end + 2e-9
starts = [event for burst in bursts for event in channel.pulse_events(burst.start, 1)]

print(f"burst bench: transient with the sequencer, {len(bursts)} bursts, state 0x{args.state:02x}",
      flush=True)
text = channel.deck(header, netlist, vcm_in, bursts, t_end, pd_events, starts, resets)
spice.run(text, folder, "channel")
wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)

# Judge every burst from its own BURST_START
results = {}
windows = [channel.WINDOW] if args.single else [WINDOW, WINDOW, SHORT_WINDOW, SHORT_WINDOW]
for name, burst, window in zip(names, bursts, windows):
    t_ref = measure.crossing(wave["x"], wave["start"], 0.5 * wave["start"].max(), "rise", after=burst.start - 1e-9)
    try:
        result = channel.burst_figures(wave, dcmap, burst, t_ref, window)
    except measure.MeasurementError as error:
        if name not in ("offset", "restart"):
            raise
        # Count every payload bit as wrong where the output never slices, and keep the settling
        result = channel.burst_figures(wave, dcmap, burst, t_ref, window, payload=False)
        result["errors"] = int(round((burst.end - t_ref - 40e-9) / channel.BIT))
        print(f"note: the {name} burst's payload could not be sliced ({error}), so all its bits count as errors")
    results[name] = result
    print(f"settle_{name}_ns = {result['settle'] * 1e9:.3f}")
    print(f"at_bw_{name}_mv = {result['at_bw'] * 1e3:.4f}")
    print(f"errors_{name} = {result['errors']}")
    print(f"final_{name}_mv = {result['final'] * 1e3:.4f}")
print(f"chain_gain_vv = {dcmap.gain:.2f}")
# Judge the supply before the first burst's data arrives, because the boost then draws current
quiet = bursts[0].data_start - 1e-9
before = channel.supply_current(wave, quiet - 10e-9, quiet)
earlier = channel.supply_current(wave, quiet - 20e-9, quiet - 10e-9)
print(f"supply_ma = {before * 1e3:.3f}")
print(f"supply_creep_pct = {100 * (before / earlier - 1):.3f}")
if args.single:
    sys.exit(0)

# Locked figures over the two 20 mV bursts
print(f"static_pos_mv = {dcmap.static_residual(channel.OFFSET) * 1e3:.4f}")
print(f"static_neg_mv = {dcmap.static_residual(-channel.OFFSET) * 1e3:.4f}")
worst = channel.combine([results["pos"], results["neg"]])
print(f"at_bw_mv = {worst['at_bw'] * 1e3:.4f}")
print(f"settle_ns = {worst['settle'] * 1e9:.3f}")
print(f"errors = {worst['errors']}")
print(f"swing_mvpp = {worst['swing'] * 1e3:.1f}")
print(f"cid_shift_mv = {worst['cid'] * 1e3:.4f}")

# Bursts with the chain's offset
print(f"offset_mv = {large * 1e3:.2f}")
print(f"errors_large = {results['offset']['errors'] + results['restart']['errors']}")
