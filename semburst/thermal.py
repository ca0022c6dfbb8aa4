"""Self-heating attribution of the memory and threshold benches"""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError
from .spice import error_lines

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("memory", "threshold")
FIGURES = {"memory": ("memory_5ns_pos_mv", "memory_bw_pos_mv", "memory_bw_mv"),
           "threshold": ("threshold_run_mv", "threshold_plain_mv", "threshold_shift_mv")}

# Cases: the blocks whose HBTs run without self-heating. g1 and g2 are the two la_gain instances.
CASES = [("as designed", ()), ("la_input", ("la_input",)), ("g1", ("g1",)), ("g2", ("g2",)),
         ("g1 and g2", ("g1", "g2")), ("la_driver", ("la_driver",)),
         ("every block", ("la_input", "g1", "g2", "la_driver", "la_bias"))]
INSTANCES = {"g1": "Xgain1", "g2": "Xgain2"}
NPN = re.compile(r"^(\S+\s.*\bnpn13g2\b.*)$", re.M | re.I)


def cool(cells, deck, blocks):
    """The cells and the deck with selft=0 on every npn13G2 of the named blocks.

    A la_gain instance is cooled through a copy of la_gain under a second name, so the other
    instance keeps its self-heating.
    """
    for block in blocks:
        if block in INSTANCES:
            body = subckt(cells, "la_gain")
            copy = NPN.sub(r"\1 selft=0", body).replace(".subckt la_gain ", ".subckt la_gain_cool ", 1)
            copy = copy.replace(".ends la_gain", ".ends la_gain_cool", 1)
            if "la_gain_cool" not in cells:
                cells = cells + "\n" + copy
            line = re.compile(rf"^({INSTANCES[block]} .*) la_gain[ \t]*$", re.M | re.I)
            deck, count = line.subn(r"\1 la_gain_cool", deck)
            if count != 1:
                raise MeasurementError(f"no single {INSTANCES[block]} line in the deck")
        else:
            body = subckt(cells, block)
            cells = cells.replace(body, NPN.sub(r"\1 selft=0", body), 1)
    return cells, deck


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {name}")
    if not NPN.search(match.group(0)):
        raise MeasurementError(f"subcircuit {name} holds no npn13G2")
    return match.group(0)


def figures(log, bench):
    """The bench's figures from an ngspice log; a missing one or a failed measure is an error."""
    values = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", log, re.M))
    if values.get("meas_failures") != "0":
        raise MeasurementError(f"{bench}: meas_failures = {values.get('meas_failures')}")
    try:
        return [float(values[name]) for name in FIGURES[bench]]
    except KeyError as missing:
        raise MeasurementError(f"{bench}: {missing} not printed") from None


def run_case(base, bench, corner, name, blocks, out):
    """Rerun one bench's deck from a signoff run folder with the named blocks cooled."""
    source = base / "spec" / bench / corner
    folder = out / bench / re.sub(r"\W+", "_", name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells, deck = cool((source / "cells.spice").read_text(), (source / "run.sp").read_text(), blocks)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    shutil.copy(base / "spice" / ".spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = error_lines(log)
    if result.returncode != 0 or bad:
        raise MeasurementError(f"{bench} {name}: " + (bad[0] if bad else f"exit {result.returncode}"))
    return figures(log, bench)


def table(bench, corner, rows):
    heads = {"memory": ["5 ns after the step, + (mV)", "bw_switch, + (mV)", "memory_bw_mv"],
             "threshold": ["after the run (mV)", "after a lone one (mV)", "threshold_shift_mv"]}[bench]
    lines = [f".. list-table:: {bench} bench at {corner}, selft=0 on the named blocks",
             "   :header-rows: 1", "", "   * - Without self-heating"]
    lines += [f"     - {head}" for head in heads]
    for name, values in rows:
        lines.append(f"   * - {name}")
        if isinstance(values, str):
            lines += [f"     - failed: {values}", "     -", "     -"]
        else:
            lines += [f"     - {value:+.3f}" for value in values]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="memory and threshold benches with self-heating off block by block")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "thermal")
    parser.add_argument("--record", type=Path, help="reStructuredText file to write the tables to")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    base = args.out / "signoff"
    print(f"thermal: memory and threshold benches at {args.corner} through signoff", flush=True)
    # signoff exits non-zero when a row misses, as memory_thermal does, so its run folders are
    # checked instead: each case below fails on a missing deck or a failed measure.
    command = ["signoff", "sim", "signoff/semburst.toml", *BENCHES, "--corner", args.corner, "--out", str(base)]
    subprocess.run(command, cwd=ROOT)
    for bench in BENCHES:
        for name in ("run.sp", "cells.spice"):
            if not (base / "spec" / bench / args.corner / name).exists():
                raise MeasurementError(f"the signoff run left no {name} for {bench}")

    jobs = [(bench, name, blocks) for bench in BENCHES for name, blocks in CASES]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_case, base, bench, args.corner, name, blocks, args.out): (bench, name)
                   for bench, name, blocks in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, name = futures[future]
            try:
                results[bench, name] = future.result()
                print(f"thermal: {bench}, {name}: {results[bench, name][-1]:+.3f} mV", flush=True)
            except MeasurementError as error:
                results[bench, name] = str(error)
                print(f"thermal: {bench}, {name}: failed, {error}", flush=True)

    text = "\n\n".join(table(bench, args.corner, [(name, results[bench, name]) for name, _ in CASES])
                       for bench in BENCHES)
    failed = [key for key, value in results.items() if isinstance(value, str)]
    if failed:
        text += f"\n\n{len(failed)} of {len(results)} runs failed and are listed above as failed."
    print(text)
    if args.record:
        made = f"python3 -m semburst.thermal --corner {args.corner} --record {args.record}"
        args.record.write_text(f".. Written by semburst/thermal.py: ``{made}``\n\n{text}\n")
        print(f"thermal: wrote {args.record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
