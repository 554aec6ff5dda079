# ---------------------------------------------------------------------------
# leakage.py   Static current by device role at the crossings
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import sizing
from .corners import model_library
from .model.line_pair import FAILURE, NUMBER, RunError, simulate

ROOT          = Path(__file__).resolve().parent.parent
DEVICE_DECK   = ROOT / "benches" / "crossings" / "device_op.sp"
LEAKAGE_DECK  = ROOT / "benches" / "crossings" / "leakage.sp"
STARVING_DECK = ROOT / "benches" / "crossings" / "starving_op.sp"
SCHEMATIC     = ROOT / "netlist"
EXTRACTED     = ROOT / "build" / "extracted" / "octd_comparator.spice"
CELLS         = ["starved_inverter_n", "starved_inverter_p", "varactor_bank", "delay_line", "line_pair",
                 "phase_detector", "octd_comparator"]
DEVICES_CSV   = ROOT / "doc" / "crossings_devices.csv"
LEAKAGE_CSV   = ROOT / "doc" / "crossings_leakage.csv"
STARVING_CSV  = ROOT / "doc" / "crossings_starving.csv"

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
DEVICE_TEMP  = 70.0
DEVICE_VDD   = 1.0
BREAKDOWN    = ("fs_70c_1v00", "ff_70c_1v05", "ff_70c_1v00")
STATES       = ("reset", "hold")
GROUPS       = ("M0p", "M1p", "M2p", "M0n", "M1n", "M2n", "varactor", "detector pfet", "detector nfet")
# A state counts as settled when its two readings, 2 us apart, agree within
# this share.
SETTLED      = 0.01
# The detector has decided when out and outb are this share of vdd from the
# rails.
DECIDED      = 0.1
RUN_LIMIT    = 1800
TEMPERATURES = (0.0, 70.0)
SUPPLIES     = (0.95, 1.0, 1.05)
STARVING     = ("starve_nw", "starve_nl", "starve_pw", "starve_pl")
# The operating point's gm/Id and that of the nudged gates must agree within
# this share, or one of the two is wrong.
AGREEMENT    = 0.05

FETS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(\d+)c_(\d)v(\d\d)$")


class LeakageError(RunError):
    pass


# ---------------------------------------------------------------------------
# Corners and headers
# ---------------------------------------------------------------------------
def parse_corner(name):
    """Process, temperature (C) and supply (V) of a crossing name such as fs_70c_1v00."""
    match = CORNER.match(name)
    if not match:
        raise LeakageError(f"corner {name!r} is not named PROCESS_TEMPc_XvYY")
    return match.group(1), float(match.group(2)), float(f"{match.group(3)}.{match.group(4)}")


def corner_name(process, temp, vdd):
    """Crossing name such as ss_0c_0v95."""
    return f"{process}_{temp:g}c_" + f"{vdd:.2f}".replace(".", "v")


def starving_corners():
    return [corner_name(p, t, v) for p in PROCESSES for t in TEMPERATURES for v in SUPPLIES]


