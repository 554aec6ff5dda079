# ---------------------------------------------------------------------------
# datasheet.py   Datasheet of the OCTD comparator from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from . import crossings, sizing
from .figures import number

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "octd_comparator.toml"
LIMITS = ROOT / "signoff" / "octd_comparator.limits.toml"
PENDING = ROOT / "signoff" / "pending"
GDS = ROOT / "build" / "gds" / "octd_comparator.gds"
LEF = ROOT / "lef" / "octd_comparator.lef"
NETLIST = ROOT / "netlist" / "octd_comparator.spice"
LOW_STEP_TRIM = ROOT / "doc" / "crossings_trim_low_step.csv"
CROSSINGS = ROOT / "signoff" / "crossings.toml"


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's KLayout layer colours can't be found")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
OUTPUT = ROOT / "doc"
FIGURES = "datasheet"

BLOCK = "octd_comparator"
TRIMMED = 7
CALIBRATION = 4
TRACE_SAMPLES = (1, 2, 3, 4)
DELAY_CORNERS = ("tt", "ss", "ff")
PENDING_KINDS = ("octd_comparator:", "crossings:", "misses:")
RANGE_ROWS = ("range", "range_plus", "range_minus")
LABEL_LAYERS = {(68, 5): "met1", (69, 5): "met2"}
# The bench prints its step to 10 digits, and the steps here are rebuilt
# from delays printed to 7, so both agree only to about 1e-4.
STEP_TOLERANCE = 2e-3

# Image size in pixels at 100 dpi
WIDTH, HEIGHT, DPI = 640, 400, 100


class DatasheetError(Exception):
    pass


def command_line(run):
    return f"python3 -m ligand_timing.datasheet --run {run}"


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} at {path}")
    return path.read_text()


def load_report(folder):
    text = read_text(Path(folder) / "report.json", "sign-off report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{folder}/report.json: {error}") from None
    for key in ("name", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{folder}/report.json holds no {key}")
    if report["name"] != BLOCK:
        raise DatasheetError(f"{folder}/report.json is the report of {report['name']}, not {BLOCK}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise DatasheetError(f"{folder}/report.json holds no spec items")
    return report


def verdict_line(report):
    return f"SIGNOFF {report['verdict']}"


WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, 3sigma of (?P<samples>\d+) samples)?$")
AREA_WHERE = f"the bounding box of {BLOCK}"


def where_of(text, origin):
    """Corner and its qualifier (sample number or sample count) of a values row."""
    if text == AREA_WHERE:
        return "layout", None
    found = WHERE.match(text)
    if not found:
        raise DatasheetError(f"{origin}: can't read the place '{text}'")
    if found["sample"]:
        return found["corner"], ("sample", int(found["sample"]))
    if found["samples"]:
        return found["corner"], ("3sigma", int(found["samples"]))
    return found["corner"], None


def read_values(path):
    """Rows of values.csv as dicts of row, corner, qualifier, value and unit."""
    text = read_text(path, "values table")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a values table (header {header})")
    rows = []
    for line, fields in enumerate(reader, start=2):
        origin = f"{path}:{line}"
        if len(fields) != len(header):
            raise DatasheetError(f"{origin}: {len(fields)} fields, {len(header)} expected")
        corner, qualifier = where_of(fields[1], origin)
        rows.append({"row": fields[0], "corner": corner, "qualifier": qualifier,
                     "value": number(fields[2], origin, DatasheetError), "unit": fields[3]})
    if not rows:
        raise DatasheetError(f"{path} holds no value")
    return rows


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration(limits=LIMITS, config=CONFIG):
    """Spec rows and corners of the locked limits and the project's configuration."""
    rows, corners = {}, {}
    for path in (limits, config):
        table = load_toml(path)
        for spec in table.get("spec", []):
            if spec["name"] in rows:
                raise DatasheetError(f"{path}: row {spec['name']} given twice")
            rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"), "unit": spec["unit"],
                                  "about": spec["about"], "stretch": bool(spec.get("stretch", False)),
                                  "figure": spec["figure"]}
        for corner in table.get("corner", []):
            corners[corner["name"]] = (corner["process"], float(corner["temp"]), float(corner["vdd"]))
    return rows, corners


def limit_text(spec):
    if spec["max"] is not None and spec["min"] is not None:
        return f"{spec['min']:g} to {spec['max']:g}"
    if spec["max"] is not None:
        return f"at most {spec['max']:g}"
    if spec["min"] is not None:
        return f"at least {spec['min']:g}"
    # The input bench's rows carry figures for the datasheet and no limit.
    if spec["stretch"]:
        return "none (figure only)"
    raise DatasheetError(f"row {spec['about']} has no limit")


def within(value, spec):
    return ((spec["min"] is None or value >= spec["min"])
            and (spec["max"] is None or value <= spec["max"]))


def run_corners(rows):
    found = []
    for row in rows:
        if row["corner"] != "layout" and row["corner"] not in found:
            found.append(row["corner"])
    return found


