# ---------------------------------------------------------------------------
# compare.py   Delay model against the line pair and step bench
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import delay, line_pair
from ..cells.varactor_bank import TRIMMED
from .characterise import SKEWED
from .line_pair import GAIN_INPUT, Job, Setting

TOLERANCE = 0.10
NETLIST   = "build/extracted/line_pair.spice"
BENCHES   = "build/crossings/benches"
SETTINGS = (Setting(0, 0, 0.0), Setting(0, 0, GAIN_INPUT), Setting(1, 0, 0.0))
WINDOWS = {"tt": 4e-6, "ss": 20e-6, "ff": 2e-6}
UNITS = {"line_delay":     ("ns", 1e9),
         "gain":           ("ns/mV", 1e6),
         "step":           ("mV", 1e3),
         "varactor_delay": ("ns", 1e9),
         "largest_step":   ("mV", 1e3)}
PAIR_FIGURES  = ("line_delay", "gain", "step")
BENCH_FIGURES = ("line_delay", "gain", "varactor_delay", "largest_step")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")
BENCH_NAMES = ("gain_x0_ns_mv", "step_mv", *(f"{line}_delay{k}" for line in ("plus", "minus")
                                            for k in range(TRIMMED + 1)))


class BenchError(ValueError):
    pass


@dataclass
class Row:
    figure: str
    model: float
    measured: float

    @property
    def error(self):
        return self.model / self.measured - 1

    @property
    def held(self):
        return self.measured > 0 and self.model > 0 and abs(self.error) <= TOLERANCE


# ---------------------------------------------------------------------------
# Figures at all ones and one cleared bit
# ---------------------------------------------------------------------------
def from_model(stage):
    return {"line_delay": delay.line_delay(stage, 0), "gain": delay.gain(stage, 0), "step": delay.step(stage, 0)}


def from_run(run):
    plus, minus = run.delay(0, 0, 0.0)
    return {"line_delay": (plus + minus) / 2, "gain": run.gain(0, 0), "step": run.step(0)}


def compare(model, measured, names=PAIR_FIGURES):
    """Rows in figure order; a figure missing on either side raises."""
    missing = set(names) - set(model) | set(names) - set(measured)
    if missing:
        raise KeyError(f"figures missing: {', '.join(sorted(missing))}")
    return [Row(name, model[name], measured[name]) for name in names]


def misses(rows):
    return [row.figure for row in rows if not row.held]


def shown(corner, row):
    unit, scale = UNITS[row.figure]
    verdict = "held" if row.held else "MISSED"
    return (f"{corner:12s}{row.figure:16s}{row.model * scale:12.4g}{row.measured * scale:12.4g} "
            f"{unit:7s}{100 * row.error:+8.1f} %  {verdict}")


# ---------------------------------------------------------------------------
# Step bench at the skewed crossings
# ---------------------------------------------------------------------------
def largest_step(steps):
    if not steps:
        raise ValueError("no step to pick from")
    return max(steps)


def from_model_skewed(stage):
    """Figures that the step bench prints: gain with both words at all
    ones, the mean delay one cleared varactor takes off a line, and the
    largest step over x = 0 to 6."""
    return {"line_delay": delay.line_delay(stage, 0), "gain": delay.gain(stage, 0),
            "varactor_delay": (delay.line_delay(stage, 0) - delay.line_delay(stage, TRIMMED)) / TRIMMED,
            "largest_step": largest_step([delay.step(stage, x) for x in range(stage.N)])}