def header(process, temp, vdd, netlists=()):
    lines = [f".lib {model_library()} {process}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Schematic devices
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def polarity(self):
        return FETS[self.model]

    @property
    def vector(self):
        return f"@m.{self.path}.m{self.model}[id]"

    @property
    def group(self):
        return group_of(self.path, self.polarity)


def group_of(path, polarity):
    """Role of a device from its instance path: M0p to M2n, varactor or detector."""
    names = path.split(".")
    if "xdetector" in names:
        return f"detector {polarity}fet"
    leaf = names[-1]
    if match := re.fullmatch(r"xm([012])([np])(?:_\d+)?", leaf):
        if match.group(2) != polarity:
            raise LeakageError(f"{path} is named as an {match.group(2)}fet but is an {polarity}fet")
        return f"M{match.group(1)}{match.group(2)}"
    if re.fullmatch(r"xv\d+", leaf):
        return "varactor"
    raise LeakageError(f"no device role for {path}")


def subcircuits(paths):
    """Ports and body lines of every .subckt in the given netlists, lower case."""
    found = {}
    for path in paths:
        name = None
        for raw in Path(path).read_text().lower().splitlines():
            tokens = raw.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            if tokens[0] == ".subckt":
                name = tokens[1]
                found[name] = (tokens[2:], [])
            elif tokens[0] == ".ends":
                name = None
            elif name is not None:
                found[name][1].append(tokens)
    return found


def flatten(cells, top, instance, nets):
    """Every fet under instance of top, with ngspice's hierarchical names."""
    if top not in cells:
        raise LeakageError(f"no subcircuit {top}")
    ports, body = cells[top]
    if len(ports) != len(nets):
        raise LeakageError(f"{instance}: {top} has {len(ports)} ports, given {len(nets)} nets")
    mapping = dict(zip(ports, nets))

    def net(name):
        return mapping.get(name, f"{instance}.{name}")

    devices = []
    for tokens in body:
        if not tokens[0].startswith("x"):
            raise LeakageError(f"{top}: unexpected line {' '.join(tokens)}")
        words = [t for t in tokens[1:] if "=" not in t]
        path = f"{instance}.{tokens[0]}"
        if words[-1] in FETS:
            if len(words) != 5:
                raise LeakageError(f"{path}: a fet has four terminals")
            devices.append(Device(path, words[-1], *(net(n) for n in words[:4])))
        else:
            devices += flatten(cells, words[-1], path, [net(n) for n in words[:-1]])
    return devices


def schematic_devices(deck=LEAKAGE_DECK, netlist=SCHEMATIC):
    """The devices of the block as the leakage deck instantiates it."""
    line = next((l for l in deck.read_text().lower().splitlines() if l.startswith("xdut ")), None)
    if line is None:
        raise LeakageError(f"{deck} has no xdut line")
    tokens = line.split()
    cells = subcircuits(netlist / f"{cell}.spice" for cell in CELLS)
    return flatten(cells, tokens[-1], tokens[0], tokens[1:-1])


def nodes_of(devices):
    return sorted({n for d in devices for n in (d.drain, d.source)})


def probe_files(devices):
    """saves.spice and probes.spice for the leakage deck."""
    nodes = nodes_of(devices)
    saves = [f"save {d.vector}" for d in devices] + [f"save v({n})" for n in nodes]
    probes = []
    for k, device in enumerate(devices):
        probes += [f"let d{k} = {device.vector}",
                   f"meas tran d{k}h find d{k} at=$&hold_time",
                   f"meas tran d{k}r find d{k} at=$&reset_time",
                   f"echo \"leakage device {k} $&d{k}h $&d{k}r\""]
    for k, node in enumerate(nodes):
        probes += [f"meas tran n{k}h find v({node}) at=$&hold_time",
                   f"meas tran n{k}r find v({node}) at=$&reset_time",
                   f"echo \"leakage node {k} $&n{k}h $&n{k}r\""]
    return "\n".join(saves) + "\n", "\n".join(probes) + "\n"


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def tagged(text, tag):
    """Lines that start with tag, end line left out; raises on an ngspice error or a missing end."""
    found, ended = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(f"{tag} "):
            if FAILURE.search(line):
                raise LeakageError(f"ngspice: {line}")
        elif line == f"{tag} end":
            ended = True
        else:
            found.append(line[len(tag) + 1:])
    if not ended:
        raise LeakageError("ngspice stopped before the end of the control block")
    return found


def numbers(words, count, line):
    if len(words) != count or not all(re.fullmatch(NUMBER, w) for w in words):
        raise LeakageError(f"garbled line: {line}")
    return [float(w) for w in words]


def parse_device(text):
    """On and off figures of both fets from device_op.sp output."""
    found = {}
    for line in tagged(text, "device"):
        words = line.split()
        if len(words) < 2 or words[0] not in ("nfet", "pfet") or words[1] not in ("on", "off"):
            raise LeakageError(f"unparsed line: device {line}")
        key = (words[0], words[1])
        if key in found:
            raise LeakageError(f"{words[0]} {words[1]} reported twice")
        found[key] = numbers(words[2:], 3 if words[1] == "on" else 1, line)
    missing = [f"{f} {s}" for f in ("nfet", "pfet") for s in ("on", "off") if (f, s) not in found]
    if missing:
        raise LeakageError(f"no figure for {', '.join(missing)}")

    figures = {}
    for fet in ("nfet", "pfet"):
        on, gm, vth = found[(fet, "on")]
        off = found[(fet, "off")][0]
        if not (on > 0 and off > 0 and gm > 0):
            raise LeakageError(f"{fet}: on {on}, off {off} and gm {gm} must be positive")
        figures[fet] = {"on": on, "off": off, "gm": gm, "vth": abs(vth)}
    return figures


def parse_starving(text):
    """Id, gm, Vth and both figures of gm/Id (1/V) of the two starving fets from starving_op.sp output."""
    found, nudge = {}, None
    for line in tagged(text, "starving"):
        words = line.split()
        if words[:1] == ["nudge"] and nudge is None:
            nudge = numbers(words[1:], 1, line)[0]
            continue
        if len(words) < 2 or words[0] not in ("nfet", "pfet") or words[1] not in ("op", "up", "down"):
            raise LeakageError(f"unparsed line: starving {line}")
        key = (words[0], words[1])
        if key in found:
            raise LeakageError(f"{words[0]} {words[1]} reported twice")
        found[key] = numbers(words[2:], 3 if words[1] == "op" else 1, line)
    missing = [f"{f} {s}" for f in ("nfet", "pfet") for s in ("op", "up", "down") if (f, s) not in found]
    if nudge is None:
        missing.append("nudge")
    if missing:
        raise LeakageError(f"no figure for {', '.join(missing)}")
    if not nudge > 0:
        raise LeakageError(f"nudge {nudge} V must be positive")

    figures = {}
    for fet in ("nfet", "pfet"):
        current, gm, vth = found[(fet, "op")]
        up, down = found[(fet, "up")][0], found[(fet, "down")][0]
        if not (current > 0 and gm > 0 and up > current > down > 0):
            raise LeakageError(f"{fet}: currents {down}, {current} and {up} A and gm {gm} S must be positive "
                               f"and rise with |VGS|")
        figures[fet] = {"id": current, "gm": gm, "vth": abs(vth), "gm_id": gm / current,
                        "swept": (math.log(up) - math.log(down)) / (2 * nudge)}
    return figures


def mismatch(first, second):
    """Gap between two figures as a share of the smaller, so the order does not matter."""
    if not (first > 0 and second > 0):
        raise LeakageError(f"figures {first} and {second} must be positive")
    return abs(first - second) / min(first, second)


def check_agreement(figures, limit=AGREEMENT):
    """Raises where the two figures of gm/Id of a device differ by more than limit."""
    failed = []
    for corner, devices in figures.items():
        for fet, figure in devices.items():
            gap = mismatch(figure["gm_id"], figure["swept"])
            if gap > limit:
                failed.append(f"{corner} {fet}: {figure['gm_id']:.3f} against {figure['swept']:.3f} /V "
                              f"({100 * gap:.1f} %)")
    if failed:
        raise LeakageError(f"gm/Id from gm and from the nudged gates differ by more than {100 * limit:g} % at "
                           + "; ".join(failed))


def square_law(figure, on=0.5):
    """On current from gm and vth as a square law gives it, gm (|VGS| - |Vth|) / 2."""
    return figure["gm"] * (on - figure["vth"]) / 2


@dataclass
class State:
    supply: float
    devices: dict
    nodes: dict


def parse_leakage(text, devices=(), vdd=1.0):
    """Supply current and the device currents and node voltages of both states.

    Raises where a line is missing, garbled or repeated, where the conversion
    did not finish inside the nudge or the detector did not decide, and where
    a state had not settled.
    """
    nodes = nodes_of(devices)
    cross, decision, supply = None, None, {}
    currents = {state: {} for state in STATES}
    voltages = {state: {} for state in STATES}
    for line in tagged(text, "leakage"):
        words = line.split()
        kind = words[0] if words else ""
        if kind == "cross" and cross is None:
            cross = numbers(words[1:], 3, line)
        elif kind == "detector" and decision is None:
            decision = numbers(words[1:], 2, line)
        elif kind == "supply" and len(words) > 1 and words[1] in STATES and words[1] not in supply:
            supply[words[1]] = numbers(words[2:], 2, line)
        elif kind in ("device", "node") and len(words) > 1 and words[1].isdigit():
            index = int(words[1])
            names = [d.path for d in devices] if kind == "device" else nodes
            table = currents if kind == "device" else voltages
            if index >= len(names) or names[index] in table["hold"]:
                raise LeakageError(f"unexpected or repeated line: {line}")
            hold, reset = numbers(words[2:], 2, line)
            table["hold"][names[index]], table["reset"][names[index]] = hold, reset
        else:
            raise LeakageError(f"unparsed or repeated line: leakage {line}")

    if cross is None or decision is None or set(supply) != set(STATES):
        raise LeakageError("the conversion, the detector or a supply reading is missing")
    plus, minus, nudge_end = cross
    if not (0 < plus < nudge_end and 0 < minus < nudge_end):
        raise LeakageError(f"a line crossed at {plus:.3g} or {minus:.3g} s, past the nudge at {nudge_end:.3g} s")
    low, high = sorted(decision)
    if not (low < DECIDED * vdd and high > (1 - DECIDED) * vdd):
        raise LeakageError(f"the detector did not decide (out and outb at {decision[0]:.3g} and {decision[1]:.3g} V)")
    for state, (first, last) in supply.items():
        if not last > 0:
            raise LeakageError(f"{state}: supply current {last:.4g} A is not positive")
        if abs(first - last) > SETTLED * last:
            raise LeakageError(f"{state}: supply current moved from {first:.4g} to {last:.4g} A, not settled")
    for kind, table, names in (("device", currents, [d.path for d in devices]), ("node", voltages, nodes)):
        missing = [n for n in names if n not in table["hold"]]
        if missing:
            raise LeakageError(f"no {kind} line for {missing[0]} and {len(missing) - 1} more")

    return {state: State(supply[state][1], currents[state], voltages[state]) for state in STATES}


# ---------------------------------------------------------------------------
# Breakdown
# ---------------------------------------------------------------------------
def dissipated(device, state):
    """Power that one device's channel dissipates (W), |id| |vds|.

    A channel always dissipates, so magnitudes are taken. ngspice reports a
    pfet's id, and that of a device whose netlist swaps drain and source, in
    its own direction, and a signed product loses the M2p and M1n currents.
    """
    def volts(net):
        return 0.0 if net == "0" else state.nodes[net]

    return abs(state.devices[device.path]) * abs(volts(device.drain) - volts(device.source))


def by_group(devices, state, vdd):
    """Supply current (A) charged to each group, a device's share being its power over vdd.

    A series stack is counted once in this way, and falls on the device that
    holds the voltage.
    """
    groups = {name: 0.0 for name in GROUPS}
    for device in devices:
        if device.group not in groups:
            raise LeakageError(f"{device.path}: group {device.group} is not listed")
        groups[device.group] += dissipated(device, state) / vdd
    return groups


def largest(groups):
    """The group that carries the most current."""
    if not groups:
        raise LeakageError("no groups")
    return max(groups, key=lambda name: groups[name])


def counts(devices):
    found = {name: 0 for name in GROUPS}
    for device in devices:
        found[device.group] += 1
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_device(process, out):
    folder = Path(out) / "devices" / f"{process}_{DEVICE_TEMP:g}c"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, DEVICE_TEMP, DEVICE_VDD))
    text = simulate(DEVICE_DECK.read_text(), "device_op", keep=folder, limit=RUN_LIMIT)
    try:
        return parse_device(text)
    except LeakageError as error:
        raise LeakageError(f"{process}: {error}") from error


