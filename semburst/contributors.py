"""Largest noise contributors from an ngspice noise2 print"""

import re
import sys
from pathlib import Path

from .measure import MeasurementError

LINE = re.compile(r"^onoise_total(?:_(.+?))? = ([-+0-9.eE]+)$")
KINDS = (("nr1", "rppd"), ("qnpn13g2", "npn13G2"), ("nsg13_hv_nmos", "hv NMOS"), ("nsg13_hv_pmos", "hv PMOS"))


def device_totals(text):
    """Total integrated output noise (V rms) of each device, and of the whole circuit."""
    entries, total = {}, None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
        elif " " not in name:
            entries[name] = value
    if total is None or total <= 0:
        raise MeasurementError("no onoise_total in the noise print")
    if not entries:
        raise MeasurementError("no device totals in the noise print (is .option noiseall set?)")
    # Drop the parts of a device (thermal, 1/f, rb) where the device's own total is printed
    devices = {name: value for name, value in entries.items()
               if not any(name.startswith(other + "_") for other in entries if other != name)}
    return devices, total


def kind(name):
    last = name.rsplit(".", 1)[-1].lower()
    for key, label in KINDS:
        if last.startswith(key):
            return label
    return "other"


def table(devices, total, count=12):
    """reStructuredText table of the largest contributors by share of the output noise power."""
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    shares = {name: (value / total) ** 2 for name, value in devices.items()}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - Kind", "     - Output noise (uVrms)", "     - Share of noise power"]
    for name, value in ranked[:count]:
        lines += [f"   * - ``{name}``", f"     - {kind(name)}", f"     - {value * 1e6:.1f}",
                  f"     - {100 * shares[name]:.1f} %"]
    by_kind = {}
    for name, share in shares.items():
        by_kind[kind(name)] = by_kind.get(kind(name), 0.0) + share
    summary = ", ".join(f"{label} {100 * share:.1f} %" for label, share in
                        sorted(by_kind.items(), key=lambda item: item[1], reverse=True))
    return "\n".join(lines) + "\n\nShare of the output noise power by device kind: " + summary + ".\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m semburst.contributors RUN_LOG OUT_RST")
    log = Path(argv[1])
    if not log.exists():
        raise SystemExit(f"contributors: {log} is missing")
    devices, total = device_totals(log.read_text(errors="replace"))
    text = ("Noise contributors\n==================\n\n"
            "Integrated output noise from 10 MHz to 6 GHz of each device, payload mode, tt, schematic, "
            f"with the bench source and load resistors noiseless. Total {total * 1e6:.1f} uVrms at the "
            "output. Made by ``make noise-contributors``.\n\n" + table(devices, total))
    Path(argv[2]).write_text(text)
    print(text)


if __name__ == "__main__":
    main(sys.argv)
