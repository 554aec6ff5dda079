# ---------------------------------------------------------------------------
# noise.py   Starving gate noise densities and eq. 5 factors
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..corners import corners, model_library
from ..figures import number as finite
from .characterise import CELLS, FAILURE, VALUE, cell_devices, finger_probes, header, shown
from .delay import BOLTZMANN

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "characterise" / "noise.sp"
CHARACTERISATION = Path(__file__).with_name("characterisation.json")
OUTPUT = ROOT / "doc" / "noise_densities.csv"
COMMAND = "python3 -m ligand_timing.model.noise"

ELECTRON   = 1.602176634e-19
KELVIN     = 273.15
START      = 1e3            # Hz, the deck's sweep
STOP       = 10e9
PER_DECADE = 10
FIT_BAND   = (1e3, 10e6)    # Hz
FIT_LIMIT  = 0.30           # largest relative residual of the fit in its band
SPOTS      = (1e6, 10e6)    # Hz
CHECK_AT   = 1e6
RATIO_LIMIT = 2.0           # deck against hand figure, in power
RUN_LIMIT  = 300            # s for one ngspice run
SHOWN      = 3              # contributors listed per half

# The fit stops at 10 MHz because above it the gain from the gate to the held
# output moves with the internal node's pole (ss CSIp first). The kit's
# flicker slope is 1.2 for the nfet and 0.88 for the pfet, so K / f leaves a
# residual of up to about 25 % at the band's ends, and the limit sits above it.
HALVES = {
    "n": {"starving": "m0n", "id": "idn", "gm": "gmn", "cell_current": "cell_n",
          "nu": "nu_n", "roles": {"m0n": "starving", "m1n": "switch", "m2p": "reset"}},
    "p": {"starving": "m0p", "id": "idp", "gm": "gmp", "cell_current": "cell_p",
          "nu": "nu_p", "roles": {"m0p": "starving", "m1p": "switch", "m2n": "reset"}},
}
GENERATORS = ("thermal", "flicker", "total")
VALUES = ("idn", "gmn", "idp", "gmp", "cell_n", "cell_p", "tail", "head")

