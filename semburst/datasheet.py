"""Datasheet from the last sign-off run"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("semburst", "schematic", "core")
HEADER = ["row", "where", "value", "unit", "netlist"]

# Every row of every configuration has its place here, binding rows first. A row that is
# missing makes the generator stop, so that no figure is left out of the datasheet unseen.
GROUPS = {
    "Signal path": [
        "bandwidth", "midband_gain", "output_swing", "function_typical", "function", "input_noise",
        "deterministic_jitter", "chain_offset", "tail_margin", "vce_low_impedance_base",
        "vce_high_impedance_base", "input_vcb"],
    "Offset loop": [
        "burst_settling", "residual_offset", "cid_threshold_shift", "loop_margin_fast", "loop_margin_slow",
        "model_agreement", "burst_large_offset", "burst_restart", "function_large_offset",
        "residual_offset_negative", "static_residual", "mode_shift", "injection_gain", "tau_fast", "tau_slow",
        "model_tau_slow", "gm_linearity", "r_vint", "vint_common_mode", "fast_cell_ramp", "cmfb_margin_fast", "cmfb_margin_slow",
        "cmfb_margin_clear", "boost_current", "boost_dead_zone", "boost_off", "int_gm_measures",
        "int_cmfb_measures", "int_tau_measures", "int_boost_measures"],
    "Thermal memory": [
        "memory_thermal", "threshold_measures", "memory_measures"],
    "Wake-up and power": [
        "wake_up", "wake_up_settled", "active_power", "power_down_current", "bias_startup", "bias_wake", "bias_power_down",
        "bandgap_margin", "supply_wake", "supply_creep", "burst_after_wake", "integrator_start",
        "integrator_fast_on", "integrator_power_down", "int_start_measures", "level_shifter_no_vddl"],
    "Sequencer": [
        "logic_bench", "logic_reset", "logic_setup_slack", "logic_hold_slack", "logic_route_violations"],
    "Layout": ["input_gain", "gain_bandwidth", "int_gm_fast_gm"],
}

# Benches whose figures are not from a transistor netlist
MODEL_BENCHES = ("model", "model_fit")
LOGIC_SOURCES = {"seq_bench": "RTL", "seq_reset": "RTL", "seq_flow": "routed netlist"}

# signoff heads each extracted cell in a run's cells.spice with this line
EXTRACTED = re.compile(r"^\* \S+, extracted by ", re.M)


class DatasheetError(RuntimeError):
    """A sign-off table or model result that cannot give a datasheet."""


@dataclass
class Row:
    name: str
    config: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float = None
    high: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        """Distance of a value inside its nearer limit; negative outside."""
        return min(([self.high - value] if self.high is not None else [])
                   + ([value - self.low] if self.low is not None else []))

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}{unit}"
        if self.high is not None:
            return f"{number(self.high)}{unit} max"
        return f"{number(self.low)}{unit} min"


@dataclass
class Value:
    value: float
    where: str
    netlist: str


@dataclass
class Run:
    name: str
    folder: Path
    values: dict
    report: dict
    drawn: dict = field(default_factory=dict)


def number(value):
    text = f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return "0" if text == "-0" else text


def load_config(path):
    """The configuration with its included files, as (rows, corners)."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    included = data.get("include", [])
    specs, corners = [], []
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_corners = load_config(ROOT / name)
        specs += more_specs
        corners += more_corners
    specs += data.get("spec", [])
    corners += data.get("corner", [])
    return specs, corners


def config_rows(path):
    """Rows of one configuration, each with its limits."""
    name = Path(path).stem
    specs, _ = load_config(path)
    rows = []
    for spec in specs:
        row = Row(spec["name"], name, spec["figure"], spec.get("unit", ""), spec.get("about", ""),
                  spec.get("min"), spec.get("max"), spec.get("stretch", False))
        if row.low is None and row.high is None:
            raise DatasheetError(f"row {row.name} of {path} has no limit")
        rows.append(row)
    return rows


def read_values(path):
    """The figures of values.csv, by row, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off table {path}: run the sign-off first (make test), "
                             "or name another run folder with --run")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(HEADER)}")
    values = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path} line {line_number}: {len(line)} fields, expected {len(HEADER)}")
        name, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line_number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path} line {line_number}: row, corner or value is missing")
        if netlist not in ("layout", "schematic", "configured"):
            raise DatasheetError(f"{path} line {line_number}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append(Value(value, where, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def worst(row, values):
    """The value nearest to failing its row, the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(values, key=lambda item: row.margin(item.value))


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        return {}
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def load_run(name, folder):
    folder = Path(folder)
    print(f"datasheet: reading {os.path.relpath(folder / 'spec' / 'values.csv')}", flush=True)
    return Run(name, folder, read_values(folder / "spec" / "values.csv"), read_report(folder))