def sizes_spice(sizes):
    return "".join(f".param {key} = {sizes[key]:g}\n" for key in STARVING)


def run_starving(corner, out, sizes):
    process, temp, vdd = parse_corner(corner)
    folder = Path(out) / "starving" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temp, vdd))
    (folder / "sizes.spice").write_text(sizes_spice(sizes))
    text = simulate(STARVING_DECK.read_text(), "starving_op", keep=folder, limit=RUN_LIMIT)
    try:
        return parse_starving(text)
    except LeakageError as error:
        raise LeakageError(f"{corner}: {error}") from error


def run_leakage(corner, netlist, out, devices, schematic=SCHEMATIC):
    process, temp, vdd = parse_corner(corner)
    folder = Path(out) / "leakage" / f"{corner}_{netlist}"
    folder.mkdir(parents=True, exist_ok=True)
    if netlist == "schematic":
        netlists = [Path(schematic) / f"{cell}.spice" for cell in CELLS]
        saves, probes = probe_files(devices)
    else:
        if not EXTRACTED.is_file():
            raise LeakageError(f"no extracted block at {EXTRACTED}")
        netlists, saves, probes, devices = [EXTRACTED], "\n", "\n", ()
    (folder / "header.spice").write_text(header(process, temp, vdd, netlists))
    (folder / "saves.spice").write_text(saves)
    (folder / "probes.spice").write_text(probes)
    text = simulate(LEAKAGE_DECK.read_text(), "leakage", keep=folder, limit=RUN_LIMIT)
    try:
        return parse_leakage(text, devices, vdd)
    except LeakageError as error:
        raise LeakageError(f"{corner} {netlist}: {error}") from error


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def device_rows(figures):
    if "tt" not in figures:
        raise LeakageError("the device table needs tt to compare with")
    rows = []
    for process in PROCESSES:
        for fet in ("nfet", "pfet"):
            figure = figures[process][fet]
            rows.append({"process": process, "temp_c": f"{DEVICE_TEMP:g}", "vdd_v": f"{DEVICE_VDD:.2f}",
                         "device": fet,
                         "on_ua": f"{figure['on'] * 1e6:.3f}",
                         "on_vs_tt": f"{figure['on'] / figures['tt'][fet]['on']:.2f}",
                         "off_na": f"{figure['off'] * 1e9:.4f}",
                         "off_vs_tt": f"{figure['off'] / figures['tt'][fet]['off']:.2f}",
                         "gm_us": f"{figure['gm'] * 1e6:.3f}",
                         "vth_v": f"{figure['vth']:.4f}",
                         "square_law_ua": f"{square_law(figure) * 1e6:.3f}"})
    return rows


