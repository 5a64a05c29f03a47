#!/usr/bin/env python3

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cowhold import post  # noqa: E402
from cowhold.sampling import read_wrdata  # noqa: E402
from cowhold.spectrum import RecordError, sfdr_dbc, spectrum  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODE_NAMES = {0: "fast", 1: "low power"}
SWEEP_COLUMNS = ["kind", "corner", "mode", "f1_hz", "f2_hz", "i_c_a", "im3_dbc", "iip3_dbm", "status"]
SWEEP_GOOD = {"ok", "pass"}
SWEEP_LINES = 8
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

# ROUNDING
# A Decimal is the step that a figure of the unit is rounded to, an int its significant digits.
PRECISION = {
    "dB": Decimal("0.1"), "dBc": Decimal("0.1"), "dBm": Decimal("0.1"),
    "GHz": Decimal("0.01"),
    "mV": 3, "µV": 3, "uA": 3, "µA": 3,
    "%FS": 2,
    "V": Decimal("0.01"),
    "mW": Decimal("0.1"),
    "ns": Decimal("0.1"),
}
DIGITS = 3                  # any other unit
NEAR_LIMIT_V = 0.02         # a V figure this close to its limit keeps three decimals
NEAR_LIMIT_STEP = Decimal("0.001")
NAME_UNITS = {"db": "dB", "dbc": "dBc", "dbm": "dBm", "mv": "mV", "uv": "µV", "ns": "ns"}


class DatasheetError(Exception):
    """An input that the datasheet cannot be written without."""


# PARSING

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str
    params: tuple
    sample: int | None
    value: float
    unit: str
    netlist: str

    @property
    def lp(self):
        lp = dict(self.params).get("lp")
        return None if lp is None else int(float(lp))


def parse_where(text):
    """Corner, sorted (key, value) pairs and mismatch sample of a values.csv location."""
    words = text.split()
    if not words:
        raise ValueError("empty location")
    corner, params, sample = words[0], {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, None)
            if number is None or not number.isdigit():
                raise ValueError(f"'sample' without a number in {text!r}")
            sample = int(number)
        elif "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise ValueError(f"cannot read {word!r} in {text!r}")
            params[key] = value
        else:
            raise ValueError(f"cannot read {word!r} in {text!r}")
    return corner, tuple(sorted(params.items())), sample


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the run folder must hold spec/values.csv")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header must be {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            corner, params, sample = parse_where(where)
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        values.append(Value(row, where, corner, params, sample, value, unit, netlist))
    return values


def read_figures(path):
    """Figures printed as 'name = number' in a log, the last of each name, and the lines that look
    like figures but hold no number."""
    figures, unparsed = {}, []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif ASSIGNMENT.match(line) and line.count("=") == 1:
            unparsed.append(line.strip())
    return figures, unparsed


def parse_folder(name, corners):
    """Corner, (key, value) pairs and sample of a run folder name such as ss_hot_lp_1_sample_3."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            break
    else:
        raise ValueError(f"folder {name!r} starts with no known corner")
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(words) % 2:
        raise ValueError(f"folder {name!r} does not end in key_value pairs")
    params, sample = {}, None
    for key, value in zip(words[::2], words[1::2]):
        if key == "sample":
            sample = int(value)
        else:
            params[key] = value
    return corner, tuple(sorted(params.items())), sample


def read_sweep(path):
    """Rows of the im3-sweep CSV, the rows left out with why, and the header's comment lines."""
    text = Path(path).read_text().splitlines()
    comments = [line.lstrip("#").strip() for line in text if line.startswith("#")]
    lines = [line for line in text if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path} holds no header line")
    reader = csv.DictReader(lines)
    absent = [name for name in SWEEP_COLUMNS if name not in (reader.fieldnames or [])]
    if absent:
        raise DatasheetError(f"{path} lacks the columns {', '.join(absent)}")

    rows, skipped = [], []
    for record in reader:
        status = (record["status"] or "").strip()
        if status.lower() not in SWEEP_GOOD:
            skipped.append(f"status {status.split(':')[0] or 'empty'}")
            continue
        try:
            numbers = {name: float(record[name]) for name in ("f1_hz", "f2_hz", "i_c_a", "im3_dbc")}
        except (TypeError, ValueError):
            skipped.append("a number that cannot be read")
            continue
        if not all(math.isfinite(value) for value in numbers.values()):
            skipped.append("a number that is not finite")
            continue
        kind = (record["kind"] or "").strip().lower()
        if kind not in ("model", "transistor"):
            skipped.append(f"kind {kind or 'empty'}")
            continue
        rows.append({"kind": kind, "corner": record["corner"].strip(),
                     "mode": record["mode"].strip(), "netlist": (record.get("netlist") or "").strip(),
                     **numbers})
    return rows, skipped, comments


