#!/usr/bin/env python3
# Burst bench
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst import channel, measure, spice  # noqa: E402

parser = argparse.ArgumentParser(description="two bursts of opposite offset through the whole channel")
parser.add_argument("--offset-mv", type=float, default=channel.OFFSET * 1e3,
                    help="magnitude of each burst's offset at the input pins")
offset = parser.parse_args().offset_mv * 1e-3

folder, header, netlist, vcm_in = spice.corner_environment()

# Map vint against TIA offset
print("burst bench: closed-loop DC map", flush=True)
dcmap = channel.run_dc_map(header, netlist, folder)

# Schedule two bursts of opposite offset
edges = channel.clock_edges(400)
first = channel.Burst(start=edges[45] - channel.CLOCK / 2, offset=+offset)
reset_at = edges[int((first.end + 5e-9 - 1e-9) / channel.CLOCK)] - channel.CLOCK / 2
second = channel.Burst(start=reset_at + 10 * channel.CLOCK, offset=-offset)
t_end = second.end + 2e-9
starts = channel.pulse_events(first.start, 1) + channel.pulse_events(second.start, 1)
resets = channel.pulse_events(reset_at, 1)
pd_events = [(30e-9, 0)]

print("burst bench: transient with the sequencer", flush=True)
text = channel.deck(header, netlist, vcm_in, [first, second], t_end, pd_events, starts, resets)
spice.run(text, folder, "channel")
wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)

# Judge both bursts
results = []
for burst in (first, second):
    t_ref = measure.crossing(wave["x"], wave["start"], 0.5 * wave["start"].max(), "rise", after=burst.start - 1e-9)
    results.append(channel.burst_figures(wave, dcmap, burst, t_ref, channel.WINDOW))

for name, result in zip(("pos", "neg"), results):
    print(f"settle_{name}_ns = {result['settle'] * 1e9:.3f}")
    print(f"at_bw_{name}_mv = {result['at_bw'] * 1e3:.4f}")
    print(f"errors_{name} = {result['errors']}")
    print(f"final_{name}_mv = {result['final'] * 1e3:.4f}")
print(f"static_pos_mv = {dcmap.static_residual(offset) * 1e3:.4f}")
print(f"static_neg_mv = {dcmap.static_residual(-offset) * 1e3:.4f}")
print(f"chain_gain_vv = {dcmap.gain:.2f}")
worst = channel.combine(results)
print(f"at_bw_mv = {worst['at_bw'] * 1e3:.4f}")
print(f"settle_ns = {worst['settle'] * 1e9:.3f}")
print(f"errors = {worst['errors']}")
print(f"swing_mvpp = {worst['swing'] * 1e3:.1f}")
print(f"cid_shift_mv = {worst['cid'] * 1e3:.4f}")