def characteristics(rows, specs, report):
    """One line a row and corner: the worst figure there against the row's limit.

    A range row holds the mean less and plus three sigma at each corner, and
    its minimum judges the lower one, so every row is taken at its worst.
    """
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    table = []
    for name, spec in specs.items():
        found = [row for row in rows if row["row"] == name]
        if not found:
            raise DatasheetError(f"values.csv holds no figure of row {name}")
        for row in found:
            if row["unit"] != spec["unit"]:
                raise DatasheetError(f"row {name} in {row['unit']}, its limit in {spec['unit']}")
        for corner in dict.fromkeys(row["corner"] for row in found):
            values = [row for row in found if row["corner"] == corner]
            pick = min if spec["max"] is None else max
            worst = pick(values, key=lambda row: row["value"])
            kinds = {row["qualifier"][0] if row["qualifier"] else None for row in values}
            if kinds == {"sample"}:
                basis = f"worst of {len(values)} samples"
            elif kinds == {"3sigma"}:
                basis = f"mean less 3 sigma of {worst['qualifier'][1]} samples"
            elif len(values) == 1:
                basis = "nominal"
            else:
                raise DatasheetError(f"row {name} at {corner}: {len(values)} figures of no one kind")
            table.append({"row": name, "corner": corner, "value": worst["value"], "unit": spec["unit"],
                          "basis": basis, "limit": limit_text(spec), "met": within(worst["value"], spec),
                          "stretch": spec["stretch"]})
        # a row that the report passes must not miss at any corner here
        if name in items and items[name]["status"] == "pass":
            if not all(line["met"] for line in table if line["row"] == name):
                raise DatasheetError(f"row {name} passes in report.json but misses a limit in values.csv")
    return table


# ---------------------------------------------------------------------------
# Step bench
# ---------------------------------------------------------------------------
STEP_LINE = re.compile(r"^(?P<line>plus|minus)_delay(?P<k>\d)\s*=\s*(?P<value>\S+)\s+targ=")
STEP_FIGURE = re.compile(r"^(?P<name>gain_(?:plus|minus)_x[07]_ns_mv|step_plus_mv|step_minus_mv)\s*=\s*(?P<value>\S+)$")


def parse_step(text, origin):
    """Line delays (ns) at the ten staircase conversions, gains (ns/mV) and steps (mV)."""
    delays = {"plus": {}, "minus": {}}
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("plus_delay", "minus_delay")):
            found = STEP_LINE.match(line)
            if not found:
                raise DatasheetError(f"{origin}: can't read '{line}'")
            k = int(found["k"])
            if k in delays[found["line"]]:
                raise DatasheetError(f"{origin}: {found['line']}_delay{k} printed twice")
            delays[found["line"]][k] = number(found["value"], origin, DatasheetError) * 1e9
        elif line.startswith(("gain_plus", "gain_minus", "step_plus", "step_minus")):
            found = STEP_FIGURE.match(line)
            if not found:
                raise DatasheetError(f"{origin}: can't read '{line}'")
            if found["name"] in figures:
                raise DatasheetError(f"{origin}: {found['name']} printed twice")
            figures[found["name"]] = number(found["value"], origin, DatasheetError)

    for side in delays:
        missing = [k for k in range(10) if k not in delays[side]]
        if missing:
            raise DatasheetError(f"{origin}: no {side}_delay{missing[0]}")
    names = [f"gain_{side}_x{x}_ns_mv" for side in ("plus", "minus") for x in (0, 7)]
    missing = [name for name in names + ["step_plus_mv", "step_minus_mv"] if name not in figures]
    if missing:
        raise DatasheetError(f"{origin}: no {missing[0]}")
    return {"plus": [delays["plus"][k] for k in range(10)],
            "minus": [delays["minus"][k] for k in range(10)], **figures}


def bit_steps(step, origin):
    """Input-referred step (mV) of clearing bit x = 1 to 7 of each line, as the bench takes it."""
    steps = {}
    for side, other in (("plus", "minus"), ("minus", "plus")):
        low, high = step[f"gain_{side}_x0_ns_mv"], step[f"gain_{side}_x7_ns_mv"]
        opposite = step[f"gain_{other}_x0_ns_mv"]
        delays = step[side]
        steps[side] = [(delays[x - 1] - delays[x]) / (low + (high - low) * (x - 1) / TRIMMED + opposite)
                       for x in range(1, TRIMMED + 1)]
        printed = step[f"step_{side}_mv"]
        if abs(max(steps[side]) - printed) > STEP_TOLERANCE * abs(printed):
            raise DatasheetError(f"{origin}: largest {side} step {max(steps[side]):.4f} mV from the delays, "
                                 f"{printed:.4f} mV printed")
    return steps


# ---------------------------------------------------------------------------
# Trim bench
# ---------------------------------------------------------------------------
def count(word, origin):
    value = number(word, origin, DatasheetError)
    if value != round(value) or value < 0:
        raise DatasheetError(f"{origin}: '{word}' is not a count")
    return int(round(value))


def parse_trim(text, origin):
    """Conversions of a trim run and its calibrated words.

    Every line tagged "trim conversion" or "trim calibrated" must read,
    because the calibration is replayed from them.
    """
    conversions, calibrated = {}, None
    for raw in text.splitlines():
        words = raw.split()
        if len(words) < 2 or words[0] != "trim" or words[1] not in ("conversion", "calibrated"):
            continue
        fields = words[2:]
        if words[1] == "conversion":
            if len(fields) != 9:
                raise DatasheetError(f"{origin}: can't read '{raw.strip()}'")
            k = count(fields[0], origin)
            if k in conversions:
                raise DatasheetError(f"{origin}: conversion {k} printed twice")
            values = [number(word, origin, DatasheetError) for word in fields[3:]]
            conversions[k] = {"plus": count(fields[1], origin), "minus": count(fields[2], origin),
                              "level": values[0], "out": int(values[4] > values[5])}
        else:
            if len(fields) != 2 or calibrated is not None:
                raise DatasheetError(f"{origin}: can't read '{raw.strip()}'")
            calibrated = (count(fields[0], origin), count(fields[1], origin))

    missing = [k for k in range(CALIBRATION) if k not in conversions]
    if missing:
        raise DatasheetError(f"{origin}: no conversion {missing[0]}")
    if calibrated is None:
        raise DatasheetError(f"{origin}: no calibrated words")
    return conversions, calibrated


