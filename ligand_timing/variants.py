# ---------------------------------------------------------------------------
# variants.py   Off pfet variants of the comparator schematic
# ---------------------------------------------------------------------------
import argparse
import csv
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .crossings import read_values, step_log
from .figures import number
from .leakage import CELLS, STATES, parse_corner, parse_leakage, run_leakage, schematic_devices, write_csv

ROOT     = Path(__file__).resolve().parent.parent
DRAWN    = ROOT / "netlist"
GDS      = ROOT / "build" / "gds"
FOLDER   = ROOT / "build" / "variants"
TABLE    = ROOT / "doc" / "offpfet_variants.csv"
CONFIG   = "signoff/crossings.toml"
POST     = ROOT / "benches" / "trim_post.py"

LEAKAGE_CORNERS = ("fs_70c_1v05", "ff_70c_1v05")
BENCH_CORNERS   = ("fs_70c_1v05", "sf_70c_1v05", "ss", "ff_70c_1v05")
POWER_CORNERS   = ("fs_70c_1v05", "ff_70c_1v05")
STEP_CORNER     = "sf_70c_1v05"
LINE_CORNER     = "ss"
TRIM_CORNER     = "ss"
SAMPLES         = 10
CORES           = {0, 1}
JOBS            = 2
NOTE            = re.compile(r"^\* Written by ligand_timing\.build.*$", re.M)


class VariantError(Exception):
    pass


# ---------------------------------------------------------------------------
# Variants
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Resize:
    cell: str
    device: str
    width: float
    length: float


@dataclass(frozen=True)
class Stack:
    """Two devices of the drawn size in series, sharing the gate, with a new node between them."""
    cell: str
    device: str
    node: str


DETECTOR_PFETS = ("Xarb_pf", "Xarb_pn", "Xbuf_p", "Xgate_pf", "Xgate_pn", "Xhold_pf", "Xhold_pn", "Xdrv_p")

VARIANTS = {
    "base":          (),
    "m2p_small":     (Resize("starved_inverter_n", "XM2p", 0.42, 2),),
    "m1p_long":      (Resize("starved_inverter_p", "XM1p", 2, 2),),
    "both_long":     (Resize("starved_inverter_p", "XM1p", 2, 2), Resize("starved_inverter_n", "XM2p", 2, 2)),
    "m1p_stacked":   (Stack("starved_inverter_p", "XM1p", "stack"),),
    "detector_long": tuple(Resize("phase_detector", name, 0.42, 2) for name in DETECTOR_PFETS),
}


# ---------------------------------------------------------------------------
# Netlist rewriting
# ---------------------------------------------------------------------------
def device_line(lines, device, cell):
    """Index of the one line that instantiates device."""
    found = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == device.lower()]
    if not found:
        raise VariantError(f"{cell}: no device {device}")
    if len(found) > 1:
        raise VariantError(f"{cell}: device {device} on {len(found)} lines")
    return found[0]


def resized(line, change):
    words = line.split()
    for key, value in (("w", change.width), ("l", change.length)):
        places = [k for k, word in enumerate(words) if word.lower().startswith(f"{key}=")]
        if len(places) != 1:
            raise VariantError(f"{change.cell}: {change.device} has {len(places)} {key.upper()}= parameters")
        words[places[0]] = f"{key.upper()}={value:g}"
    return [" ".join(words)]


def stacked(line, change, lines):
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[1:6]):
        raise VariantError(f"{change.cell}: {change.device} is not a four-terminal device")
    used = {word.lower() for other in lines if not other.startswith("*") for word in other.split()}
    if change.node.lower() in used:
        raise VariantError(f"{change.cell}: node {change.node} is already in use")
    name, drain, gate, source, body = words[:5]
    rest = " ".join(words[5:])
    return [f"{name}_0 {drain} {gate} {change.node} {body} {rest}",
            f"{name}_1 {change.node} {gate} {source} {body} {rest}"]


def rewrite(text, change):
    """The netlist text of change.cell with one change made."""
    lines = text.splitlines()
    index = device_line(lines, change.device, change.cell)
    if isinstance(change, Resize):
        replacement = resized(lines[index], change)
    elif isinstance(change, Stack):
        replacement = stacked(lines[index], change, lines)
    else:
        raise VariantError(f"unknown change {change!r}")
    return "\n".join(lines[:index] + replacement + lines[index + 1:]) + "\n"


