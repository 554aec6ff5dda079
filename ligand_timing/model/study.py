# ---------------------------------------------------------------------------
# study.py   Offset sizing study on the extracted line pair
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import shutil
import statistics
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from ..build import build_all
from ..checks import device_sizes
from ..cells import build_set
from ..floorplan import box_area
from . import line_pair
from .sets import SETS, sizes_of
from .line_pair import GAIN_INPUT, Job, PairRun, PowerJob, Setting, pick_steps, staircase, sweep

CORNERS       = ("tt", "ss", "ff")
SAMPLES       = 40
CELLS         = ("starved_inverter_n", "starved_inverter_p", "varactor_bank", "delay_line", "line_pair")
LIMITS        = "signoff/octd_comparator.limits.toml"
PROBE_WINDOW  = 40e-6
WINDOW_MARGIN = 2.0
CSV_PATH      = Path("doc/sizing_results.csv")
RST_PATH      = Path("doc/sizing_table.rst")
REPORTS       = Path("build/signoff")
GATE_CHECKS   = ("drc", "lvs")

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------
STEP_FF_MAX = 1.8e-3
RANGE_MIN   = 6.5e-3
STEP_RATIO  = 1.35
LINE_SS_MAX = 3e-6
POWER_MAX   = {"tt": 28e-9, "ff": 100e-9}
AREA_MAX    = 3400


# ---------------------------------------------------------------------------
# Views and extraction
# ---------------------------------------------------------------------------
def build_views(sizes, folder):
    """GDS and SPICE of the line and its children for one size set."""
    return build_all(Path(folder) / "gds", Path(folder) / "netlist", sizes=sizes)


def run_name(name):
    return f"study-{name}"


def configuration(name, folder):
    path = Path(folder) / "study.toml"
    path.write_text("\n".join([
        "# ---------------------------------------------------------------------------",
        f"# study.toml   Sign-off of the {name} size set",
        "# ---------------------------------------------------------------------------",
        f'include = "{LIMITS}"',
        f'name    = "{run_name(name)}"',
        "",
        "[library]",
        f"cells     = [{', '.join(f'{chr(34)}{cell}{chr(34)}' for cell in CELLS)}]",
        f'layout    = "{folder}/gds/{{cell}}.gds"',
        f'schematic = "{folder}/netlist/{{cell}}.spice"',
        ""]))
    return path


def run_signoff(*arguments):
    result = subprocess.run(["signoff", *map(str, arguments)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def signoff(*arguments):
    code, output = run_signoff(*arguments)
    if code != 0:
        raise RuntimeError(f"signoff {' '.join(map(str, arguments))} exited {code}:\n{output[-3000:]}")
    return output


def gate(report, code, name, checks=GATE_CHECKS):
    """Why a signoff run of the checks does not clear a set; empty only when
    it exited 0 and its report.json shows every item of every check passed."""
    failures = [f"signoff exited {code}"] if code != 0 else []
    try:
        data = json.loads(Path(report).read_text())
    except FileNotFoundError:
        return failures + [f"no report at {report}"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return failures + [f"{report} can't be read: {error}"]
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        return failures + [f"{report} holds no checks"]

    if data.get("name") != name:
        failures.append(f"{report} is of the run {data.get('name')!r}, not {name}")
    if data.get("verdict") not in ("PASS", "PARTIAL"):
        failures.append(f"verdict {data.get('verdict')!r}")
    for check in checks:
        result = data["checks"].get(check)
        items = result.get("items") if isinstance(result, dict) else None
        if not isinstance(items, list) or not items:
            failures.append(f"{check} judged nothing")
            continue
        if result.get("status") != "pass":
            failures.append(f"{check} is {result.get('status')!r}")
        for item in items:
            if not isinstance(item, dict):
                failures.append(f"{check}: unreadable item {item!r}")
            elif item.get("status") != "pass":
                failures.append(f"{check} {item.get('name')} {item.get('status')}: {item.get('text')}")
    return failures


def prepare(name, root):
    """Views, operating point of every size, DRC, LVS and extraction of one set."""
    folder = Path(root) / name
    extracted = folder / "extracted" / "line_pair.spice"
    if extracted.is_file():
        return extracted
    sizes = sizes_of(name)
    cells = build_views(sizes, folder)

    failures = device_sizes.check(device_sizes.sizes_of(cells.values()))
    if failures:
        raise RuntimeError(f"{name}: device sizes fail\n" + "\n".join(failures))

    config = configuration(name, folder)
    out = REPORTS / run_name(name)
    code, output = run_signoff("run", config, "--only", ",".join(GATE_CHECKS), "--out", out)
    failures = gate(out / "report.json", code, run_name(name))
    if failures:
        raise RuntimeError(f"{name}: drc and lvs do not pass\n" + "\n".join(failures) + "\n" + output[-3000:])
    (folder / "signoff.txt").write_text("".join(line + "\n" for line in output.strip().splitlines()[-1:]))

    # signoff writes every extraction to one path, so sets are extracted one at a time
    signoff("extract", config, "line_pair")
    extracted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path("build/extracted/line_pair.spice"), extracted)
    return extracted


# ---------------------------------------------------------------------------
# Cached runs
# ---------------------------------------------------------------------------
def save(run, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": run.corner, "sample": run.sample, "delays": run.delays,
                                "power": run.power, "gain_input": run.gain_input}, indent=1))