def source(run, row, values):
    """model, extracted, schematic, or the sequencer's own view, for one row of a run."""
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    # In a configuration of kind models a run on the drawn core still says schematic in
    # values.csv, because the other blocks are schematics. The cells that signoff handed
    # each run tell them apart.
    if row.bench not in run.drawn:
        texts = [path.read_text(errors="replace") for path in (run.folder / "spec" / row.bench).glob("*/cells.spice")]
        run.drawn[row.bench] = any(map(EXTRACTED.search, texts)) if texts else None
    if run.drawn[row.bench] is not None:
        return "extracted" if run.drawn[row.bench] else "schematic"
    return "extracted" if any(item.netlist == "layout" for item in values) else "schematic"


def pending_keys(path):
    if not Path(path).is_file():
        return set()
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def status(row, values, pending):
    if not values:
        return "not measured"
    met = all(row.margin(item.value) >= 0 for item in values)
    word = "met" if met else "missed"
    if row.stretch:
        word += " (stretch)"
    if not met and f"{row.config}:spec:{row.name}" in pending:
        word += ", pending"
    return word


def row_line(run, row, pending):
    values = run.values.get(row.name, [])
    cells = [row.name, (row.about or row.figure).replace("|", r"\|"), row.limit_text()]
    if values:
        chosen = worst(row, values)
        unit = f" {row.unit}" if row.unit else ""
        cells += [f"{number(chosen.value)}{unit}", chosen.where, row.bench, source(run, row, values)]
    else:
        cells += ["", "", row.bench, ""]
    cells += [run.name, status(row, values, pending)]
    return "| " + " | ".join(cells) + " |"


def group_tables(runs, rows, pending):
    """One markdown table a group, rows in the group's order."""
    placed = {name for names in GROUPS.values() for name in names}
    for row in rows:
        if row.name not in placed:
            raise DatasheetError(f"row {row.name} of signoff/{row.config}.toml has no group in GROUPS "
                                 "of semburst/datasheet.py")
    by_name = {row.name: row for row in rows}
    tables = {}
    for group, names in GROUPS.items():
        lines = [row_line(runs[by_name[name].config], by_name[name], pending) for name in names if name in by_name]
        if lines:
            head = "| Row | Figure | Limit | Worst | Corner | Bench | Source | Run | Status |"
            lines = [head, "|---" * 9 + "|"] + lines
        else:
            lines = ["No configuration read holds a row of this group."]
        tables[group] = lines
    return tables