def calibration_trace(conversions, calibrated, origin):
    """Words of conversions 0 to 3 and the calibrated words, checked by replaying the search."""
    first = conversions[0]["out"]
    cleared, added = 0, CALIBRATION
    expected = (0, 0)
    trace = []
    for k in range(CALIBRATION):
        conversion = conversions[k]
        if (conversion["plus"], conversion["minus"]) != expected:
            raise DatasheetError(f"{origin}: conversion {k} at words {conversion['plus']} {conversion['minus']}, "
                                 f"the search gives {expected[0]} {expected[1]}")
        if conversion["level"] != 0:
            raise DatasheetError(f"{origin}: calibration conversion {k} at {conversion['level']} V, not 0 V")
        trace.append((k, conversion["plus"], conversion["minus"], conversion["out"]))
        if k > 0:
            if conversion["out"] == first:
                cleared = max(expected)
            added //= 2
        trial = cleared + added if k < CALIBRATION - 1 else cleared
        expected = (trial * first, trial * (1 - first))
    if calibrated != expected:
        raise DatasheetError(f"{origin}: calibrated words {calibrated[0]} {calibrated[1]}, "
                             f"the search gives {expected[0]} {expected[1]}")
    trace.append((CALIBRATION, *calibrated, None))
    return trace


# ---------------------------------------------------------------------------
# Noise bench
# ---------------------------------------------------------------------------
NOISE_LINE = re.compile(r"^noise level (\d+): input = (\S+) V, highs = (\d+), conversions = (\d+)$")
NOISE_MEAN = re.compile(r"^noise_mean_mv = (\S+)$", re.M)


def parse_noise(text, origin):
    levels = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("noise level"):
            continue
        found = NOISE_LINE.match(line)
        if not found:
            raise DatasheetError(f"{origin}: can't read '{line}'")
        level, highs, conversions = int(found[1]), int(found[3]), int(found[4])
        if level != len(levels) + 1:
            raise DatasheetError(f"{origin}: level {level} after level {len(levels)}")
        if not 0 <= highs <= conversions or conversions == 0:
            raise DatasheetError(f"{origin}: {highs} highs of {conversions} conversions")
        levels.append((level, number(found[2], origin, DatasheetError) * 1e6, highs, conversions))
    if len(levels) < 2:
        raise DatasheetError(f"{origin}: {len(levels)} noise levels, the S-curve needs two or more")
    return levels


def noise_mean(text, origin):
    found = NOISE_MEAN.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"{origin}: noise_mean_mv printed {len(found)} times")
    return number(found[0], origin, DatasheetError)


# ---------------------------------------------------------------------------
# Pending list, netlist and pins
# ---------------------------------------------------------------------------
def pending_misses(path=PENDING):
    rows = []
    for line in read_text(path, "pending list").splitlines():
        if not line.startswith(PENDING_KINDS):
            continue
        key, _, reason = line.partition(" ")
        if key.endswith(":*"):
            continue
        if not reason.strip():
            raise DatasheetError(f"{path}: row {key} gives no reason")
        rows.append((key, reason.strip()))
    return rows


def range_misses(limit, path=LOW_STEP_TRIM, config=CROSSINGS):
    """Crossings of the low-step trim table where a range row misses its limit."""
    try:
        table = crossings.read_trim(path)
        corners = crossings.crossing_corners(config)
    except (OSError, ValueError) as error:
        raise DatasheetError(str(error)) from None
    found = []
    for name, figures in table.items():
        if name not in corners:
            raise DatasheetError(f"{path}: {name} is not a crossing of {config}")
        below = tuple(row for row in RANGE_ROWS if figures[f"{row}_mv"] < limit)
        listed = tuple(row for row in figures["missed"] if row in RANGE_ROWS)
        if below != listed:
            raise DatasheetError(f"{path}: {name} lists {' '.join(listed) or 'no range row'} as missed, "
                                 f"but its figures miss {' '.join(below) or 'none'}")
        if below:
            process, vdd, temp = corners[name]
            found.append({"corner": name, "process": process, "temp": temp, "vdd": vdd,
                          "samples": figures["samples"],
                          **{row: figures[f"{row}_mv"] for row in RANGE_ROWS}})
    return found


def port_order(path=NETLIST):
    for line in read_text(path, "netlist").splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == BLOCK:
            return words[2:]
    raise DatasheetError(f"{path}: no .subckt {BLOCK} line")


def lef_pins(path):
    """Pin name to (layer, centre x, centre y) in um from the first port rectangle."""
    pins, pin, layer = {}, None, None
    for line in read_text(path, "LEF").splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = words[1]
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif pin and words[0] == "LAYER":
            layer = words[1]
        elif pin and words[0] == "RECT" and pin not in pins:
            x0, y0, x1, y1 = (number(word, str(path), DatasheetError) for word in words[1:5])
            pins[pin] = (layer, (x0 + x1) / 2, (y0 + y1) / 2)
    if not pins:
        raise DatasheetError(f"{path}: no pin")
    return pins


