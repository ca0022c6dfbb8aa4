"""Offset loop model studies, run by make model"""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import loop  # noqa: E402

from . import channel  # noqa: E402
from .measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SENSITIVITY_CORNERS = ("tt", "ss_hot")
CHAIN_OFFSET_3SIGMA = 11.05e-3
OFFSETS = (channel.OFFSET, channel.OFFSET + CHAIN_OFFSET_3SIGMA)
RUN_LENGTHS = (16, 32, 64, 128, 256, 512, 1024)
FIGURE = re.compile(r"([a-z_]+)=(-?[0-9.eE+-]+)")


def load(folder):
    """Parameters that model_fit wrote at one corner"""
    path = Path(folder) / "parameters.json"
    if not path.exists():
        raise MeasurementError(f"no model fit in {folder}")
    parameters = loop.Parameters(**json.loads(path.read_text()))
    parameters.check()
    return parameters


def burst_settle(parameters, state, offset, timing=None):
    """Settling of one burst of the burst bench's length: averaged, raw last exit, and at the fall of bw_switch"""
    timing = timing or loop.Timing()
    bits, _ = channel.burst_bits(channel.BURST_WINDOW, with_runs=False, state=state)
    time, resid, _, _ = loop.burst(parameters, bits, offset, timing)
    figures = loop.settling(time, resid, 0.0, timing.bw_fall, channel.BURST_WINDOW)
    at_bw = float(np.interp(timing.bw_fall, time, resid))
    return figures["settle"], figures["raw"], at_bw


def _burst_job(job):
    corner, parameters, state, offset = job
    settle, raw, at_bw = burst_settle(parameters, state, offset)
    return corner, state, offset, settle, raw, at_bw


def sweep_states(fits, jobs):
    """Every PRBS7 start state, both signs and both offsets, at each corner"""
    work = [(corner, parameters, state, sign * offset) for corner, parameters in fits.items()
            for state in range(1, 128) for offset in OFFSETS for sign in (+1, -1)]
    print(f"model study: {len(work)} model bursts on {jobs} workers", flush=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_burst_job, work, chunksize=8))


def cid_shifts(parameters):
    """Largest residual move over runs of identical digits of each length, either level"""
    return {length: max(loop.run_shift(parameters, channel.OFFSET, length, level) for level in (+1, -1))
            for length in RUN_LENGTHS}


def sensitivities(parameters, state, sign):
    """Settling of the worst burst against tau_fast, fast_count, ramp length and offset"""
    offset = sign * channel.OFFSET
    results = {}
    rows = []
    for scale in (0.5, 0.7, 1.0, 1.4, 2.0):
        changed = dataclasses.replace(parameters, gm_fast=parameters.gm_fast / scale)
        rows.append((loop.loop_tau(changed, preamble=True) * 1e9, burst_settle(changed, state, offset)[0] * 1e9))
    results["tau_fast_ns"] = rows
    rows = []
    for count in range(6, 13):
        timing = loop.Timing(bw_fall=loop.Timing().clear_fall + count * loop.CLOCK)
        rows.append((count, burst_settle(parameters, state, offset, timing)[0] * 1e9))
    results["fast_count"] = rows
    rows = []
    for scale in (0.5, 0.75, 1.0, 1.5, 2.0):
        ramp = [[time * scale, share] for time, share in parameters.ramp]
        changed = dataclasses.replace(parameters, ramp=ramp)
        rows.append((scale, burst_settle(changed, state, offset)[0] * 1e9))
    results["ramp_scale"] = rows
    rows = []
    for offset_mv in (5, 10, 20, 31.05, 40):
        rows.append((offset_mv, burst_settle(parameters, state, sign * offset_mv * 1e-3)[0] * 1e9))
    results["offset_mv"] = rows
    return results