def starving_rows(figures):
    rows = []
    for corner, devices in figures.items():
        process, temp, vdd = parse_corner(corner)
        for fet in ("nfet", "pfet"):
            figure = devices[fet]
            rows.append({"corner": corner, "process": process, "temp_c": f"{temp:g}", "vdd_v": f"{vdd:.2f}",
                         "device": fet,
                         "id_ua": f"{figure['id'] * 1e6:.4f}",
                         "gm_us": f"{figure['gm'] * 1e6:.4f}",
                         "gm_id_per_v": f"{figure['gm_id']:.3f}",
                         "gm_id_difference_per_v": f"{figure['swept']:.3f}",
                         "mismatch_pct": f"{100 * mismatch(figure['gm_id'], figure['swept']):.2f}",
                         "vth_v": f"{figure['vth']:.4f}"})
    return rows


def leakage_rows(corner, devices, schematic, extracted):
    """Group currents of both states and their average, with the supply of both netlists.

    The clock is high and low for half a period each, so the average weighs
    the states equally. The conversion, about 1 us of the hold half, is left
    in the hold state.
    """
    vdd = parse_corner(corner)[2]
    number = counts(devices)
    rows = []

    def row(netlist, state, group, devices, current, total=None):
        rows.append({"corner": corner, "netlist": netlist, "state": state, "group": group,
                     "devices": devices, "current_na": f"{current * 1e9:.2f}",
                     "power_nw": f"{current * vdd * 1e9:.2f}",
                     "share_pct": "" if total is None else f"{100 * current / total:.1f}"})

    groups = {state: by_group(devices, schematic[state], vdd) for state in STATES}
    groups["average"] = {name: (groups["reset"][name] + groups["hold"][name]) / 2 for name in GROUPS}
    supply = {state: schematic[state].supply for state in STATES}
    supply["average"] = (supply["reset"] + supply["hold"]) / 2
    outside = {state: extracted[state].supply for state in STATES}
    outside["average"] = (outside["reset"] + outside["hold"]) / 2
    for state in (*STATES, "average"):
        total = sum(groups[state].values())
        for name in GROUPS:
            row("schematic", state, name, number[name], groups[state][name], total)
        row("schematic", state, "devices summed", len(devices), total, total)
        row("schematic", state, "supply", "", supply[state])
        row("extracted", state, "supply", "", outside[state])
    return rows


