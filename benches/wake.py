#!/usr/bin/env python3
# Wake-up bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst import channel, measure, spice  # noqa: E402

folder, header, netlist, vcm_in = spice.corner_environment()

# Map vint against TIA offset
print("wake bench: closed-loop DC map", flush=True)
dcmap = channel.run_dc_map(header, netlist, folder)

# Release pd with burst_start in the same cycle
# The burst's PRBS7 window is stretched to 160 ns, because the wake-up criterion is
# judged from pd falling and must see the whole settling inside PRBS7 data.
edges = channel.clock_edges(200)
t_pd = edges[10] - channel.CLOCK / 2
burst = channel.Burst(start=t_pd, offset=+channel.OFFSET, lead=0.0, window=200e-9, with_runs=False)
t_end = t_pd + 165e-9
print("wake bench: transient from power-down", flush=True)
text = channel.deck(header, netlist, vcm_in, [burst], t_end, [(t_pd, 0)],
                    channel.pulse_events(t_pd, 1), [])
spice.run(text, folder, "channel")
wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)

# Judge from pd falling
# The supply current is judged against its mean over the last 10 ns of the fast window, because
# the fast cell's tail leaves the supply when bw_switch falls.
result = channel.burst_figures(wave, dcmap, burst, t_pd, 160e-9)
t_bw = measure.crossing(wave["x"], wave["bw"], 0.5 * wave["bw"].max(), "fall", after=result["t_clear"])
supply_ns = channel.supply_settle(wave, t_pd, t_bw)
print(f"clear_release_ns = {(result['t_clear'] - t_pd) * 1e9:.2f}")
print(f"supply_ma = {channel.supply_current(wave, t_bw - 10e-9, t_bw) * 1e3:.3f}")
print(f"supply_settle_ns = {supply_ns * 1e9:.2f}")
print(f"final_mv = {result['final'] * 1e3:.4f}")
print(f"wake_ns = {result['settle'] * 1e9:.3f}")
