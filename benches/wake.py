#!/usr/bin/env python3
# Wake-up bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst import channel, spice  # noqa: E402

folder, header, netlist, vcm_in = spice.corner_environment()

# Map vint against TIA offset
print("wake bench: closed-loop DC map", flush=True)
dcmap = channel.run_dc_map(header, netlist, folder)

# Release pd with burst_start in the same cycle
# The burst's PRBS7 window is stretched to 160 ns, because the wake-up criterion is
# judged from pd falling and must see the whole settling inside PRBS7 data.
# pd falls 75 ns after the supply ramp, so the wake starts from a settled power-down state. A
# release soon after the ramp runs into la_bias's own start-up, which takes 83 ns at ss_cold.
edges = channel.clock_edges(200)
t_pd = edges[30] - channel.CLOCK / 2
burst = channel.Burst(start=t_pd, offset=+channel.OFFSET, lead=0.0, window=200e-9, with_runs=False)
t_end = t_pd + 165e-9
print("wake bench: transient from power-down", flush=True)
text = channel.deck(header, netlist, vcm_in, [burst], t_end, [(t_pd, 0)],
                    channel.pulse_events(t_pd, 1), [])
spice.run(text, folder, "channel")
wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)

# Judge from pd falling
result = channel.burst_figures(wave, dcmap, burst, t_pd, 160e-9)

# Judge the supply current over the wake count, against its mean in the last 10 ns before clear
# falls, because the fast cell and the acquisition boost move it once the loop runs. The creep over
# those 10 ns shows whether the macro is still coming up when clear falls.
t_clear = result["t_clear"]
supply_ns = channel.supply_settle(wave, t_pd, t_clear)
last = channel.supply_current(wave, t_clear - 10e-9, t_clear)
before = channel.supply_current(wave, t_clear - 20e-9, t_clear - 10e-9)
print(f"clear_release_ns = {(t_clear - t_pd) * 1e9:.2f}")
print(f"supply_ma = {last * 1e3:.3f}")
print(f"supply_creep_pct = {100 * (last / before - 1):.3f}")
print(f"supply_settle_ns = {supply_ns * 1e9:.2f}")
print(f"final_mv = {result['final'] * 1e3:.4f}")
print(f"wake_ns = {result['settle'] * 1e9:.3f}")