def modified(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit(outputs):
    """HEAD's short hash, and whether tracked files other than the outputs differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    own = {str(Path(path).resolve().relative_to(ROOT)) for path in outputs if Path(path).resolve().is_relative_to(ROOT)}
    changed = [line[3:] for line in changes if line[3:] not in own]
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def changed_inputs(run):
    """Source files that differ from the ones that the run hashed."""
    changed = []
    for name, digest in run.report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def link(target, out_folder):
    return os.path.relpath(target, out_folder)


def ac_section(run, rows, out_folder, corners):
    """The AC response of every corner from the ac runs, as a plot and its caption."""
    from . import plots, spice

    row = next((row for row in rows if row.bench == "ac"), None)
    curves = {}
    for corner in corners:
        path = run.folder / "spec" / "ac" / corner / "ac_response.txt"
        if path.is_file():
            table = spice.read_table(path, ["gain"])
            curves[corner] = (table["x"], table["gain"])
    if not curves or row is None:
        return ["The ac runs of this sign-off wrote no response curve (ac_response.txt), so the AC response "
                "plot is left out.", ""]
    kind = source(run, row, run.values.get(row.name, []))
    output = Path(out_folder) / "datasheet_ac.png"
    print(f"datasheet: writing {output}", flush=True)
    plots.ac_response(curves, output, f"AC response, input pins to the 100 ohm load, ac bench, {kind}")
    return [f"The AC response below is from the ac bench of the {run.name} run at {', '.join(curves)} ({kind}).",
            "", f"![AC response]({link(output, out_folder)})", ""]


def settling_section(run, rows, out_folder):
    """Both 20 mV bursts at the worst corner of burst_settling, from the burst bench's run folder."""
    from . import channel, plots

    row = next((row for row in rows if row.name == "burst_settling"), None)
    values = run.values.get("burst_settling", []) if row else []
    if not values:
        return ["burst_settling was not measured in this run, so the settling plot is left out.", ""]
    chosen = worst(row, values)
    folder = run.folder / "spec" / "burst" / re.sub(r"[^\w.+-]", "_", chosen.where)
    if not (folder / "channel.txt").is_file():
        return [f"The burst run at {chosen.where} left no channel.txt, so the settling plot is left out.", ""]
    kind = source(run, row, values)
    panels = plots.settling_panels(folder, label=f"transistors, {kind}")
    model_folder = run.folder / "spec" / "model" / re.sub(r"[^\w.+-]", "_", chosen.where)
    overlay = (model_folder / "parameters.json").is_file()
    if overlay:
        from model import loop

        parameters = loop.Parameters(**json.loads((model_folder / "parameters.json").read_text()))
        for name, traces in plots.model_traces(folder, parameters).items():
            panels[name] += traces
    log = (folder / "command.log").read_text()
    marks = dict(zip(panels, [channel.parse_value(log, "settle_pos_ns") * 1e-9,
                              channel.parse_value(log, "settle_neg_ns") * 1e-9]))
    output = Path(out_folder) / "datasheet_settling.png"
    print(f"datasheet: writing {output}", flush=True)
    plots.settling_plot(panels, output, f"Burst settling, burst bench, {chosen.where}, {kind}", marks)
    return [f"The settling below is the residual input-referred offset of the +20 mV and -20 mV bursts at "
            f"{chosen.where}, the worst corner of burst_settling in the {run.name} run ({kind}). The grey band "
            "is the 1 mV limit, and the red line is where the bench found each burst settled."
            + (f" The model's residual, with the parameters that the model bench fitted at {chosen.where}, is "
               "drawn over it, raw and averaged over one PRBS7 period." if overlay else
               " The model bench left no parameters at this corner, so the model is not drawn."),
            "", f"![Burst settling]({link(output, out_folder)})", ""]


def layout_section(core, out_folder):
    """DRC, LVS and area of each drawn block from the core run's report, and the layout views."""
    lines = []
    checks = core.report.get("checks", {})
    if checks:
        results = {}
        for check in ("drc", "lvs"):
            for item in checks.get(check, {}).get("items", []):
                results.setdefault(item["name"], {})[check] = f"{item['status']}, {item['text']}"
        areas = core.report.get("figures", {})
        lines += [f"DRC, LVS and areas are from the report of the {core.name} run.", "",
                  "| Block | DRC | LVS | Area (um2) |", "|---|---|---|---|"]
        for block, result in sorted(results.items()):
            area = areas.get(f"{block}.area_um2")
            lines.append(f"| {block} | {result.get('drc', '')} | {result.get('lvs', '')} | "
                         f"{number(area) if area is not None else ''} |")
        lines.append("")
    else:
        lines += [f"The {core.name} run has no report.json, so DRC and LVS are not given here.", ""]
    views = [ROOT / "doc" / f"layout_{block}.png" for block in ("la_input", "la_gain", "la_int_gm")]
    lines += [f"![{path.stem[7:]}]({link(path, out_folder)})" for path in views if path.is_file()]
    return lines + [""]


def faults_section(runs):
    lines = ["| Fault | Run | Result |", "|---|---|---|"]
    for run in runs.values():
        for item in run.report.get("checks", {}).get("faults", {}).get("items", []):
            text = item["text"].split(": ")[0] if item["status"] == "pass" else f"{item['status']}, {item['text']}"
            lines.append(f"| {item['name']} | {run.name} | {text} |")
    if len(lines) == 2:
        return ["No run report holds planted faults, so none are listed.", ""]
    return ["Each planted fault is a patch that signoff applies to a copy of the project. It is caught when "
            "the row or check that it aims at fails with the patch and passes without it.", ""] + lines + [""]


def model_section(path, out_folder):
    """The model's own figures from make model, or a plain statement that they are missing."""
    path = Path(path)
    if not path.is_file():
        return ["The model's results are missing (make model writes them to doc/model_results.json), so this "
                "datasheet gives no model figure.", ""]
    try:
        results = json.loads(path.read_text())
        worst_burst = results["worst"]
        line = (f"The model's worst 20 mV burst is PRBS7 state 0x{int(worst_burst['state']):02x}, "
                f"{'positive' if worst_burst['sign'] > 0 else 'negative'}, at {worst_burst['corner']}, "
                f"and settles in {number(float(worst_burst['settle_ns']))} ns.")
        rerun = results.get("transistor_rerun_ns")
        cid = results.get("cid_mv", {})
        lengths = sorted({length for shifts in cid.values() for length in shifts}, key=int)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path} is not the model's results: {error!r}") from None
    lines = [f"These figures are from make model ({path.name}, {modified(path)}), on the model's "
             "parameters fitted at each corner.", "", line]
    if rerun is not None:
        lines[-1] += f" make model reran that burst once on transistors, where it settles in {number(float(rerun))} ns."
    lines.append("")
    if cid:
        lines += ["Largest move of the residual offset over a run of identical digits, model:", "",
                  "| Corner | " + " | ".join(f"{length} digits (mV)" for length in lengths) + " |",
                  "|---" * (len(lengths) + 1) + "|"]
        for corner, shifts in cid.items():
            lines.append(f"| {corner} | " + " | ".join(
                number(float(shifts[length])) if length in shifts else "" for length in lengths) + " |")
        lines.append("")
    for name, title in (("model_cid.png", "Model CID shift"), ("model_sensitivity.png", "Model sensitivity")):
        if (path.parent / name).is_file():
            lines += [f"![{title}]({link(path.parent / name, out_folder)})", ""]
    return lines


