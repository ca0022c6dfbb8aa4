#!/usr/bin/env python3
# PRBS7 state sweep of the burst
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sweeps/sweep.toml"
FIGURE = re.compile(r"([a-z_]+)=(-?[0-9.eE+-]+)")


def states(count):
    """PRBS7 states spread evenly along the sequence, every 127 // count shifts from 0x7f."""
    state, picked = 0x7F, []
    for index in range(127):
        if index % (127 // count) == 0 and len(picked) < count:
            picked.append(state)
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
    return picked


def parse(text, sign):
    """settle_ns and at_bw_mv of one single-burst run, from the summary line that signoff prints."""
    for line in text.splitlines():
        if line.startswith("burst_single ") and f"settle_{sign}_ns=" in line:
            figures = dict(FIGURE.findall(line))
            return float(figures[f"settle_{sign}_ns"]), float(figures[f"at_bw_{sign}_mv"])
    raise ValueError("no burst_single figures in the output")


def run(corner, state, sign, offset, schematic):
    out = ROOT / "build" / "sweep" / f"{corner}_{state:02x}_{sign}_{offset:g}"
    command = ["signoff", "sim", CONFIG, "burst_single", "--corner", corner, "--out", str(out),
               "-D", f"state=0x{state:02x}", "-D", f"sign={sign}", "-D", f"offset={offset:g}"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        settle, at_bw = parse(result.stdout, sign)
        return corner, state, sign, settle, at_bw, ""
    except (ValueError, KeyError):
        return corner, state, sign, None, None, f"failed, see {out.relative_to(ROOT)}"


def main():
    parser = argparse.ArgumentParser(description="burst settling over PRBS7 start states and both signs")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--states", type=int, default=16)
    parser.add_argument("--offset-mv", type=float, default=20.0)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--record", type=Path, help="reStructuredText file to append the table to")
    args = parser.parse_args()

    jobs = [(corner, state, sign) for corner in args.corners.split(",")
            for state in states(args.states) for sign in ("pos", "neg")]
    print(f"sweep: {len(jobs)} single-burst runs on {args.jobs} workers", flush=True)
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, *job, args.offset_mv, args.schematic) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            row = future.result()
            rows.append(row)
            corner, state, sign, settle, at_bw, note = row
            shown = note or f"settle {settle:.2f} ns, at bw_switch {at_bw:+.3f} mV"
            print(f"sweep: {corner} 0x{state:02x} {sign}: {shown} ({len(rows)} of {len(jobs)})", flush=True)

    rows.sort(key=lambda row: (row[0], row[1], row[2]))
    source = "schematic" if args.schematic else "extracted core where drawn"
    command = "python3 benches/sweep.py " + " ".join(sys.argv[1:])
    lines = ["", f"{args.offset_mv:g} mV bursts over PRBS7 start states ({source})",
             "-" * 60, "", f"Made by ``{command}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - State", "     - Sign", "     - settle_ns", "     - at_bw_mv"]
    for corner, state, sign, settle, at_bw, note in rows:
        lines += [f"   * - {corner}", f"     - 0x{state:02x}", f"     - {sign}",
                  f"     - {settle:.2f}" if settle is not None else f"     - {note}",
                  f"     - {at_bw:+.3f}" if at_bw is not None else "     -"]
    lines.append("")
    for corner in args.corners.split(","):
        done = [row for row in rows if row[0] == corner and row[3] is not None]
        if done:
            worst = max(done, key=lambda row: row[3])
            lines.append(f"Worst at {corner}: state 0x{worst[1]:02x}, {worst[2]}, {worst[3]:.2f} ns.")
    failed = [row for row in rows if row[3] is None]
    if failed:
        lines.append(f"{len(failed)} runs failed and are listed above as failed.")
    lines.append("")
    text = "\n".join(lines)
    print(text)
    if args.record:
        with open(args.record, "a") as handle:
            handle.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