def read_spec(limits_path, config_path):
    """Corners and [[spec]] rows of the limits file, then the configuration's own rows."""
    documents = []
    for path in (limits_path, config_path):
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        with path.open("rb") as handle:
            documents.append(tomllib.load(handle))
    limits, config = documents
    corners = limits.get("corner", [])
    rows = [dict(row, project=False) for row in limits.get("spec", [])]
    rows += [dict(row, project=True) for row in config.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{limits_path} holds no [[corner]] or no [[spec]]")
    return corners, rows


# JUDGEMENT

def meets(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def margin(value, row):
    """Distance to the nearer limit, negative when the value is outside it."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(values, row):
    return min(values, key=lambda value: margin(value.value, row))


def number(value, unit="", row=None):
    """A figure rounded half away from zero to what its unit supports."""
    precision = PRECISION.get(unit, DIGITS)
    if unit == "V" and row and ("min" in row or "max" in row) and abs(margin(value, row)) < NEAR_LIMIT_V:
        precision = NEAR_LIMIT_STEP
    exact = Decimal(repr(float(value)))
    if isinstance(precision, int):
        if exact == 0:
            return "0"
        precision = Decimal(1).scaleb(exact.adjusted() - precision + 1)
    rounded = exact.quantize(precision, rounding=ROUND_HALF_UP)
    return f"{abs(rounded) if rounded == 0 else rounded:f}"


def unit_of(name):
    """Unit of a printed figure from the end of its name, as in pedestal_mv."""
    return NAME_UNITS.get(name.rsplit("_", 1)[-1], "")


def limit_number(value):
    return f"{value:g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{limit_number(row['min'])} to {limit_number(row['max'])} {unit}"
    elif "min" in row:
        text = f"≥ {limit_number(row['min'])} {unit}"
    else:
        text = f"≤ {limit_number(row['max'])} {unit}"
    return text + (" (project)" if row.get("project") else "")


def place(value, with_corner=True):
    parts = [value.corner] if with_corner else []
    if value.lp is not None:
        parts.append(MODE_NAMES.get(value.lp, f"lp={value.lp}"))
    parts += [f"{key}={text}" for key, text in value.params if key != "lp"]
    if value.sample is not None:
        parts.append(f"sample {value.sample}")
    return ", ".join(parts)


def typical_text(values, row):
    typical = [value for value in values if value.corner == "tt"]
    if not typical:
        return "no tt value"
    parts = []
    for lp in sorted({value.lp for value in typical}, key=lambda lp: -1 if lp is None else lp):
        group = [value for value in typical if value.lp == lp]
        chosen = worst(group, row)
        text = f"{number(chosen.value, chosen.unit, row)} {chosen.unit}"
        notes = [place(chosen, with_corner=False)] if place(chosen, with_corner=False) else []
        if len(group) > 1:
            notes.append(f"worst of {len(group)}")
        parts.append(text + (f" ({', '.join(notes)})" if notes else ""))
    return "<br>".join(parts)


def status_text(values, row):
    failing = [value for value in values if not meets(value.value, row)]
    if row.get("stretch"):
        return "missed (stretch)" if failing else "met (stretch)"
    if failing:
        return f"**fail** ({len(failing)} of {len(values)})"
    return "pass"


def netlist_words(netlist, blocks):
    # signoff writes "schematic" whenever any block is one, so the run's own netlists decide
    drawn = sorted(name for name, kind in blocks.items() if kind == "extracted")
    if netlist == "schematic" and drawn:
        return f"extracted {', '.join(drawn)}, other blocks schematic"
    return netlist


def source_text(run_label, values, row, blocks=None):
    netlists = sorted({netlist_words(value.netlist, blocks or {}) for value in values})
    if row.get("figure", "").startswith("im3.") and row.get("figure") != "im3.vce_max_v":
        netlists = [f"model against {netlist}" for netlist in netlists]
    return f"{run_label}, {' and '.join(netlists)}"


# RUN FOLDER

@dataclass
class Run:
    folder: Path
    label: str
    values: list
    corners: list
    report: dict | None = None
    blocks: dict = field(default_factory=dict)

    def bench_folders(self, bench):
        """(corner, params, sample, folder) of every run folder of one bench, in corner order."""
        base = self.folder / "spec" / bench
        if not base.is_dir():
            return []
        order = {name: index for index, name in enumerate(self.corners)}
        found = []
        for folder in base.iterdir():
            if not folder.is_dir():
                continue
            try:
                corner, params, sample = parse_folder(folder.name, self.corners)
            except ValueError as error:
                raise DatasheetError(f"{folder}: {error}") from None
            found.append((corner, params, sample, folder))
        return sorted(found, key=lambda item: (order[item[0]], item[1], item[2] or 0))

    def netlist_at(self, rows, corner, params, sample):
        for value in self.values:
            if value.row in rows and value.corner == corner and value.params == params and value.sample == sample:
                return netlist_words(value.netlist, self.blocks)
        return None

    def row_reason(self, name):
        """signoff's own words on a row, from report.json, cut at the first semicolon."""
        if not self.report:
            return None
        for item in self.report.get("checks", {}).get("spec", {}).get("items", []):
            if item.get("name") == name:
                return item.get("text", "").split(";")[0].strip()
        return None


def read_blocks(folder):
    """How each block was simulated, from the netlists signoff copied into the run folder."""
    blocks = {}
    netlists = folder / "netlists"
    if not netlists.is_dir():
        return blocks
    for path in sorted(netlists.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            blocks[path.name.removesuffix(".schematic.spice")] = "schematic"
        else:
            first = path.read_text(errors="replace").split("\n", 1)[0]
            blocks[path.stem] = "extracted" if "extracted" in first.lower() else "as configured"
    return blocks


def load_run(folder, label, corners):
    values = read_values(folder / "spec" / "values.csv")
    report = None
    report_path = folder / "report.json"
    if report_path.is_file():
        report = json.loads(report_path.read_text())

    # corners of another configuration (tools/runs.toml) go after the specification's own
    corners = list(corners)
    corners += [name for name in dict.fromkeys(value.corner for value in values) if name not in corners]
    return Run(folder, label, values, corners, report, read_blocks(folder))


# PLOTS

def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    return plt, figure, axes


def save(plt, figure, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/datasheet.py",
                                            "Description": f"Generated by tools/datasheet.py from {label_of(source)}"})
    plt.close(figure)


def plot_track_response(run, path):
    record = run.folder / "spec" / "track_ac" / "tt_lp_0" / "track_response.txt"
    if not record.is_file():
        return None, f"{label_of(record)} is not in this run, so the track response is not plotted."
    try:
        table = read_wrdata(record, 2)
    except RecordError as error:
        return None, f"The track response could not be read ({error}), so it is not plotted."
    frequency, gain = table[:, 0], table[:, 1]

    plt, figure, axes = new_axes()
    axes.semilogx(frequency / 1e9, gain, color="C0")
    axes.axhline(gain[0] - 3, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Track response, tt, fast mode")
    axes.grid(True, which="both", linewidth=0.3)
    save(plt, figure, path, record)
    netlist = run.netlist_at({"track_bw"}, "tt", (("lp", "0"),), None) or "netlist not recorded in values.csv"
    return path, f"Track response from {label_of(record)} ({netlist}). The dotted line is 3 dB under the 10 MHz gain."


def plot_spectrum(run, path):
    record = run.folder / "spec" / "sfdr" / "tt_lp_0" / "sfdr.txt"
    if not record.is_file():
        return None, f"{label_of(record)} is not in this run, so the sampled spectrum is not plotted."
    try:
        data = read_wrdata(record, 4)
        time, output, clock = data[:, 0], data[:, 1], data[:, 3]
        edges = post.last_edges(time, clock, post.SFDR_SAMPLES)
        held = post.held_values(time, output, edges)
        power = spectrum(held, post.SFDR_SAMPLES)
        sfdr = sfdr_dbc(held, post.SFDR_BIN, post.SFDR_SAMPLES)
    except RecordError as error:
        return None, f"The sfdr record could not be read ({error}), so the spectrum is not plotted."
    rate = 1 / np.median(np.diff(edges))
    bins = np.arange(power.size)
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[post.SFDR_BIN])

    plt, figure, axes = new_axes()
    axes.vlines(bins[1:] * rate / post.SFDR_SAMPLES / 1e6, -140, level, color="C0", linewidth=1.2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    tone = post.SFDR_BIN * rate / post.SFDR_SAMPLES / 1e6
    axes.set_title(f"{post.SFDR_SAMPLES} held samples, {tone:.0f} MHz, tt, fast mode, SFDR {sfdr:.1f} dBc")
    axes.grid(True, linewidth=0.3)
    save(plt, figure, path, record)
    netlist = run.netlist_at({"sfdr_fast"}, "tt", (("lp", "0"),), None) or "netlist not recorded in values.csv"
    judged = [value.value for value in run.values if value.row == "sfdr_fast" and value.corner == "tt"]
    check = f" values.csv holds {number(judged[0], 'dBc')} dBc for the same run." if judged else ""
    return path, (f"Sampled spectrum from {label_of(record)} ({netlist}), {rate / 1e9:.3g} GS/s. "
                  f"The SFDR recomputed here from the held samples is {number(sfdr, 'dBc')} dBc.{check}")


def plot_feedthrough(run, path, row):
    values = [value for value in run.values if value.row == "feedthrough"]
    if not values:
        return None, "The feedthrough row is not in this run, so it is not plotted."
    order = [corner for corner in run.corners if any(value.corner == corner for value in values)]

    plt, figure, axes = new_axes()
    for lp, shift in ((0, -0.12), (1, 0.12)):
        group = [value for value in values if value.lp == lp]
        if group:
            axes.plot([order.index(value.corner) + shift for value in group], [value.value for value in group],
                      "o", markersize=4, color=f"C{lp}", label=MODE_NAMES[lp])
    axes.axhline(row["max"], color="C3", linestyle="--", linewidth=1, label=f"limit {limit_number(row['max'])} dB")
    axes.set_xticks(range(len(order)), order)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Feedthrough at 1 GHz (dB)")
    samples = len({value.sample for value in values})
    axes.set_title(f"Hold feedthrough, {samples} mismatch samples a corner and mode")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(plt, figure, path, run.folder / "spec" / "values.csv")
    netlists = " and ".join(sorted({netlist_words(value.netlist, run.blocks) for value in values}))
    return path, f"Row feedthrough in {run.label}/spec/values.csv ({netlists}), every sample at every corner."


def sweep_groups(rows):
    groups = {"model": {}, "transistor": {}}
    for record in rows:
        key = (record["corner"], record["mode"], record["i_c_a"])
        groups[record["kind"]].setdefault(key, []).append(record)
    return groups["model"], groups["transistor"]


def same_bias(key, other):
    return key[:2] == other[:2] and math.isclose(key[2], other[2], rel_tol=0.02)


def plot_im3(sweep_path, path):
    if not sweep_path.is_file():
        return None, f"{label_of(sweep_path)} is not built yet, so the IM3 sweep is not plotted."
    try:
        rows, skipped, comments = read_sweep(sweep_path)
    except DatasheetError as error:
        return None, f"The IM3 sweep could not be read ({error}), so it is not plotted."
    model, transistor = sweep_groups(rows)
    lines = sorted(key for key, group in model.items() if len(group) > 1)
    matched = [key for key in lines if any(same_bias(key, other) for other in transistor)]
    lines = matched or lines
    left_out = max(0, len(lines) - SWEEP_LINES)
    lines = lines[:SWEEP_LINES]
    if not lines and not transistor:
        return None, f"{label_of(sweep_path)} holds no usable model or transistor rows, so it is not plotted."

    plt, figure, axes = new_axes()
    for index, key in enumerate(lines):
        group = sorted(model[key], key=lambda record: record["f1_hz"] + record["f2_hz"])
        centre = [(record["f1_hz"] + record["f2_hz"]) / 2e9 for record in group]
        axes.plot(centre, [record["im3_dbc"] for record in group], color=f"C{index}",
                  label=f"model {key[0]} {key[1]} {key[2] * 1e3:.2g} mA")
        points = [record for other, group in transistor.items() if same_bias(key, other) for record in group]
        axes.plot([(record["f1_hz"] + record["f2_hz"]) / 2e9 for record in points],
                  [record["im3_dbc"] for record in points], "o", color=f"C{index}")
    unmatched = [record for other, group in transistor.items()
                 if not any(same_bias(key, other) for key in lines) for record in group]
    if unmatched:
        axes.plot([(record["f1_hz"] + record["f2_hz"]) / 2e9 for record in unmatched],
                  [record["im3_dbc"] for record in unmatched], "o", color="0.3", label="transistors, other bias")
    axes.set_xlabel("Tone centre frequency (GHz)")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_title("Track-mode IM3, model (lines) and transistors (dots)")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(plt, figure, path, sweep_path)

    notes = [f"IM3 from {label_of(sweep_path)}: model lines, transistor points as dots of the same colour."]
    netlists = sorted({record["netlist"] for group in transistor.values() for record in group} - {""})
    if netlists:
        notes.append(f"The transistor points are on the {' and '.join(netlists)} netlist.")
    elif transistor and not comments:
        notes.append("The file does not say which netlist the transistor points were simulated on.")
    if skipped:
        reasons = sorted(set(skipped))
        notes.append(f"{len(skipped)} rows are left out ({', '.join(reasons)}).")
    if left_out:
        notes.append(f"{left_out} more model curves are in the file but not drawn.")
    if comments:
        notes.append("Its header describes the rows:\n\n" + "\n".join(f"> {line}" for line in comments))
    return path, " ".join(notes)


# SECTIONS

CHECK_STATES = [("failed", {"fail", "error"}), ("open", {"open"}), ("passed", {"pass"}), ("not applicable", {"n/a"})]


def check_groups(run):
    """(words, check names) of the run's checks by their status in report.json."""
    if not run.report:
        return []
    checks = {name: check.get("status") for name, check in run.report.get("checks", {}).items()
              if isinstance(check, dict)}
    groups = [(words, sorted(name for name, status in checks.items() if status in states))
              for words, states in CHECK_STATES]
    groups.append(("not run", list(run.report.get("not_run") or [])))
    return [(words, names) for words, names in groups if names]


def verdict_text(run):
    if run.report is None:
        return (f"**Not signed off.** {run.label} holds no report.json, so it has no signoff verdict "
                "(a `signoff sim` folder, for example).")
    verdict = run.report.get("verdict")
    if verdict == "PASS":
        return f"signoff's verdict for {run.label} is SIGNOFF PASS."
    if not verdict:
        return f"**Not signed off.** The report.json of {run.label} records no verdict."
    text = f"**Not signed off.** signoff's verdict for {run.label} is SIGNOFF {verdict}, not SIGNOFF PASS."
    missed = [f"Checks {words}: {', '.join(names)}." for words, names in check_groups(run)
              if words in ("failed", "open", "not run")]
    return " ".join([text] + missed)


INTRODUCTION = """\
cowhold is a fully differential bipolar track-and-hold on IHP SG13G2 at 3.3 V, built for the
IF-sampling ADC of a microwave receiver. It samples at 2 GS/s in its fast mode and at 500 MS/s
in its low-power mode (MODE high), and EN powers it down. An input pair with resistive tails
drives a switched-emitter-follower pair onto cap_cmim hold capacitors, and a cascoded
emitter-follower buffer, which stays on during hold, drives the outputs. Cross-coupled replica
npn13G2 junctions cancel the hold-mode feedthrough of the followers' base-emitter junctions."""

PINS = [
    ("VCC", "supply", "3.135 to 3.465 V"),
    ("GND", "supply", "0 V"),
    ("INP, INN", "input", "common mode 1.65 V, full scale 0.6 Vppd, 50 Ω source per side"),
    ("CLKP, CLKN", "input", "CML, common mode 1.4 V, 0.5 V peak-to-peak per side, 50 Ω source; "
                            "track while CLKP > CLKN"),
    ("OUTP, OUTN", "output", "200 fF load each"),
    ("IREF", "input", "100 µA into the pin"),
    ("MODE", "input", "0 for 2 GS/s, VCC for 500 MS/s"),
    ("EN", "input", "VCC on, 0 off"),
]


def diagram(readme):
    text = Path(readme).read_text()
    match = re.search(r"^```\n(.*?INP.*?)^```", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{readme} holds no block diagram in a ``` block")
    return match.group(1).rstrip("\n")


def block_table(run):
    if not run.blocks:
        return ["The run folder holds no netlists/ folder, so how each block was simulated is not known."]
    lines = ["| Block | Simulated as |", "|---|---|"]
    lines += [f"| {name} | {kind} |" for name, kind in run.blocks.items()]
    return lines


def spec_section(run, rows):
    lines = ["| Row | What it is | Limit | Typical (tt) | Worst | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    absent = []
    for row in rows:
        name = row["name"]
        bench, figure = row["figure"].split(".", 1)
        about = row.get("about") or (f"Largest npn13G2 V_CE over the {bench} bench's run"
                                     if figure == "vce_max_v" else row["figure"])
        about = about.replace("|", "\\|")
        if row.get("stretch"):
            about += " (stretch, gates nothing)"
        values = [value for value in run.values if value.row == name]
        if not values:
            lines.append(f"| {name} | {about} | {limit_text(row)} | not in this run | not in this run "
                         f"| {run.label} | not in this run |")
            absent.append(name)
            continue
        bad = worst(values, row)
        where = f"{number(bad.value, bad.unit, row)} {bad.unit} at {place(bad)}"
        if len(values) > 1:
            where += f" (worst of {len(values)})"
        lines.append(f"| {name} | {about} | {limit_text(row)} | {typical_text(values, row)} | {where} "
                     f"| {source_text(run.label, values, row, run.blocks)} | {status_text(values, row)} |")

    if absent:
        lines += ["", "These rows have no value in this run:", ""]
        for name in absent:
            reason = run.row_reason(name)
            lines.append(f"- {name}: " + (f"signoff reports \"{reason}\"." if reason else "the run's report names no reason."))
    return lines


def corner_mode_table(run, row_name, unit, caption_name):
    values = [value for value in run.values if value.row == row_name]
    if not values:
        return None
    lines = ["| Corner | Fast | Low power |", "|---|---|---|"]
    for corner in run.corners:
        cells = []
        for lp in (0, 1):
            found = [value for value in values if value.corner == corner and value.lp == lp]
            cells.append(" ".join(f"{number(value.value, unit)} {unit}" for value in found) or "not in this run")
        if any(cell != "not in this run" for cell in cells):
            lines.append(f"| {corner} | {cells[0]} | {cells[1]} |")
    netlists = " and ".join(sorted({netlist_words(value.netlist, run.blocks) for value in values}))
    return [f"{caption_name} (row {row_name}, {run.label}, {netlists}):", ""] + lines


def printed_table(run, bench, names, description):
    """Figures the bench printed in its post.log or command.log, one line a run folder."""
    folders = run.bench_folders(bench)
    if not folders:
        return None
    lines = ["| Corner | Mode | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    unparsed, silent = [], []
    for corner, params, sample, folder in folders:
        logs = [folder / name for name in ("post.log", "command.log") if (folder / name).is_file()]
        figures = {}
        if not logs:
            silent.append(f"{label_of(folder)} holds no post.log or command.log")
        for log in logs:
            found, bad = read_figures(log)
            figures.update(found)
            unparsed += [f"{label_of(log)}: {line}" for line in bad]
            if not found:
                last = next((line.strip() for line in reversed(log.read_text(errors="replace").splitlines())
                             if line.strip()), "an empty log")
                silent.append(f"{label_of(log)} printed no figure; it ends with: {last}")
        parts = [MODE_NAMES.get(int(value), value) if key == "lp" else f"{key}={value}" for key, value in params]
        if sample is not None:
            parts.append(f"sample {sample}")
        mode = ", ".join(parts)
        cells = [number(figures[name], unit_of(name)) if name in figures else "absent" for name in names]
        lines.append(f"| {corner} | {mode} | " + " | ".join(cells) + " |")
    text = [description, ""] + lines
    if silent:
        text += [""] + [f"- {line}" for line in silent]
    if unparsed:
        text += ["", "These lines look like figures but hold no number, and are left out:", ""]
        text += [f"- `{line}`" for line in unparsed]
    return text


def enable_section(run):
    lines = []
    for name, caption in (("wake", "Wake time after EN was low for 40 ns, EN rising to held samples within 1 %FS "
                                    "(a wake from a settled power-down takes longer and was not measured)"),
                          ("mode_change", "Mode change, MODE returning to held samples within 1 %FS")):
        table = corner_mode_table(run, name, "ns", caption)
        if table:
            lines += table + [""]
        else:
            reason = run.row_reason(name)
            lines += [f"Row {name} is not in this run" + (f" (signoff reports \"{reason}\")." if reason else ".")]
            lines += [""]

    if not all(any(value.row == name for value in run.values) for name in ("wake", "mode_change")):
        table = printed_table(run, "enable", ["wake_ns", "mode_ns"],
                              f"The enable bench's runs in {run.label}/spec/enable printed these figures in "
                              "post.log. They are not judged in this run, because signoff drops a row when "
                              "any of its runs gives no value. \"absent\" marks a run that printed none.")
        if table:
            lines += table + [""]
    return lines


def im3_section(run):
    folders = run.bench_folders("im3")
    if not folders:
        return [f"The im3 bench is not in {run.label}, so the noise estimate, the model's IM3 and IIP3, "
                "the pedestal, the feedthrough sigma and the droop estimate are not in this run."]
    noise = printed_table(
        run, "im3", ["noise_out_uv", "noise_sampled_uv", "noise_buffer_uv", "ktc_uv", "snr_estimate_db",
                     "noise_share_input_stage_pct", "noise_sum_error_pct"],
        f"Noise (µV rms at the differential output, SNR in dB at full scale) from the im3 bench's command.log "
        f"in {run.label}/spec/im3. ngspice has no periodic noise analysis, so noise_out_uv is an estimate "
        "from .noise of the track-mode circuit, integrated from 1 MHz to 200 GHz. noise_buffer_uv is the part "
        "of it that the output buffer's own devices make, which is not held, and noise_sampled_uv the rest, "
        "which is held with the sample. ktc_uv is the model's sampled kT/C noise, and snr_estimate_db sets the "
        "model's full-scale output against noise_out_uv. The shares come from integrating each device's "
        "noise1 spectrum, and noise_sum_error_pct is their sum against the integrated total.")
    noise += [""] + noise_devices(run)
    model = printed_table(
        run, "im3", ["im3_tran_dbc", "im3_model_dbc", "im3_error_db", "floor_dbc", "iip3_model_dbm",
                     "pedestal_mv", "ft_sigma_db", "droop_cm_mv"],
        "Two-tone IM3 (0.15 V a tone) and the model's hold-mode figures from the same command.log. "
        "im3_tran_dbc is the transistor transient and floor_dbc the same deck on an ideal track path. "
        "Every other column is the model's.")
    netlists = sorted({netlist_words(value.netlist, run.blocks) for value in run.values if value.row in ("im3_model", "vce_im3")})
    source = (f"The transistor runs used the {' and '.join(netlists)} netlist (values.csv)."
              if netlists else "values.csv records no netlist for the im3 rows of this run, so the run's "
              "blocks under Run are the only record of what the transistor runs simulated.")
    return noise + [""] + model + ["", source]


def noise_devices(run):
    """The largest noise sources at tt in fast mode, as the im3 bench wrote them."""
    for corner, params, sample, folder in run.bench_folders("im3"):
        if corner != "tt" or dict(params).get("lp") not in ("0", "0.0") or sample is not None:
            continue
        path = folder / "noise_devices.txt"
        if not path.is_file():
            raise DatasheetError(f"{label_of(folder)} holds no noise_devices.txt")
        lines = ["| Device | Kind | Block | Share of the output noise power |", "|---|---|---|---|"]
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) != 4:
                raise DatasheetError(f"{label_of(path)}: cannot read {line!r}")
            name, kind, block, share = words
            lines.append(f"| {name.removeprefix('xdut.')} | {kind} | {block} | {float(share):.1f} % |")
        return [f"The largest noise sources at tt in fast mode ({label_of(path)}):", ""] + lines
    return ["The im3 bench has no tt run in fast mode here, so the noise breakdown is not in this run."]


def gain_section(run):
    table = printed_table(run, "function", ["gain"],
                          f"DC gain from INP/INN to OUTP/OUTN, printed as gain in the function bench's post.log "
                          f"in {run.label}/spec/function.")
    if not table:
        return [f"The function bench is not in {run.label}, so the DC gain is not in this run."]
    netlists = sorted({netlist_words(value.netlist, run.blocks) for value in run.values if value.row == "function"})
    if netlists:
        table += ["", f"The function rows of the same runs are on the {' and '.join(netlists)} netlist (values.csv)."]
    return table


def conditions(corners):
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    return [
        "| Condition | Value |",
        "|---|---|",
        f"| Supply VCC | {min(vdd):g} to {max(vdd):g} V |",
        f"| Temperature | {min(temp):g} to {max(temp):g} °C |",
        "| Input and clock sources | 50 Ω a side |",
        "| Output loads | 200 fF a side |",
        "| IREF | 100 µA |",
        "| Corners | " + ", ".join(f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
                                   f"{corner['temp']:g} °C)" for corner in corners) + " |",
    ]


def curve(lines, title, result, out_dir, target):
    path, note = result
    if path is None:
        target.unlink(missing_ok=True)  # a plot left from an earlier run would be shown as this run's
    lines += [f"### {title}", ""]
    if path:
        lines += [f"![{title}]({os.path.relpath(path, out_dir)})", ""]
    lines += [note, ""]


def write_datasheet(run, corners, rows, args):
    out_dir = args.out.parent
    plots = args.plots
    rows_by_name = {row["name"]: row for row in rows}
    power = {row: next((value for value in run.values if value.row == row), None)
             for row in ("power_fast", "power_lp")}

    lines = ["# cowhold datasheet", "",
             f"Generated by tools/datasheet.py from the run folder {run.label}"
             + (f", {args.name}" if args.name else "")
             + ". Do not edit it by hand; run `make datasheet` again instead.", "",
             verdict_text(run), "",
             INTRODUCTION, "",
             "```", diagram(args.readme), "```", "",
             "## Pins", "",
             "| Pin | Direction | Level |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {level} |" for pin, direction, level in PINS]

    lines += ["", "## Operating conditions", ""] + conditions(corners)

    lines += ["", "## Run", "",
              f"Every figure in this datasheet comes from {run.label} unless a line names another source. Its "
              "values.csv names the netlist of each figure. signoff writes \"schematic\" there whenever "
              "any block is a schematic, so the blocks of this run are listed here from its netlists/ folder.", ""]
    lines += block_table(run)
    checks = check_groups(run)
    if checks:
        lines += ["", " ".join(f"Checks {words}: {', '.join(names)}." for words, names in checks)]

    lines += ["", "## Modes and enable", "",
              "MODE low selects the 2 GS/s fast mode and MODE at VCC the 500 MS/s low-power mode. "
              "EN at VCC turns the macro on and EN at 0 powers it down. It starts from either clock "
              "phase and either EN level."]
    lines += ["", "| Mode | Sample rate | Power at tt |", "|---|---|---|"]
    for row, mode, rate in (("power_fast", "fast", "2 GS/s"), ("power_lp", "low power", "500 MS/s")):
        value = power[row]
        text = f"{number(value.value, value.unit)} {value.unit} ({run.label}, {netlist_words(value.netlist, run.blocks)})" if value else "not in this run"
        lines.append(f"| {mode} | {rate} | {text} |")
    lines += [""] + enable_section(run)

    lines += ["", "## Specification", "",
              "Every [[spec]] row of the specification and of the project's configuration, judged here "
              "against every value of the row in values.csv. The project's own rows are marked (project) "
              "beside their limit. Typical is the tt corner. Worst is the value nearest its limit. Stretch "
              "rows gate nothing.", ""]
    lines += spec_section(run, rows)

    lines += ["", "## Noise and model figures", ""] + im3_section(run)
    lines += ["", "## DC gain", ""] + gain_section(run)

    lines += ["", "## Curves", ""]
    for title, name, plot in (
            ("Track response", "track_response.png", lambda path: plot_track_response(run, path)),
            ("Sampled spectrum", "sampled_spectrum.png", lambda path: plot_spectrum(run, path)),
            ("IM3 against frequency", "im3_frequency.png", lambda path: plot_im3(args.sweep, path)),
            ("Feedthrough over mismatch", "feedthrough.png",
             lambda path: plot_feedthrough(run, path, rows_by_name["feedthrough"]))):
        curve(lines, title, plot(plots / name), out_dir, plots / name)

    lines += ["## Layout", ""]
    for block, caption in DRAWN.items():
        picture = args.layout / f"{block}_layout.png"
        if picture.is_file():
            lines += [f"![{block} layout]({os.path.relpath(picture, out_dir)})", "", f"{caption}, from `make pictures`.", ""]
        else:
            lines += [f"{label_of(picture)} is not there, so its picture is left out.", ""]

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")


# MAIN

def project_path(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def label_of(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


DRAWN = {"input_stage": "The input stage (main and replica pairs, their resistive tails and loads)",
         "core": "The sampling core (followers, replicas, cascodes and hold capacitors)",
         "out_buffer": "The output buffer (followers, cascodes, diodes and sinks)"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/cowhold", help="run folder (default %(default)s)")
    parser.add_argument("--limits", default="signoff/cowhold.limits.toml")
    parser.add_argument("--config", default="signoff/cowhold.toml")
    parser.add_argument("--sweep", default="doc/im3_sweep.csv")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--layout", default="doc", help="folder of the drawn blocks' pictures")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--name", help="what the run was, in words (default: its folder)")
    args = parser.parse_args(argv)
    for name in ("run", "limits", "config", "sweep", "readme", "layout", "out", "plots"):
        setattr(args, name, project_path(getattr(args, name)))

    try:
        corners, rows = read_spec(args.limits, args.config)
        run = load_run(args.run, label_of(args.run), [corner["name"] for corner in corners])
        write_datasheet(run, corners, rows, args)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {label_of(args.out)} from {run.label}")


if __name__ == "__main__":
    main()