def write_csv(path, rows, command):
    path = Path(path)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}, do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ligand_timing.leakage",
                                     description="Single-device checks and leakage breakdown at the crossings")
    parser.add_argument("what", choices=("devices", "breakdown", "starving"))
    parser.add_argument("--corner", action="append", help="crossing such as fs_70c_1v00, repeatable")
    parser.add_argument("--out", default="build/leakage", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    command = "python3 -m ligand_timing.leakage " + " ".join(argv if argv is not None else sys.argv[1:])

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        if args.what == "devices":
            figures = dict(zip(PROCESSES, pool.map(lambda p: run_device(p, args.out), PROCESSES)))
            rows = device_rows(figures)
            write_csv(DEVICES_CSV, rows, command)
        elif args.what == "starving":
            corners = args.corner or starving_corners()
            for corner in corners:
                parse_corner(corner)
            sizes = sizing.load()
            figures = dict(zip(corners, pool.map(lambda c: run_starving(c, args.out, sizes), corners)))
            rows = starving_rows(figures)
            for row in rows:
                print("  ".join(f"{value}" for value in row.values()))

            # A table whose two figures disagree is not written.
            check_agreement(figures)
            write_csv(STARVING_CSV, rows, command)
            return 0
        else:
            corners = args.corner or list(BREAKDOWN)
            for corner in corners:
                parse_corner(corner)
            devices = schematic_devices()
            jobs = [(c, n) for c in corners for n in ("schematic", "extracted")]
            results = dict(zip(jobs, pool.map(lambda job: run_leakage(*job, args.out, devices), jobs)))
            rows = []
            for corner in corners:
                rows += leakage_rows(corner, devices, results[(corner, "schematic")], results[(corner, "extracted")])
            write_csv(LEAKAGE_CSV, rows, command)

    for row in rows:
        print("  ".join(f"{value}" for value in row.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
