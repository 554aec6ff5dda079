# ---------------------------------------------------------------------------
# crossings.py   Crossing tables and the worst crossings for trim
# ---------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from .figures import number

CONFIG = "signoff/crossings.toml"
BENCH_ROWS = ("power", "decision_time", "step")
TRIM_FIGURES = ("step_mv", "range_mv", "range_plus_mv", "range_minus_mv", "residual_steps")
SMALLEST = 3
LARGEST = 3

LINE = re.compile(r"step bench at \S+ C: line (\S+) s,")
GAIN = re.compile(r"^gain_x0_ns_mv = (\S+)$", re.M)
TRIM_SAMPLE = re.compile(r"(?P<corner>\w+) sample (?P<sample>\d+)")
TRIM_SPREAD = re.compile(r"(?P<corner>\w+), 3sigma of (?P<samples>\d+) samples")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def crossing_corners(path=CONFIG):
    """Corner name to (process, vdd, temp), in the order the file lists them."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        if corner["name"] in found:
            raise ValueError(f"{path}: corner {corner['name']} twice")
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    if not found:
        raise ValueError(f"{path} names no corner")
    return found


def row_corners(path, name):
    """Corners of one [[spec]] row of a configuration, each a corner of that file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = [spec for spec in table.get("spec", []) if spec.get("name") == name]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} rows named {name}, 1 expected")
    corners = found[0].get("corners")
    if not corners:
        raise ValueError(f"{path}: row {name} names no corners")
    unknown = [corner for corner in corners if corner not in crossing_corners(path)]
    if unknown:
        raise ValueError(f"{path}: row {name} names corners that the file does not: {', '.join(unknown)}")
    return list(corners)


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value)."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ValueError(f"{path}: not a values table (header {header})")
        rows = []
        for number_of_line, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number_of_line}: {len(fields)} fields, {len(header)} expected")
            rows.append((fields[0], fields[1], number(fields[2], f"{path}:{number_of_line}")))
    if not rows:
        raise ValueError(f"{path} holds no value")
    return rows


def bench_figures(rows, corners, voids=()):
    """Power, decision time and step of every corner; a missing or repeated figure fails.

    A row named in voids may lack its figure, which is then None and counts
    as missed. A bench voids its run where the block gives a wrong decision
    or no line output, which a size set under study can do.
    """
    table = {name: {} for name in corners}
    for row, where, value in rows:
        if row not in BENCH_ROWS or where not in table:
            continue
        if row in table[where]:
            raise ValueError(f"{row} at {where} twice")
        table[where][row] = value
    for name, figures in table.items():
        for row in voids:
            figures.setdefault(row, None)
        missing = [row for row in BENCH_ROWS if row not in figures]
        if missing:
            raise ValueError(f"no {', '.join(missing)} at {name}")
    return table


def step_log(text, where):
    """Slower line delay (ns) and gain at x = 0 (ns/mV) from a step bench log."""
    line = LINE.search(text)
    gain = GAIN.search(text)
    if not line or not gain:
        raise ValueError(f"{where}: no line delay or gain in the step bench log")
    return number(line.group(1), where) * 1e9, number(gain.group(1), where)


def trim_figures(rows, corners):
    """Trim rows of every corner as signoff's statistics give them.

    step_mismatch and residual come one a sample and are taken at their
    largest. The ranges come as the mean less and plus 3 sigma, and the
    lower bound is the one that a minimum row judges.
    """
    per_sample = {"step_mismatch": "step_mv", "residual": "residual_steps"}
    spread = {"range": "range_mv", "range_plus": "range_plus_mv", "range_minus": "range_minus_mv"}
    table = {}
    for row, where, value in rows:
        if row in per_sample:
            match = TRIM_SAMPLE.fullmatch(where)
            if not match:
                raise ValueError(f"{row}: '{where}' names no corner and sample")
            corner, figure = match.group("corner"), per_sample[row]
            entry = table.setdefault(corner, {}).setdefault(figure, {})
            sample = int(match.group("sample"))
            if sample in entry:
                raise ValueError(f"{row} of {corner} sample {sample} twice")
            entry[sample] = value
        elif row in spread:
            match = TRIM_SPREAD.fullmatch(where)
            if not match:
                raise ValueError(f"{row}: '{where}' is not a 3 sigma figure of a corner")
            corner, figure = match.group("corner"), spread[row]
            table.setdefault(corner, {}).setdefault(figure, []).append(value)

    summary = {}
    for corner in corners:
        figures = table.get(corner)
        if figures is None:
            continue
        missing = [figure for figure in TRIM_FIGURES if figure not in figures]
        if missing:
            raise ValueError(f"no {', '.join(missing)} at {corner}")
        samples = set(figures["step_mv"])
        if samples != set(figures["residual_steps"]):
            raise ValueError(f"{corner}: step and residual come from different samples")
        result = {"samples": len(samples)}
        for figure in per_sample.values():
            result[figure] = max(figures[figure].values())
        for figure in spread.values():
            if len(figures[figure]) != 2:
                raise ValueError(f"{corner}: {len(figures[figure])} bounds of {figure}, 2 expected")
            result[figure] = min(figures[figure])
        summary[corner] = result
    unknown = set(table) - set(corners)
    if unknown:
        raise ValueError(f"trim figures at corners that are not crossings: {', '.join(sorted(unknown))}")
    if not summary:
        raise ValueError("no trim figure at any crossing")
    return summary