def corner_table(corners):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Passives and HBT |", "|---|---|---|---|---|"]
    for corner in corners:
        parts = sorted({corner.get(part, "typical") for part in ("res", "cap", "hbt")})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{', '.join(parts)} |")
    return lines + [""]


def datasheet(runs, configs, model, out, pending_path=ROOT / "signoff" / "pending", with_plots=True):
    """The datasheet's text; plots are written beside out."""
    out = Path(out)
    out_folder = out.parent
    rows = [row for path in configs for row in config_rows(path)]
    _, corners = load_config(configs[0])
    corner_names = [corner["name"] for corner in corners]
    pending = pending_keys(pending_path)
    tables = group_tables(runs, rows, pending)
    outputs = [out, out_folder / "datasheet_ac.png", out_folder / "datasheet_settling.png"]

    lines = ["# SemBurstLimiter datasheet", "",
             f"Generated by `make datasheet` (semburst/datasheet.py) at {commit(outputs)} from the tables of the "
             "last sign-off run and the model's results. Do not edit it by hand.", "",
             "SemBurstLimiter is a DC-coupled 10 Gb/s burst-mode limiting amplifier macro on IHP SG13G2. Each row "
             "below gives the worst figure over the corners that it covers, with the corner where it was found.",
             "The source is extracted where the run simulated the drawn core (la_input, la_gain, la_int_gm) "
             "extracted from its layout, and schematic where every block was a schematic. Rows of the model "
             "bench are tagged model, and the sequencer's rows come from its RTL or its routed netlist.", "",
             "## Runs", "", "| Run | Folder | Tables written | Verdict |", "|---|---|---|---|"]
    for run in runs.values():
        verdict = run.report.get("verdict", "no report (not a sign-off)")
        folder = os.path.relpath(run.folder, ROOT)
        lines.append(f"| {run.name} | {folder} | {modified(run.folder / 'spec' / 'values.csv')} | {verdict} |")
    lines.append("")
    for run in runs.values():
        changed = changed_inputs(run)
        if changed:
            lines += [f"Note that these files differ from the ones that the {run.name} run read: "
                      f"{', '.join(changed)}.", ""]
    lines += ["The corners are these:", ""] + corner_table(corners)

    sections = {group: list(table) + [""] for group, table in tables.items()}
    semburst = runs[configs[0].stem] if configs[0].stem in runs else next(iter(runs.values()))
    if with_plots:
        sections["Signal path"] += ac_section(semburst, rows, out_folder, corner_names)
        sections["Offset loop"] += settling_section(semburst, rows, out_folder)
    core = runs.get("core")
    if core is not None:
        sections["Layout"] += layout_section(core, out_folder)
    for group, body in sections.items():
        lines += [f"## {group}", ""] + body
    lines += ["## Model", ""] + model_section(model, out_folder)
    lines += ["## Planted faults", ""] + faults_section(runs)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the datasheet from the last sign-off run")
    parser.add_argument("--run", action="append", default=[], metavar="NAME=FOLDER",
                        help="read configuration NAME from this run folder instead of build/signoff/NAME")
    parser.add_argument("--model", type=Path, default=ROOT / "doc" / "model_results.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()

    folders = {name: ROOT / "build" / "signoff" / name for name in CONFIGS}
    for given in arguments.run:
        name, _, folder = given.partition("=")
        if name not in folders or not folder:
            parser.error(f"--run takes NAME=FOLDER with NAME one of {', '.join(CONFIGS)}")
        folders[name] = Path(folder).resolve()
    try:
        runs = {name: load_run(name, folder) for name, folder in folders.items()}
        configs = [ROOT / "signoff" / f"{name}.toml" for name in CONFIGS]
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        text = datasheet(runs, configs, arguments.model, arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"datasheet: wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