def load(path):
    data = json.loads(path.read_text())
    delays = {key: tuple(value) for key, value in data["delays"].items()}
    return PairRun(data["corner"], data["sample"], delays, data["power"], data["gain_input"])


def missing_runs(jobs, paths, runner, keep, store):
    """Runs the jobs whose result file is absent, a pool at a time, storing each as it lands."""
    todo = [job for job in jobs if not paths(job).is_file()]
    if todo:
        with ThreadPoolExecutor(max_workers=line_pair.WORKERS) as pool:
            futures = {pool.submit(runner, job, keep): job for job in todo}
            for future in as_completed(futures):
                path = paths(futures[future])
                path.parent.mkdir(parents=True, exist_ok=True)
                store(futures[future], future.result(), path)


def cached(jobs, folder):
    """Delay runs, cached one file each, so an interrupted set resumes."""
    def path_of(job):
        label = "nominal" if job.sample is None else f"s{job.sample:03d}"
        return Path(folder) / "runs" / f"{job.corner}_{label}.json"

    missing_runs(jobs, path_of, line_pair.run, Path(folder) / "logs", lambda job, run, path: save(run, path))
    return {(job.corner, job.sample): load(path_of(job)) for job in jobs}


def powered(jobs, folder):
    """Power runs at the clock rate, cached like the delay runs."""
    def path_of(job):
        return Path(folder) / "runs" / f"{job.corner}_power.json"

    def store(job, power, path):
        path.write_text(json.dumps({"corner": job.corner, "power": power}))

    missing_runs(jobs, path_of, line_pair.run_power, Path(folder) / "logs", store)
    return {job.corner: json.loads(path_of(job).read_text())["power"] for job in jobs}


def window_of(extracted, folder):
    """Window from the ss line at all ones, with margin for a doubled varactor."""
    probe = Job((str(extracted),), "ss", PROBE_WINDOW, (Setting(),))
    ss = cached([probe], Path(folder) / "probe")[("ss", None)]
    return WINDOW_MARGIN * max(ss.delay())


