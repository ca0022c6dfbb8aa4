"""ngspice runs for command benches"""

import os
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError

ERROR_WORDS = ("error", "timestep too small", "singular matrix", "simulation interrupted", "aborted")


def corner_environment():
    """The run folder, model header, cell netlist and TIA common mode that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCM_IN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not run by signoff: " + ", ".join(missing) + " unset")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VCM_IN"]))


def run(deck_text, folder, name, timeout_minutes=38):
    """Write a deck, run ngspice in batch mode on one thread, and fail on any error line."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout_minutes * 60)
    text = log.read_text(errors="replace")
    bad = error_lines(text)
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed in {deck.name}: " + (bad[0] if bad else f"exit {result.returncode}"))
    return text


def error_lines(text):
    """Lines of an ngspice log that report an error.

    A warning can be written into the middle of another line (an OSDI model's debug output), so
    only the text ahead of the word warning is searched.
    """
    bad = []
    for line in text.splitlines():
        head = line.lower().split("warning")[0]
        if "errors = " in head:
            continue
        if any(word in head for word in ERROR_WORDS):
            bad.append(line)
    return bad


def read_table(path, columns):
    """Read a wrdata file: pairs of (x, value) columns, one pair a vector."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"missing simulation output {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasurementError(f"{path.name} has {data.shape[1]} columns, expected {2 * len(columns)}")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table