# ---------------------------------------------------------------------------
# Worst crossings
# ---------------------------------------------------------------------------
def worst(table, corners, smallest=SMALLEST, largest=LARGEST):
    """Crossings with the smallest and the largest step, one per process and temperature.

    Range and residual are set by the smallest steps and the step row by the
    largest, so the trim bench runs at both ends. A supply end rarely changes
    which corner is worst, so each end takes at most one crossing of a
    process and temperature, and the next one down the list otherwise.
    """
    order = sorted(table, key=lambda name: (table[name]["step"], name))
    chosen = []

    def pick(candidates, count):
        groups = set()
        taken = 0
        for name in candidates:
            if taken == count:
                break
            process, _, temp = corners[name]
            if (process, temp) in groups or name in chosen:
                continue
            groups.add((process, temp))
            chosen.append(name)
            taken += 1
        if taken < count:
            raise ValueError(f"only {taken} of {count} crossings could be picked")

    pick(order, smallest)
    pick(list(reversed(order)), largest)
    return chosen


# ---------------------------------------------------------------------------
# Rows missed
# ---------------------------------------------------------------------------
def limits(path):
    """Row name to (min, max) from a limits file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {spec["name"]: (spec.get("min"), spec.get("max")) for spec in table.get("spec", [])}
    if not found:
        raise ValueError(f"{path} holds no row")
    return found


def missed(figures, names, bounds):
    """Rows whose figure lies outside its bounds, in the order given."""
    result = []
    for row, figure in names:
        if row not in bounds:
            raise ValueError(f"no limit for row {row}")
        low, high = bounds[row]
        value = figures[figure]
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            result.append(row)
    return result


def spread(table):
    """Largest over smallest step over every crossing, with both corners."""
    largest = max(table, key=lambda name: (table[name]["step"], name))
    smallest = min(table, key=lambda name: (table[name]["step"], name))
    if table[smallest]["step"] <= 0:
        raise ValueError(f"step of {table[smallest]['step']} mV at {smallest}")
    return table[largest]["step"] / table[smallest]["step"], largest, smallest


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
BENCH_NAMES = (("power", "power"), ("decision_time", "decision_time"), ("step", "step"))
TRIM_NAMES = (("step_mismatch", "step_mv"), ("range", "range_mv"), ("range_plus", "range_plus_mv"),
              ("range_minus", "range_minus_mv"), ("residual", "residual_steps"))


LOGGED = {"power": ("power", "power_nw"), "decision_time": ("decision", "decision_us")}


def logged_figure(folder, row, corner):
    """A row's figure from its run log, or None where the run printed none.

    signoff leaves every figure of a row out of values.csv once one of its
    runs printed none, so the other corners are read from their logs.
    """
    bench, name = LOGGED[row]
    log = Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"no {bench} bench log at {log}")
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.M)
    if len(found) > 1:
        raise ValueError(f"{log}: {name} printed {len(found)} times")
    return number(found[0], str(log)) if found else None


def load_benches(folder, corners, voids=()):
    folder = Path(folder)
    rows = read_values(folder / "spec" / "values.csv")
    for row in voids:
        if not any(name == row for name, _, _ in rows):
            rows += [(row, corner, value) for corner in corners
                     if (value := logged_figure(folder, row, corner)) is not None]
    table = bench_figures(rows, corners, voids)
    for name, figures in table.items():
        log = folder / "spec" / "step" / name / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"no step bench log at {log}")
        figures["line_ns"], figures["gain_ns_mv"] = step_log(log.read_text(), str(log))
    return table


def shown(value, form):
    return "void" if value is None else format(value, form)


def write_benches(table, corners, bounds, output, command):
    with open(output, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("corner", "process", "temp_c", "vdd_v", "power_nw", "decision_us", "step_mv",
                         "line_ns", "gain_ns_mv", "missed"))
        for name, figures in table.items():
            process, vdd, temp = corners[name]
            writer.writerow((name, process, f"{temp:g}", f"{vdd:g}", shown(figures["power"], ".1f"),
                             shown(figures["decision_time"], ".3f"), f"{figures['step']:.3f}",
                             f"{figures['line_ns']:.1f}", f"{figures['gain_ns_mv']:.3f}",
                             " ".join(missed(figures, BENCH_NAMES, bounds))))


TRIM_HEADER = ("corner", "samples", "step_mv", "range_mv", "range_plus_mv", "range_minus_mv", "residual_steps",
               "missed")


def read_trim(path):
    """Corner to figures of a trim table that write_trim wrote, the missed rows as a tuple."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise ValueError(f"{path}: no '# generated by' line")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != TRIM_HEADER:
        raise ValueError(f"{path}: not a trim table (header {header})")
    known = {row for row, _ in TRIM_NAMES}
    table = {}
    for number_of_line, fields in enumerate(reader, start=3):
        where = f"{path}:{number_of_line}"
        if len(fields) != len(TRIM_HEADER):
            raise ValueError(f"{where}: {len(fields)} fields, {len(TRIM_HEADER)} expected")
        corner, samples, *values, missed_rows = fields
        if corner in table:
            raise ValueError(f"{where}: {corner} twice")
        count = number(samples, where)
        if count != int(count) or count < 2:
            raise ValueError(f"{where}: '{samples}' is not a count of samples")
        unknown = [row for row in missed_rows.split() if row not in known]
        if unknown:
            raise ValueError(f"{where}: unknown rows {', '.join(unknown)} in the missed column")
        table[corner] = {"samples": int(count), **{name: number(value, where) for name, value in
                                                   zip(TRIM_HEADER[2:-1], values)},
                         "missed": tuple(missed_rows.split())}
    if not table:
        raise ValueError(f"{path} holds no corner")
    return table


