"""Datasheet plots from a burst bench run"""

import argparse
from pathlib import Path

import numpy as np

from . import channel, spice


def burst_settling(run_folder, output, corner, source="extracted core"):
    """Residual offset of every burst against time from BURST_START, and the output."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
        windows += [60e-9, 60e-9]
    if rising.size != len(offsets):
        raise ValueError(f"expected two or four BURST_START edges, found {rising.size}")

    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for index, (edge, offset, window) in enumerate(zip(rising, offsets, windows)):
        t0 = t[edge]
        span = (t >= t0 + 2e-9) & (t <= t0 + window)
        residual = dcmap.residual(offset, wave["vint"][span])
        label = f"{offset * 1e3:+.1f} mV" + (" restart" if index == 3 else "")
        axes[0].plot((t[span] - t0) * 1e9, residual * 1e3, f"C{index}", label=label)
        axes[1].plot((t[span] - t0) * 1e9, wave["vout"][span], f"C{index}", lw=0.3)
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


def main():
    parser = argparse.ArgumentParser(description="write the burst settling plot from a burst run folder")
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    print(f"plotting {arguments.run_folder}", flush=True)
    burst_settling(arguments.run_folder, arguments.output, arguments.corner)


if __name__ == "__main__":
    main()
