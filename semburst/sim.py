"""Burst run of make sim"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import datasheet

ROOT = datasheet.ROOT
CONFIG = ROOT / "signoff" / "semburst.toml"
BENCH = "burst"
QUIET_SECONDS = 60
FIGURE_LINE = re.compile(r"^\w+ = ")


def follow(process, log):
    """Echo the bench's log while signoff runs it, and say every minute which step is still running.

    signoff prints a bench's figures only when it ends, and ngspice in batch mode prints nothing
    during a transient, so the bench's own log is the only sign of progress.
    """
    position, started, last_line, deck = 0, time.monotonic(), time.monotonic(), None
    while True:
        running = process.poll() is None
        if log.is_file():
            with open(log, "rb") as stream:
                if stream.seek(0, 2) < position:
                    position = 0
                stream.seek(position)
                data = stream.read()
            complete = data.rfind(b"\n") + 1
            position += complete
            for line in data[:complete].decode(errors="replace").splitlines():
                if line.strip() and not FIGURE_LINE.match(line):
                    print(f"{BENCH}: {line}", flush=True)
                    last_line = time.monotonic()
                if line.startswith("running "):
                    deck = line.removeprefix("running ").strip()
        if not running:
            return process.returncode
        if time.monotonic() - last_line >= QUIET_SECONDS:
            minutes = (time.monotonic() - started) / 60
            doing = f"ngspice is running {deck}" if deck else "signoff is preparing the run"
            print(f"sim: {minutes:.0f} min in, {doing}", flush=True)
            last_line = time.monotonic()
        time.sleep(2)


def figure_table(values_path):
    """The rows of the burst bench with their worst figure, limit and status, as text lines."""
    rows = [row for row in datasheet.config_rows(CONFIG) if row.bench == BENCH]
    values = datasheet.read_values(values_path)
    table = [("row", "worst", "corner", "limit", "status")]
    for row in rows:
        found = values.get(row.name, [])
        unit = f" {row.unit}" if row.unit else ""
        chosen = datasheet.worst(row, found) if found else None
        table.append((row.name, f"{datasheet.number(chosen.value)}{unit}" if chosen else "",
                      chosen.where if chosen else "", row.limit_text(), datasheet.status(row, found, set())))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]


def main():
    parser = argparse.ArgumentParser(description="run the burst bench at one corner and show its progress")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", action="store_true", help="simulate every block as a schematic")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sim")
    arguments = parser.parse_args()

    out = arguments.out.resolve()
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", arguments.corner,
               "--out", os.path.relpath(out, ROOT)] + ["--schematic"] * arguments.schematic
    signoff_log = out.with_name(out.name + ".log")
    # Remove the last run first, so that its log is not followed
    shutil.rmtree(out, ignore_errors=True)
    print("sim: " + " ".join(command), flush=True)
    with open(signoff_log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        code = follow(process, out / "spec" / BENCH / arguments.corner / "command.log")
    text = signoff_log.read_text(errors="replace")
    values = out / "spec" / "values.csv"
    if code != 0 or not values.is_file():
        print(text, end="")
        print(f"sim: signoff exited with {code}", flush=True)
        return code or 1

    # Tabulate and plot the run
    from . import plots

    print(f"sim: signoff's output is in {os.path.relpath(signoff_log, ROOT)}")
    print()
    for line in figure_table(values):
        print(line)
    print()
    source = "schematic" if arguments.schematic else "extracted core"
    plot = out / f"burst_settling_{arguments.corner}.png"
    plots.burst_settling(out / "spec" / BENCH / arguments.corner, plot, arguments.corner, source)
    print(f"sim: settling plot {os.path.relpath(plot, ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