def spec_step(path, corner):
    """The step row of one corner in signoff's values.csv (V)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}; the crossings must be run first (make crossings)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise BenchError(f"{path}: not a values.csv of signoff (row, where, value, unit)")
        found = [entry for entry in reader if entry["row"] == "step" and entry["where"] == corner]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} step rows at {corner}, not one")
    entry = found[0]
    if entry["unit"] != "mV":
        raise BenchError(f"{path}: the step at {corner} is in {entry['unit']!r}, not mV")
    try:
        value = float(entry["value"])
    except ValueError:
        raise BenchError(f"{path}: the step at {corner} is {entry['value']!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{path}: the step at {corner} is {value}, not positive")
    return value * 1e-3


def bench_log(path):
    """Figures that one step bench run printed, by name; raises where one is missing."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no step bench log {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in BENCH_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) and values[name] > 0 for name in BENCH_NAMES):
        raise BenchError(f"{path}: a delay, gain or step is not positive")
    return values


def from_bench(step, values):
    """Figures of the step bench, from its spec row and its own log.

    The log's step must be the row's, so that both come from one run.
    """
    if not math.isclose(values["step_mv"] * 1e-3, step, rel_tol=1e-4):
        raise BenchError(f"the log's step {values['step_mv']} mV is not the spec row's {step * 1e3} mV")
    plus = [values[f"plus_delay{k}"] for k in range(TRIMMED + 1)]
    minus = [values[f"minus_delay{k}"] for k in range(TRIMMED + 1)]
    return {"line_delay": (plus[0] + minus[0]) / 2, "gain": values["gain_x0_ns_mv"] * 1e-6,
            "varactor_delay": ((plus[0] - plus[TRIMMED]) + (minus[0] - minus[TRIMMED])) / (2 * TRIMMED),
            "largest_step": step}


def bench(folder, corner):
    folder = Path(folder)
    step = spec_step(folder / "spec" / "values.csv", corner)
    return from_bench(step, bench_log(folder / "spec" / "step" / corner / "run.log"))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def measure(netlist, corner):
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"no extracted line pair at {netlist}; run make extract")
    return from_run(line_pair.run(Job((str(netlist),), corner, WINDOWS[corner], SETTINGS)))


def rows_at(corner, stages, netlist, benches):
    if corner not in stages:
        raise KeyError(f"the characterisation holds no {corner}; run the characterisation")
    if corner in WINDOWS:
        return "line_pair", compare(from_model(stages[corner]), measure(netlist, corner))
    return "step", compare(from_model_skewed(stages[corner]), bench(benches, corner), BENCH_FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures against the extracted line pair and the step bench.")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--benches", default=BENCHES, help="signoff sim folder of the crossings' step bench")
    parser.add_argument("--corner", action="append", choices=[*sorted(WINDOWS), *SKEWED])
    parser.add_argument("--output", help="CSV of the recorded comparison")
    args = parser.parse_args(argv)
    stages = delay.load()
    table = []
    try:
        for corner in args.corner or ("tt", "ss", "ff", *SKEWED):
            testbench, rows = rows_at(corner, stages, args.netlist, args.benches)
            for row in rows:
                print(shown(corner, row))
                table.append((corner, testbench, row))
    except (OSError, KeyError, ValueError, line_pair.RunError) as error:
        print(f"compare: FAIL {error}", file=sys.stderr)
        return 1
    if args.output:
        command = "python3 -m ligand_timing.model.compare"
        if args.netlist != NETLIST:
            command += f" --netlist {args.netlist}"
        if args.benches != BENCHES:
            command += f" --benches {args.benches}"
        with open(args.output, "w", newline="") as handle:
            handle.write(f"# generated by '{command} --output {args.output}' on the extracted line pair and on"
                         f" the step bench of the crossings in {args.benches}; rerun it, do not edit\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "testbench", "figure", "unit", "model", "ngspice", "error_pct", "held"])
            for corner, testbench, row in table:
                unit, scale = UNITS[row.figure]
                writer.writerow([corner, testbench, row.figure, unit, f"{row.model * scale:.5g}",
                                 f"{row.measured * scale:.5g}", f"{100 * row.error:.1f}", row.held])
    missed = [(corner, row.figure) for corner, _, row in table if not row.held]
    print(f"compare: {len(table) - len(missed)} of {len(table)} figures within {100 * TOLERANCE:.0f} %")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