def study_set(name, root, samples=SAMPLES):
    folder = Path(root) / name
    extracted = prepare(name, root)
    window = window_of(extracted, folder)
    netlists = (str(extracted),)

    # slowest runs first; ff samples run the staircase of both lines
    jobs = [Job(netlists, corner, window, tuple(sweep()), None, corner != "ss") for corner in ("ss", "tt", "ff")]
    for corner in ("ss", "tt", "ff"):
        settings = staircase() if corner == "ff" else (Setting(), Setting(0, 0, GAIN_INPUT))
        jobs += [Job(netlists, corner, window, tuple(settings), k) for k in range(samples)]
    results = cached(jobs, folder)
    power = powered([PowerJob(netlists, corner) for corner in POWER_MAX], folder)
    nominal = {key: run for key, run in results.items() if key[1] is None}
    mismatch = {key: run for key, run in results.items() if key[1] is not None}
    area = box_area(build_set(sizes_of(name))["line_pair"])
    return summarise(name, window, nominal, mismatch, samples, power, area)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def summarise(name, window, nominal, mismatch, samples, power, area):
    sizes = sizes_of(name)
    rows = []
    all_steps = []
    (x_ff, _), _ = pick_steps(nominal[("ff", None)].steps())
    for corner in CORNERS:
        run = nominal[(corner, None)]
        steps = run.steps()
        all_steps += steps
        (x_big, big), (x_small, small) = pick_steps(steps)
        offsets = [mismatch[(corner, k)].offset() for k in range(samples)]
        sigma = statistics.stdev(offsets)
        row = {
            "set": name, "corner": corner,
            "starve_n_um": f"{sizes['starve_nw']:g}x{sizes['starve_nl']:g}",
            "starve_p_um": f"{sizes['starve_pw']:g}x{sizes['starve_pl']:g}",
            "switch_n_um": f"{sizes['switch_nw']:g}x{sizes['switch_nl']:g}",
            "switch_p_um": f"{sizes['switch_pw']:g}x{sizes['switch_pl']:g}",
            "varactor_um": f"{sizes['var_w']:g}x{sizes['var_l']:g}",
            "line_delay_ns": run.delay()[0] * 1e9,
            "gain_ns_per_mv": run.gain() * 1e6,
            "step_max_mv": big * 1e3, "step_max_x": x_big,
            "step_min_mv": small * 1e3, "step_min_x": x_small,
            "range_mv": sum(steps) * 1e3,
            "samples": samples,
            "offset_mean_mv": statistics.fmean(offsets) * 1e3,
            "offset_sigma_mv": sigma * 1e3,
            "offset_worst_mv": max(abs(o) for o in offsets) * 1e3,
            "range_less_3sigma_mv": (sum(steps) - 3 * sigma) * 1e3,
            "step_ff_worst_mv": "", "step_ff_sigma_mv": "",
            "leakage_nw": "", "power_nw": "", "switching_nw": "",
            "pair_area_um2": area,
        }
        if corner == "ff":
            worst = [max(mismatch[("ff", k)].all_steps()) for k in range(samples)]
            at_bit = [mismatch[("ff", k)].line_steps("plus")[x_ff] for k in range(samples)]
            row["step_ff_worst_mv"] = max(worst) * 1e3
            row["step_ff_sigma_mv"] = statistics.stdev(at_bit) * 1e3
        if corner in power:
            row["leakage_nw"] = run.leakage() * 1e9
            row["power_nw"] = power[corner] * 1e9
            row["switching_nw"] = (power[corner] - run.leakage()) * 1e9
        rows.append(row)
    ratio = max(all_steps) / min(all_steps)
    for row in rows:
        row["step_ratio"] = ratio
        row["window_us"] = window * 1e6
    return rows


def figure(row, key, misses, positive=True):
    """The row's value of key, or None after adding a miss where it is no finite number."""
    value = row.get(key)
    number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if not number or (positive and value <= 0):
        misses.append(f"{row['corner']} {key} is {value!r}, not a {'positive ' if positive else ''}number")
        return None
    return value


def verdict(rows):
    """Budget misses of one set, as text; an empty list when every budget holds."""
    by = {row["corner"]: row for row in rows}
    misses = []
    ff, ss = by["ff"], by["ss"]

    step = figure(ff, "step_ff_worst_mv", misses)
    if step is not None and step > STEP_FF_MAX * 1e3:
        misses.append(f"ff step worst of samples {step:.2f} mV over {STEP_FF_MAX * 1e3:g} mV")

    for corner, row in by.items():
        margin = figure(row, "range_less_3sigma_mv", misses, positive=False)
        if margin is not None and margin < RANGE_MIN * 1e3:
            misses.append(f"{corner} range less 3 sigma {margin:.2f} mV under {RANGE_MIN * 1e3:g} mV")

    ratio = figure(ff, "step_ratio", misses)
    if ratio is not None and ratio > STEP_RATIO:
        misses.append(f"step ratio {ratio:.3f} over {STEP_RATIO:g}")

    line = figure(ss, "line_delay_ns", misses)
    if line is not None and line > LINE_SS_MAX * 1e9:
        misses.append(f"ss line {line / 1e3:.2f} us over {LINE_SS_MAX * 1e6:g} us")

    for corner, limit in POWER_MAX.items():
        value = figure(by[corner], "power_nw", misses)
        if value is not None and value > limit * 1e9:
            misses.append(f"{corner} power {value:.1f} nW over {limit * 1e9:g} nW")
        leakage = figure(by[corner], "leakage_nw", misses)
        if value is not None and leakage is not None and leakage > value:
            misses.append(f"{corner} leakage {leakage:.1f} nW exceeds the power {value:.1f} nW it is part of")

    area = figure(ss, "pair_area_um2", misses)
    if area is not None and area > AREA_MAX:
        misses.append(f"line_pair {area:.0f} um2 over {AREA_MAX} um2")
    return misses


COLUMNS = ["set", "corner", "starve_n_um", "starve_p_um", "switch_n_um", "switch_p_um", "varactor_um",
           "line_delay_ns", "gain_ns_per_mv", "step_max_mv", "step_max_x", "step_min_mv", "step_min_x",
           "range_mv", "samples", "offset_mean_mv", "offset_sigma_mv", "offset_worst_mv",
           "range_less_3sigma_mv", "step_ratio", "step_ff_worst_mv", "step_ff_sigma_mv",
           "leakage_nw", "power_nw", "switching_nw", "pair_area_um2", "window_us"]