def write_netlists(name, changes, source=DRAWN, target=None):
    """Copies of every cell's netlist into target, with the variant's changes."""
    target = Path(target if target is not None else FOLDER / name / "netlist")
    target.mkdir(parents=True, exist_ok=True)
    unknown = {change.cell for change in changes} - set(CELLS)
    if unknown:
        raise VariantError(f"{name}: no cell {', '.join(sorted(unknown))}")
    for cell in CELLS:
        path = Path(source) / f"{cell}.spice"
        if not path.is_file():
            raise VariantError(f"no netlist {path}")
        text = path.read_text()
        own = [change for change in changes if change.cell == cell]
        for change in own:
            text = rewrite(text, change)
        if own:
            text, found = NOTE.subn(f"* Variant {name} of the drawn netlist, written by ligand_timing.variants.", text)
            if found != 1:
                raise VariantError(f"{path}: no build note to replace")
        (target / f"{cell}.spice").write_text(text)
    return target


def write_views(name, changes):
    """Netlists and a copy of the drawn GDS, so that the views folder holds both."""
    folder = FOLDER / name
    write_netlists(name, changes)
    if not GDS.is_dir():
        raise VariantError(f"no drawn GDS at {GDS}, run ligand_timing.build first")
    shutil.copytree(GDS, folder / "gds", dirs_exist_ok=True)
    return folder


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def signoff(arguments, log):
    """signoff sim on the given arguments, its output kept in log.

    signoff sim exits non-zero where a row misses its limit, which the power
    row does at the fast corners, so the status is not taken. The figures
    are read from the files it leaves, and a missing one fails.
    """
    command = ["taskset", "-c", ",".join(str(core) for core in sorted(CORES)), "signoff", "sim", CONFIG,
               *arguments, "-j", str(JOBS)]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, check=False)


def run_variant(name):
    folder = FOLDER / name
    views = folder.relative_to(ROOT)
    devices = schematic_devices(netlist=folder / "netlist")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda corner: run_leakage(corner, "schematic", folder, devices, folder / "netlist"),
                      LEAKAGE_CORNERS))
    signoff(["power", "step", "--schematic", "-D", f"views={views}", "--out", str(views / "sim"),
             "--corner", ",".join(BENCH_CORNERS)], folder / "sim.log")
    signoff(["trim", "--schematic", "--samples", str(SAMPLES), "-D", f"views={views}", "--out", str(views / "trim"),
             "--corner", TRIM_CORNER], folder / "trim.log")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def leakage_powers(folder, corner):
    """Reset, hold and average supply power (W) from a leakage run's log."""
    vdd = parse_corner(corner)[2]
    log = Path(folder) / "leakage" / f"{corner}_schematic" / "leakage.log"
    if not log.is_file():
        raise VariantError(f"no leakage log at {log}")
    devices = schematic_devices(netlist=Path(folder) / "netlist")
    states = parse_leakage(log.read_text(), devices, vdd)
    powers = {state: states[state].supply * vdd for state in STATES}
    powers["average"] = sum(powers[state] for state in STATES) / len(STATES)
    return powers


def bench_values(path):
    """Power (nW) and step (mV) of each corner from signoff's values.csv; a missing or repeated one fails."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"no values table at {path}")
    try:
        rows = read_values(path)
    except ValueError as error:
        raise VariantError(str(error)) from error
    found = {}
    for row, where, value in rows:
        if row not in ("power", "step"):
            continue
        if (row, where) in found:
            raise VariantError(f"{path}: {row} at {where} twice")
        found[(row, where)] = value
    needed = [("power", corner) for corner in POWER_CORNERS] + [("step", STEP_CORNER)]
    missing = [f"{row} at {where}" for row, where in needed if (row, where) not in found]
    if missing:
        raise VariantError(f"{path}: no {', '.join(missing)}")
    return found


def line_delay(path):
    """Slower line delay (ns) from a step bench log."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"no step bench log at {path}")
    try:
        return step_log(path.read_text(errors="replace"), str(path))[0]
    except ValueError as error:
        raise VariantError(str(error)) from error