def transistor_rerun(corner, state, sign):
    """The model's worst 20 mV burst once on transistors, with the sweep's single-burst bench"""
    name = "pos" if sign > 0 else "neg"
    out = ROOT / "build" / "model" / f"transistor_{corner}_{state:02x}_{name}"
    command = ["signoff", "sim", "signoff/sweeps/sweep.toml", "burst_single", "--corner", corner, "--out", str(out),
               "-D", f"state=0x{state:02x}", "-D", f"sign={name}", "-D", "offset=20"]
    print("model study: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("burst_single ") and f"settle_{name}_ns=" in line:
            figures = dict(FIGURE.findall(line))
            return float(figures[f"settle_{name}_ns"]), float(figures[f"at_bw_{name}_mv"])
    raise MeasurementError(f"the transistor rerun gave no settling, see {out.relative_to(ROOT)}")


def plot_sensitivity(results, path):
    """One panel a parameter, one line a corner; the top of each axis is a burst that never settled"""
    figure, axes = plt.subplots(2, 2, figsize=(7, 5), dpi=100)
    panels = (("tau_fast_ns", "tau_fast (ns)"), ("fast_count", "fast_count (cycles)"),
              ("ramp_scale", "ramp length, relative"), ("offset_mv", "offset (mV)"))
    for axis, (key, label) in zip(axes.flat, panels):
        for corner, result in results.items():
            x, y = np.array(result[key]).T
            axis.plot(x, y, "o-", label=corner)
        axis.axhline(40, color="tab:red", linewidth=0.8)
        axis.set_ylim(0, (channel.BURST_WINDOW - loop.PRBS7_PERIOD / 2) * 1e9 + 2)
        axis.set_xlabel(label)
        axis.set_ylabel("settling (ns)")
        axis.legend(fontsize=7)
    figure.suptitle(f"Model settling of the burst bench's +20 mV burst (state 0x{channel.WORST_STATE:02x})",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_cid(cid, path):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, shifts in cid.items():
        axis.loglog(list(shifts), [value * 1e3 for value in shifts.values()], "o-", label=corner)
    axis.axhline(1, color="tab:red", linewidth=0.8)
    axis.set_xlabel("identical digits")
    axis.set_ylabel("residual shift (mV)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(fits, bursts, cid, worst, sensitivity, rerun, command):
    """doc/model.rst text"""
    lines = ["Offset loop model", "=================", "",
             "The model in model/loop.py takes every parameter from the block runs of model_fit at the same",
             "corner on the extracted core, and runs bursts and identical-digit runs in the input-referred",
             "domain. This page is generated by ``make model``, with the command below, and is committed with",
             "its generator (semburst/model_study.py).", "", f"Made by ``{command}``.", "",
             "Parameters", "----------", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - A", "     - Vlim (mV)", "     - Gm_fast (uS)", "     - C_I (pF)",
             "     - k", "     - tau_fast (ns)", "     - tau_slow (ns)", "     - thermal (mV)",
             "     - tau_thermal (ns)"]
    for corner, p in fits.items():
        lines += [f"   * - {corner}", f"     - {p.gain:.1f}", f"     - {p.limit * 1e3:.0f}",
                  f"     - {p.gm_fast * 1e6:.0f}", f"     - {p.c_int * 1e12:.2f}", f"     - {p.injection_gain:.4f}",
                  f"     - {loop.loop_tau(p, True) * 1e9:.2f}", f"     - {loop.loop_tau(p, False) * 1e9:.0f}",
                  f"     - {p.thermal * 1e3:+.2f}", f"     - {p.tau_thermal * 1e9:.1f}"]
    lines += ["", "Bursts over every PRBS7 start state", "-----------------------------------", "",
              "Each corner ran 127 start states, both signs, at 20 mV and at 20 mV plus the chain's 3-sigma",
              "offset (31.05 mV). Settling is taken from the residual averaged over one PRBS7 period, as the",
              "model bench takes it, with the raw last exit of the band beside it.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Offset (mV)",
              "     - Worst averaged (ns)", "     - Its state and sign", "     - Worst raw exit (ns)",
              "     - Unsettled runs"]
    for corner in fits:
        for offset in OFFSETS:
            rows = [row for row in bursts if row[0] == corner and abs(abs(row[2]) - offset) < 1e-9]
            worst_row = max(rows, key=lambda row: row[3])
            unsettled = sum(1 for row in rows if row[3] >= channel.BURST_WINDOW - loop.PRBS7_PERIOD / 2 - 1e-10)
            lines += [f"   * - {corner}", f"     - {offset * 1e3:.2f}", f"     - {worst_row[3] * 1e9:.2f}",
                      f"     - 0x{worst_row[1]:02x} {'pos' if worst_row[2] > 0 else 'neg'}",
                      f"     - {max(row[4] for row in rows) * 1e9:.2f}", f"     - {unsettled}"]
    corner, state, sign, settle = worst
    lines += ["", f"The worst 20 mV burst of the model is state 0x{state:02x}, "
              f"{'positive' if sign > 0 else 'negative'}, at {corner}: {settle * 1e9:.2f} ns averaged."]
    if rerun:
        lines += [f"Rerun once on transistors (burst_single of the sweep configuration, {corner}, extracted core),",
                  f"it settles in {rerun[0]:.2f} ns by the burst bench's raw last exit, with {rerun[1]:+.3f} mV when",
                  "bw_switch falls."]
    lines += ["", "Identical digits", "----------------", "",
              "Largest move of the residual over a run of identical digits in payload, either level, 20 mV",
              "burst, from a settled loop.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner"] + [f"     - {length}" for length in RUN_LENGTHS]
    for corner, shifts in cid.items():
        lines += [f"   * - {corner}"] + [f"     - {shifts[length] * 1e3:.3f} mV" for length in RUN_LENGTHS]
    lines += ["", ".. image:: model_cid.png", "", "Sensitivity", "-----------", "",
              f"The burst bench's +20 mV burst (state 0x{channel.WORST_STATE:02x}) at "
              f"{' and '.join(SENSITIVITY_CORNERS)}, with one parameter moved at a time. tau_fast is moved "
              "through Gm_fast. A burst drawn at the top of the axis did not settle in its window.", "",
              ".. image:: model_sensitivity.png", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="model studies over the fits of make model")
    parser.add_argument("fits", type=Path, help="run folder of model_fit, one sub-folder a corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--no-transistor", action="store_true", help="leave out the transistor rerun")
    args = parser.parse_args()

    fits = {corner: load(args.fits / corner) for corner in CORNERS}
    bursts = sweep_states(fits, args.jobs)
    twenty = [row for row in bursts if abs(abs(row[2]) - channel.OFFSET) < 1e-9]
    worst_row = max(twenty, key=lambda row: row[3])
    worst = (worst_row[0], worst_row[1], int(np.sign(worst_row[2])), worst_row[3])
    print(f"model study: worst 20 mV burst {worst[0]} 0x{worst[1]:02x} {worst[2]:+d}: {worst[3] * 1e9:.2f} ns",
          flush=True)
    print("model study: identical-digit runs", flush=True)
    cid = {corner: cid_shifts(parameters) for corner, parameters in fits.items()}
    print("model study: sensitivities", flush=True)
    sensitivity = {corner: sensitivities(fits[corner], channel.WORST_STATE, +1) for corner in SENSITIVITY_CORNERS}
    rerun = None if args.no_transistor else transistor_rerun(worst[0], worst[1], worst[2])

    args.out.mkdir(parents=True, exist_ok=True)
    plot_sensitivity(sensitivity, args.out / "model_sensitivity.png")
    plot_cid(cid, args.out / "model_cid.png")
    command = "make model"
    (args.out / "model.rst").write_text(report(fits, bursts, cid, worst, sensitivity, rerun, command))
    results = {"worst": {"corner": worst[0], "state": worst[1], "sign": worst[2], "settle_ns": worst[3] * 1e9},
               "transistor_rerun_ns": rerun[0] if rerun else None,
               "cid_mv": {corner: {str(k): v * 1e3 for k, v in shifts.items()} for corner, shifts in cid.items()},
               "sensitivity": sensitivity,
               "note": "generated by make model (semburst/model_study.py)"}
    (args.out / "model_results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(f"model study: wrote {args.out / 'model.rst'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