def trim_table(folders, corners, expected):
    """Trim figures of the named corners, in their order, from one or more runs."""
    rows = [row for folder in folders for row in read_values(Path(folder) / "spec" / "values.csv")]
    summary = trim_figures(rows, corners)
    absent = [name for name in expected if name not in summary]
    if absent:
        raise ValueError(f"no trim figures at {', '.join(absent)}")
    return {name: summary[name] for name in expected}


def write_trim(summary, bounds, output, command):
    with open(output, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("corner", "samples", "step_mv", "range_mv", "range_plus_mv", "range_minus_mv",
                         "residual_steps", "missed"))
        for name, figures in summary.items():
            writer.writerow((name, figures["samples"], f"{figures['step_mv']:.3f}", f"{figures['range_mv']:.2f}",
                             f"{figures['range_plus_mv']:.2f}", f"{figures['range_minus_mv']:.2f}",
                             f"{figures['residual_steps']:.3f}", " ".join(missed(figures, TRIM_NAMES, bounds))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ligand_timing.crossings")
    parser.add_argument("action", choices=("corners", "worst", "table", "trim"))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--row", action="append",
                        help="with corners: only the corners of this [[spec]] row of --config; may be repeated")
    parser.add_argument("--limits", default="signoff/octd_comparator.limits.toml")
    parser.add_argument("--benches", help="signoff sim folder of the power, decision and step runs")
    parser.add_argument("--trim", nargs="+",
                        help="signoff sim folder of the trim runs; the trim action takes several")
    parser.add_argument("--output", default="doc/crossings_benches.csv")
    parser.add_argument("--trim-output", default="doc/crossings_trim.csv")
    parser.add_argument("--signed", action="store_true",
                        help="the signed-off corners of --limits too, ahead of the crossings")
    parser.add_argument("--trim-corners", help="corners whose trim figures must be there, in place of the worst six")
    parser.add_argument("--voids", action="store_true",
                        help="list a power or decision run that printed no figure as missed, in place of failing")
    parser.add_argument("--command", default="make crossings (python3 -m ligand_timing.crossings table)",
                        help="the command named in the tables")
    arguments = parser.parse_args(argv)
    corners = crossing_corners(arguments.config)
    if arguments.signed:
        corners = {**crossing_corners(arguments.limits), **corners}

    if arguments.action == "corners":
        if arguments.row:
            corners = dict.fromkeys(name for row in arguments.row for name in row_corners(arguments.config, row))
        print(",".join(corners))
        return 0
    if arguments.action == "trim":
        if not arguments.trim or not arguments.trim_corners:
            parser.error("--trim and --trim-corners are needed")
        write_trim(trim_table(arguments.trim, corners, arguments.trim_corners.split(",")),
                   limits(arguments.limits), arguments.trim_output, arguments.command)
        return 0
    if not arguments.benches:
        parser.error("--benches is needed")
    table = load_benches(arguments.benches, corners, ("power", "decision_time") if arguments.voids else ())
    if arguments.action == "worst":
        print(",".join(worst(table, corners)))
        return 0

    bounds = limits(arguments.limits)
    command = arguments.command
    write_benches(table, corners, bounds, arguments.output, command)
    ratio, largest, smallest = spread(table)
    print(f"step spread {ratio:.2f}: {table[largest]['step']:.3f} mV at {largest} over "
          f"{table[smallest]['step']:.3f} mV at {smallest}")
    if arguments.trim:
        if len(arguments.trim) != 1:
            parser.error("the table action takes one --trim folder")
        expected = arguments.trim_corners.split(",") if arguments.trim_corners else worst(table, corners)
        write_trim(trim_table(arguments.trim, corners, expected), bounds, arguments.trim_output, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