def post_figures(path):
    """Figures that trim_post printed for one sample, as name to value."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("trim_post: "):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise VariantError(f"{path}: unparsed line '{line}'")
        if words[0] in found:
            raise VariantError(f"{path}: {words[0]} twice")
        found[words[0]] = number(words[2], f"{path} {words[0]}", VariantError)
    return found


def trim_spread(folder, corner=TRIM_CORNER, samples=SAMPLES):
    """Mean and sigma (mV) of the detector offset, the own offset and the ranges over the samples.

    The own offset is half the gap between the two ranges, which both take
    in with opposite signs.
    """
    figures = []
    for sample in range(1, samples + 1):
        post = Path(folder) / "spec" / "trim" / f"{corner}_sample_{sample}" / "post.log"
        if not post.is_file():
            raise VariantError(f"no trim figures at {post}")
        values = post_figures(post)
        missing = [key for key in ("detector_offset_mv", "range_plus_mv", "range_minus_mv", "range_mv", "step_mv")
                   if key not in values]
        if missing:
            raise VariantError(f"{post}: no {', '.join(missing)}")
        values["own_offset_mv"] = (values["range_minus_mv"] - values["range_plus_mv"]) / 2
        figures.append(values)

    spread = {"samples": len(figures)}
    for key in ("detector_offset_mv", "own_offset_mv", "range_mv", "range_plus_mv", "range_minus_mv"):
        values = [figure[key] for figure in figures]
        spread[f"{key}_mean"] = statistics.fmean(values)
        spread[f"{key}_sigma"] = statistics.stdev(values)
    for key in ("range_mv", "range_plus_mv", "range_minus_mv"):
        spread[f"{key}_3sigma"] = spread[f"{key}_mean"] - 3 * spread[f"{key}_sigma"]
    spread["step_mv_largest"] = max(figure["step_mv"] for figure in figures)
    return spread


def check_ranges(spread, path, corner=TRIM_CORNER):
    """The ranges less 3 sigma must agree with the lower bounds that signoff left in values.csv."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"no values table at {path}")
    try:
        rows = read_values(path)
    except ValueError as error:
        raise VariantError(str(error)) from error
    where = f"{corner}, 3sigma of {spread['samples']} samples"
    for row in ("range", "range_plus", "range_minus"):
        bounds = [value for name, place, value in rows if name == row and place == where]
        if len(bounds) != 2:
            raise VariantError(f"{path}: {len(bounds)} bounds of {row} at {where}, 2 expected")
        ours = spread[f"{row}_mv_3sigma"]
        if abs(min(bounds) - ours) > 1e-6 * max(1.0, abs(ours)):
            raise VariantError(f"{path}: {row} less 3 sigma is {min(bounds):.6g} mV, the samples give {ours:.6g}")


def describe(changes):
    if not changes:
        return "as drawn"
    parts = []
    for change in changes:
        if isinstance(change, Stack):
            parts.append(f"{change.device} as two in series")
        else:
            parts.append(f"{change.device} W={change.width:g} L={change.length:g}")
    if len({change.cell for change in changes}) == 1 and len(changes) > 2:
        first = changes[0]
        return f"{first.cell} pfets W={first.width:g} L={first.length:g}"
    return ", ".join(parts)


def variant_row(name, changes):
    folder = FOLDER / name
    row = {"variant": name, "change": describe(changes)}
    for corner in LEAKAGE_CORNERS:
        powers = leakage_powers(folder, corner)
        for state in (*STATES, "average"):
            row[f"static_{state}_{corner}_nw"] = f"{powers[state] * 1e9:.2f}"
    values = bench_values(folder / "sim" / "spec" / "values.csv")
    for corner in POWER_CORNERS:
        row[f"power_{corner}_nw"] = f"{values[('power', corner)]:.2f}"
    row[f"step_{STEP_CORNER}_mv"] = f"{values[('step', STEP_CORNER)]:.4f}"
    row[f"line_{LINE_CORNER}_ns"] = f"{line_delay(folder / 'sim' / 'spec' / 'step' / LINE_CORNER / 'run.log'):.2f}"
    spread = trim_spread(folder / "trim")
    check_ranges(spread, folder / "trim" / "spec" / "values.csv")
    row[f"trim_{TRIM_CORNER}_samples"] = spread["samples"]
    for key in ("own_offset_mv_sigma", "detector_offset_mv_sigma", "range_mv_mean", "range_mv_3sigma",
                "range_plus_mv_3sigma", "range_minus_mv_3sigma", "step_mv_largest"):
        row[f"trim_{TRIM_CORNER}_{key}"] = f"{spread[key]:.4f}"
    return row


def write_table(rows, command, path=TABLE):
    write_csv(path, rows, command)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ligand_timing.variants",
                                     description="Leakage, power, step and offset of the off pfet variants")
    parser.add_argument("what", nargs="?", default="all", choices=("all", "netlists", "table"),
                        help="netlists writes the views only, table reads the runs already made")
    parser.add_argument("--variant", action="append", choices=list(VARIANTS),
                        help="run only these variants, repeatable; the table still needs every one")
    args = parser.parse_args(argv)
    command = "python3 -m ligand_timing.variants " + " ".join(argv if argv is not None else sys.argv[1:])

    # Every ngspice run and signoff job inherits the two cores.
    os.sched_setaffinity(0, CORES)

    for name, changes in VARIANTS.items():
        write_views(name, changes)
    if args.what == "netlists":
        return 0

    if args.what == "all":
        for name in args.variant or list(VARIANTS):
            print(f"variant {name}", flush=True)
            run_variant(name)

    rows = [variant_row(name, changes) for name, changes in VARIANTS.items()]
    write_table(rows, command.strip())
    for row in rows:
        print("  ".join(f"{value}" for value in row.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