NOISE_PROBE = re.compile(r"onoise\.m\.((?:x\w+\.)*)x(\w+)\.m(sky130_fd_pr__\w+)((?:\.\w+)?)", re.IGNORECASE)
HEADER = re.compile(r"^\s*Index\s+(.+?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

COLUMNS = ("corner", "half", "temp_c", "s_white_v2_hz", "sqrt_white_nv_rthz", "k_flicker_v2", "corner_hz",
           "fit_error_pct", "flicker_slope", "s_1mhz_v2_hz", "s_10mhz_v2_hz", "gm_s", "gm_out_s", "id_a",
           "gm_id_per_v", "gamma", "nu_v", "alpha", "hand_1mhz_v2_hz", "deck_over_hand", "contributors_1mhz")


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def noise_probes(text, names):
    """Writes the noise vector of a device drawn in fingers as the sum of its fingers."""
    names = {name.lower() for name in names}

    def expanded(match):
        path, device, model, generator = match.groups()
        if device.lower() in names:
            return match.group(0)
        parts = sorted((name for name in names if re.fullmatch(rf"{re.escape(device.lower())}_\d+", name)),
                       key=lambda name: int(name.rsplit("_", 1)[1]))
        if not parts:
            raise NoiseError(f"no device {device} in the cells' views")
        return "(" + " + ".join(f"onoise.m.{path}x{part}.m{model}{generator}" for part in parts) + ")"

    return NOISE_PROBE.sub(expanded, text)


def deck_text(views):
    names = [name for cell in CELLS for name in cell_devices(Path(views) / f"{cell}.spice")]
    return noise_probes(finger_probes(DECK.read_text(), names), names)


def run(corner, process, vdd, temp, views, library, logs=None):
    """Runs the deck at one corner and returns ngspice's output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NoiseError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="noise_") as folder:
        work = Path(folder)
        (work / "noise.sp").write_text(deck_text(views))
        for cell in CELLS:
            shutil.copy(Path(views) / f"{cell}.spice", work / f"{cell}.spice")
        (work / "header.spice").write_text(header(corner, process, vdd, temp, library))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", "noise.sp"], cwd=work, env=env,
                                    capture_output=True, text=True, timeout=RUN_LIMIT)
        except subprocess.TimeoutExpired:
            raise NoiseError(f"{corner}: ngspice ran longer than {RUN_LIMIT} s") from None
    output = result.stdout + result.stderr
    if logs:
        Path(logs).mkdir(parents=True, exist_ok=True)
        (Path(logs) / f"noise_{corner}.txt").write_text(output)
    problems = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0:
        problems.append(f"ngspice exited {result.returncode}")
    if problems:
        raise NoiseError(f"{corner}: " + "; ".join(problems[:6]))
    return output


# ---------------------------------------------------------------------------
# Output of the deck
# ---------------------------------------------------------------------------
def number(text, where):
    """A plain decimal number of ngspice's output; float() alone would take 1_0 or nan."""
    if not NUMBER.match(text):
        raise NoiseError(f"{where}: {text!r} is not a number")
    return finite(text, where, NoiseError)


def tables(text):
    """Column name to list of values, from every column print in the output."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        match = HEADER.match(lines[index])
        index += 1
        if not match:
            continue
        names = match.group(1).split()
        if index < len(lines) and set(lines[index].strip()) == {"-"}:
            index += 1
        columns = {name: [] for name in names}
        expected = 0
        while index < len(lines) and re.match(r"^\d+\s", lines[index]):
            fields = lines[index].split()
            where = f"line {index + 1}"
            if len(fields) != len(names) + 1:
                raise NoiseError(f"{where}: {len(fields)} fields where the table has {len(names) + 1}")
            if fields[0] != str(expected):
                raise NoiseError(f"{where}: row {fields[0]!r} where row {expected} was due")
            for name, field in zip(names, fields[1:]):
                columns[name].append(number(field, where))
            expected += 1
            index += 1
        if not expected:
            raise NoiseError(f"line {index}: a table without rows")
        for name, values in columns.items():
            if name == "frequency" and found.get(name, values) != values:
                raise NoiseError("the two halves were swept over different frequencies")
            if name in found and name != "frequency":
                raise NoiseError(f"column {name} is printed twice")
            found[name] = values
    return found


def expected_frequencies():
    count = round(PER_DECADE * math.log10(STOP / START)) + 1
    return [START * 10 ** (index / PER_DECADE) for index in range(count)]


def parse(text):
    """Operating point and per-half spectra from the deck's output."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in VALUES if name not in values]
    if missing:
        raise NoiseError(f"ngspice printed no {', '.join(missing)}")
    for name in VALUES:
        if not math.isfinite(values[name]):
            raise NoiseError(f"{name} is not finite")

    columns = tables(text)
    frequency = columns.get("frequency")
    if frequency is None:
        raise NoiseError("no noise spectrum was printed")
    grid = expected_frequencies()
    if len(frequency) != len(grid) or any(abs(f / g - 1) > 1e-5 for f, g in zip(frequency, grid)):
        raise NoiseError(f"the spectrum holds {len(frequency)} points, not the {len(grid)} of "
                         f"{START:g} to {STOP:g} Hz at {PER_DECADE} a decade")

    spectra = {}
    for half, plan in HALVES.items():
        wanted = [f"{half}_input", f"{half}_output"] + [f"{half}_{device}_{generator}" for device in plan["roles"]
                                                         for generator in GENERATORS]
        absent = [name for name in wanted if name not in columns]
        if absent:
            raise NoiseError(f"ngspice printed no {', '.join(absent)}")
        for name in wanted:
            if min(columns[name]) < 0:
                raise NoiseError(f"{name} holds a negative density")
        for name in wanted[:2] + [f"{half}_{plan['starving']}_thermal"]:
            if min(columns[name]) <= 0:
                raise NoiseError(f"{name} is not positive")
        spectra[half] = {
            "input": columns[f"{half}_input"],
            "output": columns[f"{half}_output"],
            "devices": {device: {generator: columns[f"{half}_{device}_{generator}"] for generator in GENERATORS}
                        for device in plan["roles"]},
        }
    return values, frequency, spectra


# ---------------------------------------------------------------------------
# Fit and figures
# ---------------------------------------------------------------------------
def fit(frequency, density, band=FIT_BAND, limit=FIT_LIMIT):
    """S_white and K of S(f) = S_white + K / f, with each point weighed by its
    own density so that the white floor counts as much as the 1/f part."""
    points = in_band(frequency, density, band)
    if len(points) < 3:
        raise NoiseError(f"only {len(points)} points in the fit band")
    saa = sab = sbb = ya = yb = 0.0
    for f, s in points:
        a, b = 1 / s, 1 / (f * s)
        saa, sab, sbb, ya, yb = saa + a * a, sab + a * b, sbb + b * b, ya + a, yb + b
    determinant = saa * sbb - sab * sab
    if determinant <= 0:
        raise NoiseError("the fit is singular")
    white = (ya * sbb - yb * sab) / determinant
    flicker = (saa * yb - sab * ya) / determinant
    if white <= 0 or flicker <= 0:
        raise NoiseError(f"the fit gave S_white = {white:.3e} and K = {flicker:.3e}, both must be positive")
    worst = residual(points, white, flicker)
    if worst > limit:
        raise NoiseError(f"the fit misses the spectrum by {100 * worst:.1f} % in its band")
    return white, flicker


def in_band(frequency, density, band=FIT_BAND):
    return [(f, s) for f, s in zip(frequency, density) if band[0] * (1 - 1e-9) <= f <= band[1] * (1 + 1e-9)]


def residual(points, white, flicker):
    return max(abs((white + flicker / f) / s - 1) for f, s in points)


def slope(frequency, values, low=START, high=CHECK_AT):
    """Exponent of a 1/f^x spectrum between two of its points."""
    return math.log(at(frequency, values, low) / at(frequency, values, high)) / math.log(high / low)


def at(frequency, values, target):
    for f, value in zip(frequency, values):
        if abs(f / target - 1) < 1e-5:
            return value
    raise NoiseError(f"no point at {target:g} Hz")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / ELECTRON


def gamma_of(white, gain, gm, temp):
    """gamma of S_id = 4 k T gamma gm for the white current noise at the held
    output, S_white times the gain from the starving gate squared."""
    return white * gain ** 2 / (4 * BOLTZMANN * (temp + KELVIN) * gm)


def alpha_of(gamma, gm_id, nu):
    """Eq. 5 factor of one half-stage.

    A white current noise of one-sided density S_i, integrated over the
    transition time t, leaves a charge variance S_i t / 2 and so a time
    variance S_i t / (2 Id^2). With t = tsn and S_i = 4 k T gamma gm this is
    k T alpha tsn / (nu Id) of eq. 5 for alpha = 2 gamma nu gm/Id.
    """
    return 2 * gamma * nu * gm_id


def hand_density(gm, gm_id, temp, flicker, frequency):
    """4 k T gamma / gm with gamma = n / 2 and n = 1 / (UT gm/Id), plus K / f."""
    factor = 1 / (thermal_voltage(temp) * gm_id)
    return 4 * BOLTZMANN * (temp + KELVIN) * (factor / 2) / gm + flicker / frequency


def agreement(deck, hand, limit=RATIO_LIMIT):
    """True where the two densities lie within the limit of each other, either way."""
    if not (deck > 0 and hand > 0 and math.isfinite(deck) and math.isfinite(hand)):
        return False
    return max(deck / hand, hand / deck) <= limit


def contributors(frequency, spectrum, roles, target=CHECK_AT):
    """Share of the output density at one frequency, by device and generator."""
    total = at(frequency, spectrum["output"], target)
    shares = []
    for device, generators in spectrum["devices"].items():
        thermal = at(frequency, generators["thermal"], target)
        flicker = at(frequency, generators["flicker"], target)
        other = max(at(frequency, generators["total"], target) - thermal - flicker, 0.0)
        for kind, value in (("thermal", thermal), ("flicker", flicker), ("other", other)):
            shares.append((value / total, device, roles[device], kind))
    shares.sort(reverse=True)
    return shares


def half_figures(corner, temp, values, frequency, spectrum, plan, nu):
    white, flicker = fit(frequency, spectrum["input"])
    gm, current = values[plan["gm"]], values[plan["id"]]
    if gm <= 0 or current <= 0:
        raise NoiseError(f"{corner}: the starving device has gm = {gm:.3e} and Id = {current:.3e}")
    if abs(current / values[plan["cell_current"]] - 1) > 0.02:
        raise NoiseError(f"{corner}: the starving current differs from the half-stage current")
    gm_id = gm / current
    deck = at(frequency, spectrum["input"], CHECK_AT)
    gain = math.sqrt(at(frequency, spectrum["output"], CHECK_AT) / deck)
    gamma = gamma_of(white, gain, gm, temp)
    hand = hand_density(gm, gm_id, temp, flicker, CHECK_AT)
    shares = contributors(frequency, spectrum, plan["roles"])
    listed = "; ".join(f"{device} {role} {kind} {100 * share:.1f} %"
                       for share, device, role, kind in shares[:SHOWN])
    return {
        "s_white_v2_hz": white, "sqrt_white_nv_rthz": math.sqrt(white) * 1e9, "k_flicker_v2": flicker,
        "corner_hz": flicker / white, "fit_error_pct": 100 * residual(in_band(frequency, spectrum["input"]), white, flicker),
        "flicker_slope": slope(frequency, spectrum["devices"][plan["starving"]]["flicker"]),
        "s_1mhz_v2_hz": at(frequency, spectrum["input"], SPOTS[0]),
        "s_10mhz_v2_hz": at(frequency, spectrum["input"], SPOTS[1]),
        "gm_s": gm, "gm_out_s": gain, "id_a": current, "gm_id_per_v": gm_id, "gamma": gamma, "nu_v": nu,
        "alpha": alpha_of(gamma, gm_id, nu),
        "hand_1mhz_v2_hz": hand, "deck_over_hand": deck / hand, "contributors_1mhz": listed,
        "agrees": agreement(deck, hand),
    }


def model_nu(path=CHARACTERISATION):
    with open(path) as handle:
        data = json.load(handle)
    try:
        return {corner: {name: entry["parameters"][name] for name in ("nu_n", "nu_p")}
                for corner, entry in data["corners"].items()}
    except (KeyError, TypeError):
        raise NoiseError(f"{shown(path)} holds no nu_n and nu_p per corner") from None


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------
def densities(views, jobs=2, logs=None):
    table = corners()
    for cell in CELLS:
        if not (Path(views) / f"{cell}.spice").is_file():
            raise NoiseError(f"no SPICE view {Path(views) / cell}.spice; build the cells first")
    library = model_library()
    nu = model_nu()
    absent = [corner for corner in table if corner not in nu]
    if absent:
        raise NoiseError(f"no nu in {shown(CHARACTERISATION)} for {', '.join(absent)}")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {corner: pool.submit(run, corner, *table[corner], views, library, logs) for corner in table}
        outputs = {corner: future.result() for corner, future in runs.items()}

    rows = []
    for corner, (process, vdd, temp) in table.items():
        values, frequency, spectra = parse(outputs[corner])
        for half, plan in HALVES.items():
            figures = half_figures(corner, temp, values, frequency, spectra[half], plan, nu[corner][plan["nu"]])
            rows.append({"corner": corner, "half": half, "temp_c": temp, **figures})
    return rows


def formatted(row):
    return {name: f"{row[name]:.4g}" if isinstance(row[name], float) else row[name] for name in COLUMNS}


def write(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}, do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(formatted(row))


def report(rows):
    print(f"{'corner':<7}{'half':<5}{'S_white V2/Hz':>15}{'nV/rtHz':>9}{'K V2':>11}{'fc kHz':>9}"
          f"{'gamma':>7}{'alpha':>8}{'deck/hand':>11}  contributors at 1 MHz")
    for row in rows:
        print(f"{row['corner']:<7}{row['half']:<5}{row['s_white_v2_hz']:>15.4g}{row['sqrt_white_nv_rthz']:>9.2f}"
              f"{row['k_flicker_v2']:>11.4g}{row['corner_hz'] / 1e3:>9.1f}{row['gamma']:>7.3f}{row['alpha']:>8.2f}"
              f"{row['deck_over_hand']:>11.3f}  {row['contributors_1mhz']}")


# ---------------------------------------------------------------------------
# Sources of the noise bench
# ---------------------------------------------------------------------------
SPLIT = ROOT / "doc" / "crossings_split.csv"
DECK = ROOT / "benches" / "noise.sp"
# CSIp share of the line at each signed-off corner, from the crossing
# study's stage split; tt at 37 C takes the mean of its 0 C and 70 C rows.
SPLIT_ROWS = {"tt": ("tt_0c_1v00", "tt_70c_1v00"), "ss": ("ss_0c_1v00",), "ff": ("ff_70c_1v00",)}


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise NoiseError(f"{shown(path)} holds no row")
    return rows


def csip_shares(path=SPLIT):
    shares = {}
    for row in read_table(path):
        shares.setdefault(row["corner"], number_of(row, "csip_share", path))
    result = {}
    for corner, names in SPLIT_ROWS.items():
        missing = [name for name in names if name not in shares]
        if missing:
            raise NoiseError(f"{shown(path)} has no stage split at {', '.join(missing)}")
        result[corner] = sum(shares[name] for name in names) / len(names)
    return result


def number_of(row, key, path):
    if not isinstance(row.get(key), str):
        raise NoiseError(f"{shown(path)}: no number for {key} in {row}")
    return finite(row[key], f"{shown(path)}: no number for {key}", NoiseError)


def bench_sources(densities=OUTPUT, split=SPLIT):
    """White density and flicker coefficient of one input source at each corner.

    One source on an input stands for every starving gate on it, each of
    which moves the line for its own half-stage. A half's share of the
    decision variance is its delay times (gm/Id)^2, so the source takes the
    halves' densities weighted by t (gm/Id)^2.
    """
    rows = {(row["corner"], row["half"]): row for row in read_table(densities)}
    shares = csip_shares(split)
    sources = {}
    for corner, share in shares.items():
        weights, white, flicker = 0.0, 0.0, 0.0
        for half, delay in (("n", 1 - share), ("p", share)):
            row = rows.get((corner, half))
            if row is None:
                raise NoiseError(f"{shown(densities)} has no {corner} {half} row")
            weight = delay * number_of(row, "gm_id_per_v", densities) ** 2
            weights += weight
            white += weight * number_of(row, "s_white_v2_hz", densities)
            flicker += weight * number_of(row, "k_flicker_v2", densities)
        if weights <= 0:
            raise NoiseError(f"no weight at {corner}")
        sources[corner] = (white / weights, flicker / weights)
    return sources


DECK_CONSTANT = re.compile(r"^\s*let (white|flicker)\s*=\s*(\S+)\s*$", re.M)


def deck_sources(path=DECK):
    """The constants that benches/noise.sp sets, in the order tt, ss, ff."""
    text = Path(path).read_text()
    found = DECK_CONSTANT.findall(text)
    whites = [float(value) for name, value in found if name == "white"]
    flickers = [float(value) for name, value in found if name == "flicker"]
    if len(whites) != 3 or len(flickers) != 3:
        raise NoiseError(f"{shown(path)} sets {len(whites)} white and {len(flickers)} flicker constants, 3 each expected")
    return dict(zip(("tt", "ss", "ff"), zip(whites, flickers)))


# ---------------------------------------------------------------------------
# Bench against the model and the second method
# ---------------------------------------------------------------------------
BENCH_TABLE = ROOT / "doc" / "noise_bench.csv"
BENCH_FIGURES = ("noise_mv", "noise_error_pct", "noise_jitter_mv", "noise_gain_ns_mv")


def model_sigma(corner, densities=OUTPUT):
    """Input-referred thermal noise of eq. 5 and 6 (V), with alpha from .noise."""
    from dataclasses import replace
    from . import delay
    rows = {(row["corner"], row["half"]): row for row in read_table(densities)}
    stages = delay.load()
    if corner not in stages:
        raise NoiseError(f"no characterised stage at {corner}")
    alphas = {}
    for half in ("n", "p"):
        row = rows.get((corner, half))
        if row is None:
            raise NoiseError(f"{shown(densities)} has no {corner} {half} row")
        alphas[half] = number_of(row, "alpha", densities)
    stage = replace(stages[corner], alpha_n=alphas["n"], alpha_p=alphas["p"])
    return delay.offset_sigma(stage, 0, kmis=0.0, knoise=1.0)


FIGURE_LINE = re.compile(r"^(noise_\w+) = (\S+)$", re.M)


def bench_figures(folder, corners=("tt", "ss", "ff")):
    """The noise bench's figures at each corner from a signoff run folder.

    The post script's figures are in post.log and the deck's own (the
    jitter and the gain) in run.log, under spec/noise/<corner>/.
    """
    found = {}
    for corner in corners:
        entry = {}
        for name in ("post.log", "run.log"):
            path = Path(folder) / "spec" / "noise" / corner / name
            if not path.is_file():
                raise NoiseError(f"no {name} of the noise bench at {shown(path)}")
            for figure, text in FIGURE_LINE.findall(path.read_text()):
                if figure not in BENCH_FIGURES:
                    continue
                if figure in entry:
                    raise NoiseError(f"{shown(path)}: {figure} printed twice")
                entry[figure] = finite(text, shown(path), NoiseError)
        found[corner] = entry
    return found


def within_two(first, second):
    """Two noise sigmas less than a factor of 2 apart, in either order."""
    if not (first > 0 and second > 0 and math.isfinite(first) and math.isfinite(second)):
        return False
    ratio = first / second
    return 0.5 < ratio < 2.0


def bench_rows(figures, corners=("tt", "ss", "ff")):
    rows = []
    for corner in corners:
        entry = figures.get(corner, {})
        missing = [name for name in ("noise_mv", "noise_error_pct", "noise_jitter_mv") if name not in entry]
        if missing:
            raise NoiseError(f"no {', '.join(missing)} at {corner}")
        model = model_sigma(corner) * 1e3
        rows.append({"corner": corner, "noise_mv": entry["noise_mv"], "noise_error_pct": entry["noise_error_pct"],
                     "noise_jitter_mv": entry["noise_jitter_mv"], "model_eq5_mv": model,
                     "jitter_agrees": within_two(entry["noise_jitter_mv"], entry["noise_mv"]),
                     "model_agrees": within_two(model, entry["noise_mv"])})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise densities at the starving gates and eq. 5 factors.")
    parser.add_argument("--views", default="build/netlist", help="folder of the cells' SPICE views")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--logs", help="folder for each corner's ngspice output")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--sources", action="store_true",
                        help="print the noise bench's source constants from the committed tables and stop")
    parser.add_argument("--bench", help="folder of a signoff run with the noise bench (build/signoff/NAME): "
                        "write doc/noise_bench.csv with the model and the second method, and stop")
    args = parser.parse_args(argv)

    if args.bench:
        try:
            rows = bench_rows(bench_figures(args.bench))
        except (NoiseError, OSError, ValueError) as error:
            print(f"noise: FAIL {error}", file=sys.stderr)
            return 1
        with open(BENCH_TABLE, "w", newline="") as handle:
            handle.write(f"# Generated by {COMMAND} --bench {shown(args.bench)}, do not edit.\n")
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
            writer.writeheader()
            for row in rows:
                writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                                 for key, value in row.items()})
        failed = [row for row in rows if not row["jitter_agrees"]]
        failed += [row for row in rows if row["corner"] == "tt" and not row["model_agrees"]]
        for row in rows:
            print(f"{row['corner']}: S-curve {row['noise_mv']:.4f} mV ({row['noise_error_pct']:.1f} %), "
                  f"jitter {row['noise_jitter_mv']:.4f} mV, eq. 5 {row['model_eq5_mv']:.4f} mV")
        for row in failed:
            print(f"noise: FAIL {row['corner']}: the second method or the model is a factor of 2 or more away",
                  file=sys.stderr)
        return 1 if failed else 0

    if args.sources:
        try:
            for corner, (white, flicker) in bench_sources().items():
                print(f"{corner}: white = {white:.3e} V2/Hz, flicker = {flicker:.3e} V2")
        except (NoiseError, OSError) as error:
            print(f"noise: FAIL {error}", file=sys.stderr)
            return 1
        return 0

    views = Path(args.views)
    if not views.is_absolute():
        views = ROOT / views
    started = time.process_time()
    try:
        rows = densities(views, args.jobs, args.logs)
    except (NoiseError, OSError, RuntimeError) as error:
        print(f"noise: FAIL {error}", file=sys.stderr)
        return 1

    command = COMMAND
    if args.views != "build/netlist":
        command += f" --views {shown(args.views)}"
    write(rows, args.output, command)
    report(rows)
    children = os.times()
    used = time.process_time() - started + children.children_user + children.children_system
    print(f"noise: wrote {shown(args.output)}, CPU time {used:.1f} s")

    misses = [row for row in rows if not row["agrees"]]
    for row in misses:
        print(f"noise: FAIL {row['corner']} {row['half']}: deck {row['s_1mhz_v2_hz']:.4g} V2/Hz against hand "
              f"{row['hand_1mhz_v2_hz']:.4g} V2/Hz at 1 MHz, beyond a factor of {RATIO_LIMIT:g}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
