"""Datasheet plots from a burst bench run"""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import channel, measure, spice

# Restart and large-offset bursts are drawn over their 60 ns
LARGE_WINDOW = 60e-9


@dataclass
class Trace:
    """One curve of a settling panel: time from BURST_START (s) and residual offset (V)."""
    label: str
    time: np.ndarray
    residual: np.ndarray
    style: dict = field(default_factory=dict)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def burst_residuals(run_folder):
    """Each burst of a burst bench run: its label, and its residual offset and output from BURST_START."""
    folder = Path(run_folder)
    table = spice.read_table(folder / "dcmap.txt", ["vint", "vout"])
    log = (folder / "dcmap.log").read_text()
    dcmap = channel.DcMap(table["x"], table["vint"], table["vout"], channel.parse_value(log, "chain_gain"))
    wave = spice.read_table(folder / "channel.txt", channel.CHANNEL_COLUMNS)
    t = wave["x"]
    rising = np.nonzero((wave["start"][:-1] < 0.6) & (wave["start"][1:] >= 0.6))[0]
    offsets = [channel.OFFSET, -channel.OFFSET]
    windows = [channel.WINDOW, channel.WINDOW]
    if rising.size == 4:
        # The large-offset burst and the restart, with the offset that the bench printed
        large = channel.parse_value((folder / "command.log").read_text(), "offset_mv") * 1e-3
        offsets += [large, -large]
        windows += [LARGE_WINDOW, LARGE_WINDOW]
    if rising.size != len(offsets):
        raise ValueError(f"expected two or four BURST_START edges, found {rising.size}")

    bursts = []
    for index, (edge, offset, window) in enumerate(zip(rising, offsets, windows)):
        t0 = t[edge]
        span = (t >= t0 + 2e-9) & (t <= t0 + window)
        label = f"{offset * 1e3:+.1f} mV" + (" restart" if index == 3 else "")
        t_clear = measure.crossing(t, wave["clear"], 0.5 * wave["clear"].max(), "fall", after=t0 - 2e-9)
        t_bw = measure.crossing(t, wave["bw"], 0.5 * wave["bw"].max(), "fall", after=t_clear)
        bursts.append({"label": label, "offset": offset, "time": t[span] - t0,
                       "residual": dcmap.residual(offset, wave["vint"][span]), "vout": wave["vout"][span],
                       "clear_fall": t_clear - t0, "bw_fall": t_bw - t0})
    return bursts


def burst_settling(run_folder, output, corner, source="extracted core"):
    """Residual offset of every burst against time from BURST_START, and the output."""
    plt = _pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for index, burst in enumerate(burst_residuals(run_folder)):
        axes[0].plot(burst["time"] * 1e9, burst["residual"] * 1e3, f"C{index}", label=burst["label"])
        axes[1].plot(burst["time"] * 1e9, burst["vout"], f"C{index}", lw=0.3)
    axes[0].axhspan(-1, 1, color="0.9")
    axes[0].axvline(40, color="0.5", ls="--")
    axes[0].set_ylim(-5, 5)
    axes[0].set_ylabel("residual offset (mV)")
    axes[0].legend(loc="upper right")
    axes[1].set_ylabel("output (V)")
    axes[1].set_xlabel("time from BURST_START (ns)")
    axes[0].set_title(f"Burst settling, burst bench, {corner}, {source}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def settling_panels(run_folder, label="transistors"):
    """The +20 mV and -20 mV bursts of a burst run, one panel each, as traces to add to."""
    bursts = burst_residuals(run_folder)[:2]
    return {burst["label"]: [Trace(label, burst["time"], burst["residual"], {"color": "C0"})] for burst in bursts}


def model_traces(run_folder, parameters, label="model"):
    """The model's residual for the +20 mV and -20 mV bursts of a burst run, with their bits and sequencer edges"""
    from model import loop

    traces = {}
    for burst in burst_residuals(run_folder)[:2]:
        bits, _ = channel.burst_bits(channel.BURST_WINDOW, with_runs=False, state=channel.WORST_STATE)
        timing = loop.Timing(clear_fall=burst["clear_fall"], bw_fall=burst["bw_fall"])
        time, residual, _, _ = loop.burst(parameters, bits, burst["offset"], timing)
        smooth = loop.centred_average(time, residual)
        traces[burst["label"]] = [Trace(label, time, residual, {"color": "C1", "alpha": 0.5, "lw": 0.5}),
                                  Trace(f"{label}, averaged", time, smooth, {"color": "C2"})]
    return traces


def settling_plot(panels, output, title, marks=None, span=80e-9):
    """One panel for each burst sign, with every trace given and the settling time of each marked.

    panels maps a panel's title to its traces, and marks maps it to the bench's settling time (s).
    """
    plt = _pyplot()
    figure, axes = plt.subplots(1, len(panels), figsize=(7, 3), sharey=True, squeeze=False)
    for axis, (name, traces) in zip(axes[0], panels.items()):
        for trace in traces:
            style = {"lw": 0.8, **trace.style}
            axis.plot(trace.time * 1e9, trace.residual * 1e3, label=trace.label, **style)
        axis.axhspan(-1, 1, color="0.9")
        axis.axvline(40, color="0.5", ls="--", lw=0.8)
        if marks and name in marks:
            axis.axvline(marks[name] * 1e9, color="C3", lw=0.8, label=f"settled, {marks[name] * 1e9:.1f} ns")
        axis.set_xlim(0, span * 1e9)
        axis.set_ylim(-5, 5)
        axis.set_title(f"{name} burst", fontsize=9)
        axis.set_xlabel("time from BURST_START (ns)")
        axis.legend(loc="upper right", fontsize=7)
    axes[0][0].set_ylabel("residual offset (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def ac_response(curves, output, title):
    """Gain against frequency, one curve a corner; curves maps a corner to (Hz, dB)."""
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, lw=0.9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="write the burst settling plot from a burst run folder")
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", default="extracted core")
    arguments = parser.parse_args()
    print(f"plotting {arguments.run_folder}", flush=True)
    burst_settling(arguments.run_folder, arguments.output, arguments.corner, arguments.source)


if __name__ == "__main__":
    main()