def write_csv(rows, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in ((k, row.get(k, "")) for k in COLUMNS)})


TABLE = [("set", "Set", "{}"), ("corner", "Corner", "{}"),
         ("line_delay_ns", "Line delay (ns)", "{:.0f}"), ("gain_ns_per_mv", "Gain (ns/mV)", "{:.3g}"),
         ("step_min_mv", "Smallest step (mV)", "{:.2f}"), ("step_max_mv", "Largest step (mV)", "{:.2f}"),
         ("offset_sigma_mv", "Offset sigma (mV)", "{:.2f}"), ("offset_worst_mv", "Worst offset (mV)", "{:.2f}"),
         ("range_less_3sigma_mv", "Range less 3 sigma (mV)", "{:.2f}")]


def write_rst(rows, path, command):
    """The per-corner figures as an RST list-table, for the sizing document."""
    lines = [f".. generated by {command}; rerun it, do not edit", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for index, (_, title, _) in enumerate(TABLE):
        lines.append(f"   {'*' if index == 0 else ' '} - {title}")
    for row in rows:
        for index, (key, _, form) in enumerate(TABLE):
            lines.append(f"   {'*' if index == 0 else ' '} - {form.format(row[key])}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Offset split
# ---------------------------------------------------------------------------
PAIR_CSV      = Path("doc/sizing_pair_round.csv")
SPLIT_SETS    = ("tuned", "starved")
PAIR_STAGES   = 18
STAGE_DENSITY = 0.205

Split = namedtuple("Split", "starving switch")


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{what} is {value!r}, not a positive number")
    return number


def drawn_area(row, key):
    width, _, length = str(row.get(key)).partition("x")
    what = f"{row.get('set')} {key}"
    return positive(width, what) * positive(length, what)


def stage_areas(row):
    """Starving and switch gate area of one stage (um2)."""
    starving = drawn_area(row, "starve_n_um") + drawn_area(row, "starve_p_um")
    # every inverter carries one switch of each type
    switch = 2 * (drawn_area(row, "switch_n_um") + drawn_area(row, "switch_p_um"))
    return starving, switch


def row_of(rows, name, corner):
    found = [row for row in rows if row.get("set") == name and row.get("corner") == corner]
    if len(found) != 1:
        raise KeyError(f"{len(found)} {corner} rows of set {name}, not one")
    return found[0]


def offset_split(rows, sets=SPLIT_SETS, corner="ss"):
    """Pelgrom coefficients (mV2 um2) in sigma^2 = starving / starving area +
    switch / switch area, fitted by least squares to the named sets."""
    if len(sets) < 2 or len(set(sets)) != len(sets):
        raise ValueError(f"the split takes two different sets or more, not {sets!r}")

    xx = xy = yy = xv = yv = 0.0
    for name in sorted(sets):
        row = row_of(rows, name, corner)
        starving, switch = stage_areas(row)
        variance = positive(row.get("offset_sigma_mv"), f"{name} {corner} offset_sigma_mv") ** 2
        x, y = 1 / starving, 1 / switch
        xx, xy, yy = xx + x * x, xy + x * y, yy + y * y
        xv, yv = xv + x * variance, yv + y * variance

    determinant = xx * yy - xy * xy
    if determinant <= 1e-9 * xx * yy:
        raise ValueError(f"sets {', '.join(sets)} do not move the two groups apart")
    return Split((xv * yy - xy * yv) / determinant, (xx * yv - xy * xv) / determinant)


def offset_sigma(split, starving, switch):
    return math.sqrt(split.starving / starving + split.switch / switch)


def window_sigma(range_mv):
    """Largest offset sigma that keeps the range less 3 sigma on its budget."""
    return (range_mv - RANGE_MIN * 1e3) / 3


def area_for_sigma(split, sigma, starving, switch, switch_share=0.0):
    """Starving and switch area at which the split gives sigma, the switches
    taking switch_share of the added area and the starving devices the rest."""
    for value, what in ((split.starving, "starving coefficient"), (split.switch, "switch coefficient"),
                        (sigma, "sigma"), (starving, "starving area"), (switch, "switch area")):
        positive(value, what)
    if not 0 <= switch_share <= 1:
        raise ValueError(f"switch share {switch_share} is outside 0 to 1")

    # sigma^2 S W - As W - Aw S is a quadratic in the added area, negative where
    # either area reaches zero and rising beyond, so the larger root is the one
    variance, starving_share = sigma ** 2, 1 - switch_share
    a = variance * starving_share * switch_share
    b = (variance * (starving * switch_share + switch * starving_share)
         - split.starving * switch_share - split.switch * starving_share)
    c = variance * starving * switch - split.starving * switch - split.switch * starving
    if a == 0:
        if b <= 0:
            raise ValueError(f"{sigma:g} mV can't be reached by growing one group alone")
        added = -c / b
    else:
        added = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return starving + starving_share * added, switch + switch_share * added


def pair_area(base_area, added_gate, density=STAGE_DENSITY, stages=PAIR_STAGES):
    """Pair area with added gate area per stage drawn at the stage density."""
    return base_area + stages * added_gate / density


def split_report(path=PAIR_CSV, base="tuned"):
    """Lines giving the offset split of the pair round and the areas that reach the window."""
    rows = read_rows(path)
    lines = []

    # splits
    for corner in ("ss", "tt"):
        drawn = row_of(rows, base, corner)
        starving, switch = stage_areas(drawn)
        measured = positive(drawn["offset_sigma_mv"], "offset_sigma_mv")
        gains = ", ".join(f"{name} {row_of(rows, name, corner)['gain_ns_per_mv']}"
                          for name in (base, "starved", "switched"))
        lines.append(f"{corner}: {base} {starving:g} / {switch:g} um2 a stage, sigma {measured:.4g} mV, "
                     f"gain (ns/mV) {gains}")
        for sets in (SPLIT_SETS, (base, "switched"), (base, "starved", "switched")):
            split = offset_split(rows, sets, corner)
            share = (split.switch / switch) / (split.starving / starving + split.switch / switch)
            fitted = split.starving / starving + split.switch / switch
            sigma = f"{math.sqrt(fitted):.4g}" if fitted > 0 else "none"
            lines.append(f"  {'+'.join(sets):24s} starving {split.starving:8.4g}  switch {split.switch:8.4g} "
                         f"mV2 um2  switch share {100 * share:5.1f} %  fitted sigma {sigma} mV")

    # window and areas
    ff = row_of(rows, base, "ff")
    scale = STEP_FF_MAX * 1e3 / positive(ff["step_ff_worst_mv"], "step_ff_worst_mv")
    base_area = positive(ff["pair_area_um2"], "pair_area_um2")
    lines.append(f"ff worst step {ff['step_ff_worst_mv']} mV, steps scaled by {scale:.4f} to hold "
                 f"{STEP_FF_MAX * 1e3:g} mV")
    for corner in ("ss", "tt"):
        drawn = row_of(rows, base, corner)
        starving, switch = stage_areas(drawn)
        split = offset_split(rows, SPLIT_SETS, corner)
        range_mv = positive(drawn["range_mv"], "range_mv")
        for label, factor in (("drawn varactor", 1.0), ("ff step held", scale)):
            sigma = window_sigma(range_mv * factor)
            lines.append(f"{corner} {label}: range {range_mv * factor:.4g} mV, window sigma {sigma:.4g} mV")
            for share in (0.0, 0.5):
                needed = area_for_sigma(split, sigma, starving, switch, share)
                added = needed[0] - starving + needed[1] - switch
                lines.append(f"  switch share {share:.1f}: starving {needed[0]:6.2f}  switch {needed[1]:6.2f} "
                             f"um2 a stage, pair {pair_area(base_area, added):6.0f} um2")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset sizing study on the extracted line pair.")
    parser.add_argument("sets", nargs="*", default=list(SETS), help="NAME or NAME:SAMPLES")
    parser.add_argument("--root", default="build/study")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--csv", default=str(CSV_PATH))
    parser.add_argument("--rst", default=str(RST_PATH))
    parser.add_argument("--workers", type=int, default=line_pair.WORKERS, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers takes 1 or more")
    line_pair.WORKERS = args.workers
    chosen = []
    for item in args.sets:
        name, _, count = item.partition(":")
        if name not in SETS:
            parser.error(f"unknown set {name}")
        chosen.append((name, int(count) if count else args.samples))

    rows = []
    for name, samples in chosen:
        found = study_set(name, args.root, samples)
        rows += found
        misses = verdict(found)
        print(f"study: {name} {'meets every budget' if not misses else 'misses ' + '; '.join(misses)}",
              flush=True)
    command = "python3 -m ligand_timing.model.study " + " ".join(args.sets)
    if args.samples != SAMPLES:
        command += f" --samples {args.samples}"
    write_csv(rows, args.csv, command)
    write_rst(rows, args.rst, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
