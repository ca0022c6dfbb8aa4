#!/usr/bin/env python3
# Model agreement bench
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop  # noqa: E402
from semburst import blocks, channel, measure, spice  # noqa: E402

folder, header, netlist, vcm_in = spice.corner_environment()

# Fit the model again, since benches share no results, with the DC map as the injection sweep
print("model bench: closed-loop DC map", flush=True)
dcmap = channel.run_dc_map(header, netlist, folder)
fit = blocks.run(header, netlist, folder, dcmap)
parameters = loop.Parameters(**blocks.parameters(fit))
parameters.check()
(folder / "parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")

# Send the burst bench's first burst, with its bits and its sequencer, and nothing after its window.
# The run starts from the macro's operating point with pd low and a wake count of one, so the
# burst starts 25 ns in, with the sequencer's own edges from BURST_START.
edges = channel.clock_edges(200)
start = edges[8] - channel.CLOCK / 2
burst = channel.Burst(start=start, offset=+channel.OFFSET, window=channel.BURST_WINDOW, with_runs=False,
                      state=channel.WORST_STATE)
t_end = burst.end + 2e-9
print("model bench: transistor burst with the sequencer", flush=True)
text = channel.deck(header, netlist, vcm_in, [burst], t_end, [], channel.pulse_events(burst.start, 1), [],
                    wake_count=1, from_op=True)
spice.run(text, folder, "channel")
wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)

# Transistor residual from BURST_START, through the DC map as the burst bench takes it
t = wave["x"]
t_ref = measure.crossing(t, wave["start"], 0.5 * wave["start"].max(), "rise", after=burst.start - 1e-9)
t_clear = measure.crossing(t, wave["clear"], 0.5 * wave["clear"].max(), "fall", after=t_ref - 2e-9)
t_bw = measure.crossing(t, wave["bw"], 0.5 * wave["bw"].max(), "fall", after=t_clear)
span = t >= t_ref - burst.lead
transistor_time = t[span] - t_ref
transistor_resid = dcmap.residual(burst.offset, wave["vint"][span])
stop = channel.BURST_WINDOW
transistor = loop.settling(transistor_time, transistor_resid, 0.0, t_bw - t_ref, stop)

# Model residual with the same bits and sequencer edges
print("model bench: model burst", flush=True)
timing = loop.Timing(clear_fall=t_clear - t_ref, bw_fall=t_bw - t_ref)
model_time, model_resid, _, _ = loop.burst(parameters, burst.bits, burst.offset, timing, lead=burst.lead)
model = loop.settling(model_time, model_resid, 0.0, timing.bw_fall, stop)

print(f"settle_transistor_ns = {transistor['settle'] * 1e9:.3f}")
print(f"settle_model_ns = {model['settle'] * 1e9:.3f}")
print(f"raw_exit_transistor_ns = {transistor['raw'] * 1e9:.3f}")
print(f"raw_exit_model_ns = {model['raw'] * 1e9:.3f}")
print(f"wander_transistor_mv = {transistor['wander'] * 1e3:.4f}")
print(f"wander_model_mv = {model['wander'] * 1e3:.4f}")
if transistor["settle"] <= 0:
    raise measure.MeasurementError("the transistor burst never left the band, so no settling to compare")
error = 100 * abs(model["settle"] - transistor["settle"]) / transistor["settle"]
print(f"settle_error_pct = {error:.2f}")

# Overlay both residuals
figure, axes = plt.subplots(figsize=(6, 3.4), dpi=110)
axes.plot(transistor_time * 1e9, transistor_resid * 1e3, color="0.7", linewidth=0.6, label="transistors")
axes.plot(transistor_time * 1e9, transistor["smooth"] * 1e3, color="tab:blue", label="transistors, averaged")
axes.plot(model_time * 1e9, model_resid * 1e3, color="tab:orange", linewidth=0.6, alpha=0.5, label="model")
axes.plot(model_time * 1e9, model["smooth"] * 1e3, color="tab:red", label="model, averaged")
axes.axhspan(-1, 1, color="0.9", zorder=0)
axes.set_xlim(0, stop * 1e9)
axes.set_ylim(-6, 22)
axes.set_xlabel("time from BURST_START (ns)")
axes.set_ylabel("input-referred residual (mV)")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(folder / "model_burst.png")
np.savetxt(folder / "model_burst.txt", np.column_stack([model_time, model_resid, model["smooth"]]),
           header="model burst: time from BURST_START (s), residual (V), averaged residual (V)")
