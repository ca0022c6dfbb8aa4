#!/usr/bin/env python3
# Wake-up bench, from both states that a macro in power-down can be in
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst import channel, measure, spice  # noqa: E402

folder, header, netlist, vcm_in = spice.corner_environment()

# Map vint against TIA offset
print("wake bench: closed-loop DC map", flush=True)
dcmap = channel.run_dc_map(header, netlist, folder)
edges = channel.clock_edges(200)


def wake(name, t_pd, from_op):
    """Release pd with burst_start in the same cycle, and judge the wake-up from pd falling.

    The burst's PRBS7 window is stretched to 200 ns, because the wake-up criterion is judged from
    pd falling and must see the whole settling inside PRBS7 data.
    """
    burst = channel.Burst(start=t_pd, offset=+channel.OFFSET, lead=0.0, window=200e-9, with_runs=False)
    print(f"wake bench: transient from {name}", flush=True)
    text = channel.deck(header, netlist, vcm_in, [burst], t_pd + 165e-9, [(t_pd, 0)],
                        channel.pulse_events(t_pd, 1), [], from_op=from_op, pd_high=True)
    spice.run(text, folder, f"wake_{name}")
    wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)
    result = channel.burst_figures(wave, dcmap, burst, t_pd, 160e-9)
    # The supply current over the wake count is judged against its mean in the last 10 ns before
    # clear falls, because the fast cell and the acquisition boost move it once the loop runs. The
    # creep over those 10 ns shows whether the macro is still coming up when clear falls.
    t_clear = result["t_clear"]
    last = channel.supply_current(wave, t_clear - 10e-9, t_clear)
    before = channel.supply_current(wave, t_clear - 20e-9, t_clear - 10e-9)
    figures = {"clear_release_ns": (t_clear - t_pd) * 1e9,
               "supply_ma": last * 1e3,
               "supply_creep_pct": 100 * (last / before - 1),
               "supply_settle_ns": channel.supply_settle(wave, t_pd, t_clear) * 1e9,
               "final_mv": result["final"] * 1e3,
               "wake_ns": result["settle"] * 1e9}
    for key, value in figures.items():
        print(f"{key}_{name} = {value:.4f}")
    return figures


# pd falls 0.2 ns before the clock edge that samples it, so the wake count starts as soon as it
# can and the chain has the least time to come up before clear falls.
SETUP = 0.2e-9
# From a supply ramp: pd falls 75 ns after the ramp, past la_bias's own start-up (83 ns at
# ss_cold from zero state).
ramp = wake("ramp", edges[30] - SETUP, from_op=False)
# From the settled power-down state, the macro's state between bursts: the operating point with
# pd high, and pd falling 26 ns in. clear and bw_switch are low in that operating point, because
# the sequencer's outputs start low, and rise when its reset acts 5 ns in.
settled = wake("settled", edges[8] - SETUP, from_op=True)

# The specification's row judges the ramp start, and a row of the project's own the settled one.
# The supply rows take the worse start.
print(f"wake_ns = {ramp['wake_ns']:.3f}")
print(f"wake_settled_ns = {settled['wake_ns']:.3f}")
print(f"supply_settle_ns = {max(ramp['supply_settle_ns'], settled['supply_settle_ns']):.2f}")
print(f"supply_creep_pct = {measure.worst([ramp['supply_creep_pct'], settled['supply_creep_pct']]):.3f}")