def layout_figures(path=GDS):
    """Top cell size (um) and its pin labels."""
    import gdstk

    if not Path(path).is_file():
        raise DatasheetError(f"no layout at {path}, run make")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.top_level() if cell.name == BLOCK]
    if not cells:
        raise DatasheetError(f"{path}: no top cell {BLOCK}")
    (x0, y0), (x1, y1) = cells[0].bounding_box()
    pins = {}
    for label in cells[0].labels:
        layer = LABEL_LAYERS.get((label.layer, label.texttype))
        if layer and label.text not in pins:
            pins[label.text] = (layer, label.origin[0], label.origin[1])
    return (x1 - x0, y1 - y0), pins


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def write_csv(path, run, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command_line(run)}, do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def read_csv(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def shown(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def figure(title, run_note, panels=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, panels, figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI, squeeze=False)
    fig.suptitle(title, fontsize=10)
    for panel in axes[0]:
        panel.grid(True, linewidth=0.4, alpha=0.5)
        panel.tick_params(labelsize=8)
    fig.text(0.99, 0.01, run_note, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig, axes[0] if panels > 1 else axes[0][0]


def finish(fig, axes, path, outside=False):
    import matplotlib.pyplot as plt

    if outside:
        axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    else:
        axes.legend(fontsize=7, ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_line_delay(source, path, run_note):
    rows = read_csv(source)
    fig, panels = figure("Line delay against cleared varactors, 0 mV input", run_note, len(DELAY_CORNERS))
    for panel, corner in zip(panels, DELAY_CORNERS):
        points = [row for row in rows if row["corner"] == corner]
        if not points:
            raise DatasheetError(f"{source}: no line delay at {corner}")
        x = [int(row["x"]) for row in points]
        panel.plot(x, [float(row["plus_delay_ns"]) for row in points], "o-", markersize=3, label="VCDL+")
        panel.plot(x, [float(row["minus_delay_ns"]) for row in points], "s--", markersize=3, label="VCDL-")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("cleared varactors x", fontsize=8)
        panel.set_xticks(range(TRIMMED + 1))
    panels[0].set_ylabel("line delay (ns)", fontsize=9)
    panels[0].legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)


def plot_bit_step(source, path, run_note, limit):
    rows = read_csv(source)
    fig, axes = figure("Input-referred step of each bit (solid VCDL+, dashed VCDL-)", run_note)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for index, corner in enumerate(corners):
        points = [row for row in rows if row["corner"] == corner]
        bits = [int(row["bit"]) for row in points]
        colour = f"C{index}"
        axes.plot(bits, [float(row["plus_step_mv"]) for row in points], "o-", color=colour, markersize=3,
                  label=corner)
        axes.plot(bits, [float(row["minus_step_mv"]) for row in points], "s--", color=colour, markersize=3)
    axes.axhline(limit, color="red", linewidth=0.8, linestyle=":", label=f"limit {limit:g} mV")
    axes.set_xlabel("bit x (cleared from x - 1 to x)", fontsize=9)
    axes.set_ylabel("step (mV)", fontsize=9)
    finish(fig, axes, path, outside=True)


def plot_calibration(source, path, run_note):
    rows = read_csv(source)
    fig, axes = figure("Calibration at tt, A+ cleared up, A- cleared down", run_note)
    samples = list(dict.fromkeys(row["sample"] for row in rows))
    for index, sample in enumerate(samples):
        points = [row for row in rows if row["sample"] == sample]
        k = [int(row["conversion"]) for row in points]
        # coinciding traces are drawn a little apart to keep each visible
        shift = 0.12 * (index - (len(samples) - 1) / 2)
        setting = [int(row["plus_word"]) - int(row["minus_word"]) + shift for row in points]
        axes.step(k, setting, where="post", marker="o", markersize=3, label=f"sample {sample}")
    axes.set_xticks(range(CALIBRATION + 1))
    axes.set_xticklabels([str(k) for k in range(CALIBRATION)] + ["calibrated"], fontsize=8)
    axes.set_yticks(range(-TRIMMED, TRIMMED + 1))
    axes.set_ylim(-TRIMMED - 0.5, TRIMMED + 0.5)
    axes.set_xlabel("conversion", fontsize=9)
    axes.set_ylabel("A+ cleared less A- cleared", fontsize=9)
    finish(fig, axes, path)


def plot_s_curve(source, path, run_note, sigma_mv, mean_mv):
    rows = read_csv(source)
    fig, axes = figure("Share of high decisions at tt", run_note)
    inputs = [float(row["input_uv"]) for row in rows]
    axes.plot(inputs, [float(row["fraction"]) for row in rows], "o", markersize=4, label="bench")
    span = max(abs(value) for value in inputs) * 1.2
    grid = [-span + 2 * span * i / 200 for i in range(201)]
    curve = [0.5 * (1 + math.erf((u / 1e3 - mean_mv) / (sigma_mv * math.sqrt(2)))) for u in grid]
    axes.plot(grid, curve, "-", linewidth=1, label=f"Gaussian, sigma {sigma_mv * 1e3:.1f} uV")
    axes.set_xlabel("input from the trip point (uV)", fontsize=9)
    axes.set_ylabel("share of highs", fontsize=9)
    finish(fig, axes, path)


def draw_layout(gds, path):
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise DatasheetError(f"no layout at {gds}, run make")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = layer_properties()
    if not properties.is_file():
        raise DatasheetError(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(str(path), WIDTH, HEIGHT)
    if not Path(path).is_file():
        raise DatasheetError(f"KLayout wrote no image at {path}")


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
COMPARATOR_DOC = ROOT / "doc" / "comparator.rst"


def pin_functions(path=COMPARATOR_DOC):
    """Port, direction and function rows of the first table of section 1."""
    text = read_text(path, "comparator document")
    start = text.find("1. Design\n")
    end = text.find("\n2. ", start)
    if start < 0 or end < 0:
        raise DatasheetError(f"{path}: no section 1")
    cells = re.findall(r"^   [* ] - (.*)$", text[start:end], re.M)
    if len(cells) < 6 or len(cells) % 3 or cells[:3] != ["Port", "Direction", "Function"]:
        raise DatasheetError(f"{path}: section 1 holds no port table of three columns")
    return [tuple(cells[i:i + 3]) for i in range(3, len(cells), 3)]


def heading(title, mark="="):
    return [title, mark * len(title), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def image(name, caption):
    return [f".. figure:: {FIGURES}/{name}", "", f"   {caption}", ""]


def paragraph(text):
    import textwrap
    return textwrap.wrap(text, 78) + [""]


MISSING_FIGURES = (("input capacitance", ("input.",)), ("kickback", ("kickback", "input.kickback")),
                   ("energy per decision", ("energy",)))


def optional_figures(rows, report):
    """Input capacitance, kickback and energy where the run holds them, else None."""
    names = {row["row"] for row in rows} | set(report["figures"])
    names |= {item["name"] for item in report["checks"].get("goals", {}).get("items", [])}
    found = {}
    for what, keys in MISSING_FIGURES:
        hits = sorted(name for name in names for key in keys
                      if name.startswith(key) or name.split(".")[-1].startswith(key.rstrip(".")))
        found[what] = hits or None
    return found


INPUT_ROWS = (("cin_inp_reset", "Input capacitance of inp, reset (fF)"),
              ("cin_inn_reset", "Input capacitance of inn, reset (fF)"),
              ("cin_inp_hold", "Input capacitance of inp, hold (fF)"),
              ("cin_inn_hold", "Input capacitance of inn, hold (fF)"),
              ("kickback_inp", "Kickback into inp, one conversion (fC)"),
              ("kickback_inn", "Kickback into inn, one conversion (fC)"))
CLOCK_RATE = 52e3
PAPER_ENERGY_PJ = 0.54


def input_section(rows, source, run):
    """Input capacitance, kickback and energy per decision at every corner of the run."""
    from . import input_cap
    values = {}
    for row in rows:
        if not row["qualifier"]:
            values.setdefault(row["row"], {})[row["corner"]] = float(row["value"])
    missing = [name for name, _ in INPUT_ROWS if name not in values] + (["power"] if "power" not in values else [])
    if missing:
        raise DatasheetError(f"{source}: values.csv holds no {', '.join(missing)}")
    corners = list(values["power"])
    lines = paragraph(
        f"The input bench (benches/input.sp) steps each input by 1 mV in the reset and the hold state and "
        f"counts the charge that its source delivers, and it integrates each input's current over one "
        f"conversion for the kickback. A negative kickback is charge drawn from the source. Energy per "
        f"decision is the power bench's figure over the 52 kHz clock. The figures are given in the following "
        f"table ({source}, spec/values.csv).")
    table = []
    for name, label in INPUT_ROWS:
        table.append([label] + [f"{values[name][corner]:.1f}" if name.startswith("cin") else
                                f"{values[name][corner]:.2f}" for corner in corners])
    table.append(["Energy per decision (pJ)"] + [f"{values['power'][corner] * 1e-9 / CLOCK_RATE * 1e12:.2f}"
                                                 for corner in corners])
    lines += list_table(["Figure"] + corners, table)

    sizes = sizing.load()
    gates = input_cap.gate_capacitance(sizes)
    wiring = input_cap.wiring_capacitance(input_cap.EXTRACTED)
    hand = gates + wiring
    bench = values["cin_inp_reset"]["tt"]
    lines += paragraph(
        f"The estimate of python3 -m ligand_timing.input_cap counts on inp the starving gates of nine M0p of "
        f"VCDL+ and nine M0n of VCDL-, {gates:.1f} fF "
        f"at {input_cap.FRACTION:.2f} of their oxide capacitance plus their overlaps, and {wiring:.1f} fF of "
        f"extracted wiring, {hand:.1f} fF in all. The bench reads "
        f"{bench:.1f} fF at tt, {bench / hand:.2f} times the hand figure, which takes the starving devices as "
        f"deep in weak inversion. The reference paper gives {PAPER_ENERGY_PJ} pJ a decision ("
        f"\"Offset-calibrated time-domain comparator for a 10-bit SAR ADC\", section V, Table II), and the block takes "
        f"{values['power']['tt'] * 1e-9 / CLOCK_RATE * 1e12 / PAPER_ENERGY_PJ:.1f} times that at tt.")
    return lines


def timing_diagram(trace):
    """Text timing diagram of the calibration of one sample."""
    cell = 10
    labels = [f"{k}" for k, *_ in trace[:-1]] + ["run"]
    clock = "".join("_/" + "-" * 4 + "\\" + "_" * (cell - 7) for _ in trace)
    lines = ["conversion  " + "".join(label.center(cell) for label in labels),
             "clk         " + clock,
             "inp - inn   " + "".join("0 V".center(cell) for _ in trace[:-1]) + "signal".center(cell),
             "A+ cleared  " + "".join(str(plus).center(cell) for _, plus, _, _ in trace),
             "A- cleared  " + "".join(str(minus).center(cell) for _, _, minus, _ in trace),
             "out         " + "".join(("-" if out is None else str(out)).center(cell) for *_, out in trace)]
    return ["::", ""] + ["    " + line.rstrip() for line in lines] + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ligand_timing.datasheet")
    parser.add_argument("--run", required=True, help="sign-off run folder, e.g. build/signoff/octd_comparator")
    parser.add_argument("--output", default=str(OUTPUT), help="folder of datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        write_datasheet(arguments.run, Path(arguments.output))
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def write_datasheet(run, output):
    folder = Path(run)
    if not folder.is_absolute() and not folder.exists():
        folder = ROOT / run

    # run and configuration
    report = load_report(folder)
    rows = read_values(folder / "spec" / "values.csv")
    figures = output / FIGURES
    figures.mkdir(parents=True, exist_ok=True)
    specs, corner_table = configuration()
    corners = run_corners(rows)
    unknown = [corner for corner in corners if corner not in corner_table]
    if unknown:
        raise DatasheetError(f"values.csv names corners {unknown} that no configuration gives")
    verdict = verdict_line(report)
    note = f"{run}, {verdict}"
    table = characteristics(rows, specs, report)

    # step bench
    delays, steps, gains = {}, {}, {}
    for corner in corners:
        log = folder / "spec" / "step" / corner / "run.log"
        step = parse_step(read_text(log, "step bench log"), str(log))
        delays[corner] = step
        steps[corner] = bit_steps(step, str(log))
        gains[corner] = step["gain_plus_x0_ns_mv"] + step["gain_minus_x0_ns_mv"]
    write_csv(figures / "line_delay.csv", run, ("corner", "x", "plus_delay_ns", "minus_delay_ns"),
              [(corner, x, f"{delays[corner]['plus'][x]:.4f}", f"{delays[corner]['minus'][x]:.4f}")
               for corner in corners for x in range(TRIMMED + 1)])
    write_csv(figures / "bit_step.csv", run, ("corner", "bit", "plus_step_mv", "minus_step_mv"),
              [(corner, x, f"{steps[corner]['plus'][x - 1]:.4f}", f"{steps[corner]['minus'][x - 1]:.4f}")
               for corner in corners for x in range(1, TRIMMED + 1)])

    # trim bench
    traces = {}
    for sample in TRACE_SAMPLES:
        log = folder / "spec" / "trim" / f"tt_sample_{sample}" / "run.log"
        conversions, calibrated = parse_trim(read_text(log, "trim bench log"), str(log))
        traces[sample] = calibration_trace(conversions, calibrated, str(log))
    write_csv(figures / "calibration_tt.csv", run, ("sample", "conversion", "plus_word", "minus_word", "out"),
              [(sample, k, plus, minus, "" if out is None else out)
               for sample, trace in traces.items() for k, plus, minus, out in trace])

    # noise bench
    log = folder / "spec" / "noise" / "tt" / "run.log"
    levels = parse_noise(read_text(log, "noise bench log"), str(log))
    post = folder / "spec" / "noise" / "tt" / "post.log"
    mean_mv = noise_mean(read_text(post, "noise post log"), str(post))
    sigma = [row["value"] for row in rows if row["row"] == "noise" and row["corner"] == "tt"]
    if len(sigma) != 1:
        raise DatasheetError(f"values.csv holds {len(sigma)} noise figures at tt")
    write_csv(figures / "s_curve_tt.csv", run, ("level", "input_uv", "highs", "conversions", "fraction"),
              [(level, f"{uv:.3f}", highs, total, f"{highs / total:.4f}") for level, uv, highs, total in levels])

    # plots
    plot_line_delay(figures / "line_delay.csv", figures / "line_delay.png", note)
    plot_bit_step(figures / "bit_step.csv", figures / "bit_step.png", note, specs["step"]["max"])
    plot_calibration(figures / "calibration_tt.csv", figures / "calibration_tt.png", note)
    plot_s_curve(figures / "s_curve_tt.csv", figures / "s_curve_tt.png", note, sigma[0], mean_mv)
    draw_layout(GDS, figures / "layout.png")

    # layout and views
    (width, height), labels = layout_figures(GDS)
    area = report["figures"].get(f"{BLOCK}.area_um2")
    if area is None:
        raise DatasheetError(f"report.json holds no {BLOCK}.area_um2")
    if abs(width * height - area) > 1e-3 * area:
        raise DatasheetError(f"{GDS} measures {width * height:.1f} um2, report.json gives {area:.1f} um2")
    pins, pin_source = (lef_pins(LEF), "the LEF (lef/octd_comparator.lef)") if LEF.is_file() else \
        (labels, "the pin labels of build/gds/octd_comparator.gds")
    ports = port_order()
    missing = [port for port in ports if port not in pins]
    if missing:
        raise DatasheetError(f"no pin of ports {missing} in {pin_source}")

    missed_ranges = range_misses(specs["range"]["min"])

    text = document(run, report, verdict, corners, corner_table, table, specs, delays, steps, gains,
                    traces, levels, sigma[0], rows, (width, height, area), pins, pin_source, ports,
                    missed_ranges)
    (output / "datasheet.rst").write_text("\n".join(text).rstrip() + "\n")


def document(run, report, verdict, corners, corner_table, table, specs, delays, steps, gains, traces, levels,
             sigma_mv, rows, size, pins, pin_source, ports, missed_ranges):
    width, height, area = size
    source = f"``{run}`` ({verdict})"
    title = "OCTD comparator datasheet"
    text = [f".. Generated by {command_line(run)}, do not edit.",
            f".. Run {run}, {verdict}.", "", "=" * len(title), title, "=" * len(title), ""]

    # design
    text += heading("1. Design")
    text += paragraph(
        "``octd_comparator`` is an offset-calibrated time-domain comparator for a 10-bit SAR ADC on SKY130. "
        "It contains two voltage-controlled delay lines (VCDL+ and VCDL-) and a binary phase detector. Each "
        "line is a chain of stages of an nMOS-starved inverter (CSIn) and a pMOS-starved inverter (CSIp), and "
        "every stage carries an inversion-mode pMOS varactor. The input inp starves VCDL+ from above and VCDL- "
        "from below, and inn the opposite way, so a positive input slows VCDL+ and speeds VCDL-. A rising clock "
        "edge enters both lines, and the phase detector holds which line output rose first until the next "
        "conversion. With inp above inn, VCDL+ is the slower line and out is asserted.")
    text += paragraph(
        f"Each line has {TRIMMED} trimmed varactors, set by a thermometer word (ap0 to ap6 for VCDL+, an0 to "
        "an6 for VCDL-). A bit at 0 clears one varactor and speeds its line by one step, and x is the number "
        "of cleared varactors of a line. The block is shown in the following diagram.")
    text += ["::", "",
             "            ap0..ap6",
             "               |",
             "          +----+---------------------+  outp   +----------------+",
             "   clk -->| VCDL+  CSIn/CSIp x stage |-------->|                |--> out",
             "  inn  -->|  (inn on CSIn, inp CSIp) |         | binary phase   |",
             "          +--------------------------+         | detector       |",
             "          +--------------------------+  outn   | (arbiter, hold |",
             "   clk -->| VCDL-  CSIn/CSIp x stage |-------->|  latch)        |--> outb",
             "  inp  -->|  (inp on CSIn, inn CSIp) |         |                |",
             "          +----+---------------------+         +----------------+",
             "               |                                   ^",
             "            an0..an6                              clk", ""]

    # pins
    text += heading("2. Pins")
    text += paragraph("The ports of the block are given in the following table.")
    text += list_table(("Port", "Direction", "Function"), pin_functions())

    # operating conditions
    text += heading("3. Operating conditions")
    text += paragraph("The block is specified under the conditions of the following table.")
    text += list_table(("Condition", "Value"), [
        ("Supply VDD", "1.0 V nominal, 0.95 to 1.05 V"),
        ("Clock", "52 kHz"),
        ("Input common mode", "VDD/2"),
        ("Temperature", "0 to 70 C")])
    text += paragraph(f"The run {source} covers the corners of the following table.")
    text += list_table(("Corner", "Process", "Temperature (C)", "Supply (V)"),
                       [(corner, corner_table[corner][0], f"{corner_table[corner][1]:g}",
                         f"{corner_table[corner][2]:.2f}") for corner in corners])
    if missed_ranges:
        limit = specs["range"]["min"]
        text += paragraph(
            f"The range rows (at least {limit:g} mV of correctable offset, mean less three sigma) are missed at "
            f"the crossings of the operating conditions in the following table, so there the calibration can't "
            f"correct every offset of {limit:g} mV. The figures come from the trim bench "
            f"({LOW_STEP_TRIM.relative_to(ROOT)}, make crossings-low-step).")
        text += list_table(("Crossing", "Process", "Temperature (C)", "Supply (V)", "Samples", "range (mV)",
                            "range_plus (mV)", "range_minus (mV)"),
                           [(miss["corner"], miss["process"], f"{miss['temp']:g}", f"{miss['vdd']:.2f}",
                             miss["samples"]) + tuple(f"{miss[row]:.2f}" for row in RANGE_ROWS)
                            for miss in missed_ranges])

    # electrical characteristics
    text += heading("4. Electrical characteristics")
    text += paragraph(
        f"Every specification row of the run {source} is given in the following table at each corner where "
        "values.csv holds it. A row with mismatch samples is given at its worst sample, and a range at the "
        "mean less three sigma of its samples. Rows marked stretch do not bind the verdict.")
    lines = []
    for line in table:
        result = ("met" if line["met"] else "missed") + (" (stretch)" if line["stretch"] else "")
        lines.append((f"{line['row']}", line["corner"], f"{line['value']:.4g} {line['unit']}", line["basis"],
                      f"{line['limit']} {line['unit']}", result))
    text += list_table(("Row", "Corner", "Figure", "Taken as", "Limit", "Result"), lines)
    text += paragraph("The rows are defined in the following table (signoff/octd_comparator.limits.toml and "
                      "signoff/octd_comparator.toml).")
    text += list_table(("Row", "Definition", "Bench figure"),
                       [(name, spec["about"], spec["figure"]) for name, spec in specs.items()])

    text += heading("4.1 Line delay and step", "-")
    text += paragraph(
        f"The step bench clears both words together from x = 0 to 7 at 0 mV and then measures the gains at "
        f"x = 0 and 7 with 2 mV of input. The line delays and the gain of the pair at x = 0 are given in the "
        f"following table ({source}, spec/step).")
    text += list_table(("Corner", "VCDL+ x = 0 (ns)", "VCDL+ x = 7 (ns)", "VCDL- x = 0 (ns)",
                        "VCDL- x = 7 (ns)", "Gain x = 0 (ns/mV)"),
                       [(corner, f"{delays[corner]['plus'][0]:.2f}", f"{delays[corner]['plus'][TRIMMED]:.2f}",
                         f"{delays[corner]['minus'][0]:.2f}", f"{delays[corner]['minus'][TRIMMED]:.2f}",
                         f"{gains[corner]:.3f}") for corner in corners])
    text += image("line_delay.png", f"Line delay against cleared varactors at tt, ss and ff, "
                                    f"doc/datasheet/line_delay.csv ({source}).")
    text += paragraph(
        "The step of bit x is the delay change from x - 1 to x over the gain of the pair, with the line's own "
        "gain taken as linear between x = 0 and 7, as the step bench takes it. The steps are given in mV in "
        "the following table.")
    text += list_table(("Corner", "Line") + tuple(f"x = {x}" for x in range(1, TRIMMED + 1)),
                       [(corner, f"VCDL{sign}") + tuple(f"{value:.3f}" for value in steps[corner][side])
                        for corner in corners for side, sign in (("plus", "+"), ("minus", "-"))])
    text += image("bit_step.png", f"Step of each bit at every corner, doc/datasheet/bit_step.csv ({source}).")

    text += heading("4.2 Noise", "-")
    text += paragraph(
        f"The noise bench takes {sum(level[3] for level in levels)} conversions at {len(levels)} input levels "
        f"about the trip point at tt. The share of high decisions is given in the following table, and the "
        f"fitted input-referred noise is {sigma_mv * 1e3:.1f} uV ({source}, spec/noise/tt).")
    text += list_table(("Level", "Input (uV)", "Highs", "Conversions"),
                       [(level, f"{uv:.1f}", highs, total) for level, uv, highs, total in levels])
    text += image("s_curve_tt.png", f"S-curve at tt, doc/datasheet/s_curve_tt.csv ({source}).")

    text += heading("4.3 Input capacitance, kickback and energy", "-")
    text += input_section(rows, source, run)

    # calibration
    text += heading("5. Calibration")
    m = int(math.log2(TRIMMED + 1))
    text += paragraph(
        f"The offset is calibrated in the foreground by a binary search of the SAR logic on the words A+ and "
        f"A- (section II of \"Offset-calibrated time-domain comparator for a 10-bit SAR ADC\"). Each word has "
        f"N = 2^m - 1 = {TRIMMED} bits (m = {m}). Both inputs are held at VDD/2 and both words start at all "
        f"ones (x = 0). Conversion 0 decides which line is slower, and out high means VCDL+ is the slower line. "
        f"The logic then clears 4 bits of the slower line's word and converts again. Where the decision is "
        f"unchanged the cleared bits are kept, otherwise they are set again. The same is done with 2 bits and "
        f"then 1 bit, so the search takes m + 1 = {m + 1} conversions. The word of the faster line stays at all "
        f"ones, and both words are held for the ordinary conversions that follow. The residual of one step "
        f"holds at the temperature and supply where the search ran. Words held while the temperature or the "
        f"supply moved were seen to leave more than one step of residual, so the search must be run again "
        f"after either moves.")
    text += paragraph(
        "In the reference paper the ADC output code is compared with the mid-range code. The trim bench runs "
        "the comparator alone, so the comparator's own decision drives the search. The calibration of tt "
        "sample 1 is shown in the following timing diagram.")
    text += timing_diagram(traces[TRACE_SAMPLES[0]])
    text += paragraph(
        f"The words of the first {len(traces)} samples at tt are given in the following table as cleared "
        f"varactors of A+ and A-, with the decision of each conversion ({source}, spec/trim).")
    header = ("Sample",) + tuple(f"Conversion {k}" for k in range(CALIBRATION)) + ("Calibrated",)
    lines = []
    for sample, trace in traces.items():
        cells = [f"{plus} / {minus}, out {out}" for _, plus, minus, out in trace[:-1]]
        lines.append((str(sample), *cells, f"{trace[-1][1]} / {trace[-1][2]}"))
    text += list_table(header, lines)
    text += image("calibration_tt.png", f"Calibration trace of tt samples 1 to {len(traces)}, "
                                        f"doc/datasheet/calibration_tt.csv ({source}).")

    # layout
    text += heading("6. Layout")
    limit = specs["area"]["max"]
    text += paragraph("The size of the block is given in the following table (build/gds/octd_comparator.gds and "
                      f"report.json of {source}).")
    text += list_table(("Figure", "Value"), [
        ("Width", f"{width:.3f} um"), ("Height", f"{height:.3f} um"),
        ("Area (bounding box)", f"{area:.1f} um2, at most {limit:g} um2")])
    text += paragraph(f"The pins are placed as given in the following table, from {pin_source}. The "
                      "coordinates are in um from the origin of the top cell.")
    text += list_table(("Pin", "Layer", "x (um)", "y (um)"),
                       [(port, pins[port][0], f"{pins[port][1]:.3f}", f"{pins[port][2]:.3f}") for port in ports])
    text += image("layout.png", "Layout of octd_comparator drawn by KLayout from build/gds/octd_comparator.gds.")

    # misses
    text += heading("7. Listed misses")
    text += paragraph("The misses that stand on the pending list (signoff/pending) are given in the following "
                      "table.")
    text += list_table(("Key", "Reason"), pending_misses(), widths=(30, 70))

    # views
    text += heading("8. Views")
    text += paragraph("The views to use in a design are given in the following table.")
    lef = "lef/octd_comparator.lef" if LEF.is_file() else "none; no LEF is generated in this project"
    text += list_table(("View", "File", "Source"), [
        ("SPICE netlist", "netlist/octd_comparator.spice", "committed, refreshed by make views"),
        ("Layout", "build/gds/octd_comparator.gds", "make"),
        ("Abstract", lef, "")])
    text += paragraph("The port order of the subcircuit is:")
    text += ["::", "", f"    .subckt {BLOCK} {' '.join(ports)}", ""]
    return text


if __name__ == "__main__":
    sys.exit(main())
