# ---------------------------------------------------------------------------
# mechanism.py   Stage split and varactor charge at the crossings
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import figures
from .corners import model_library

ROOT      = Path(__file__).resolve().parent.parent
DECKS     = ROOT / "benches" / "crossings"
EXTRACTED = ROOT / "build" / "extracted" / "line_pair.spice"
VIEWS     = ROOT / "netlist"
COMMAND   = "python3 -m ligand_timing.mechanism"

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 70)
SUPPLY       = 1.0
STAGES       = 9
CLEARED_BIT  = 3
# Bit a3 sits on st4, so stage 4's CSIp drives it and stage 5's CSIn trips on it.
LOADED       = CLEARED_BIT + 1
GAIN_INPUT   = 2e-3
LARGEST      = 0.2e-9
RUN_LIMIT    = 900
JOBS         = 2
LEVELS       = (0.1, 0.3, 0.5, 0.7, 0.9)
SHARES       = (0.0, 0.25, 0.5, 0.75, 1.0)
# The hand calculation takes the CSIp current with its output at half the
# trip voltage, the middle of the swing over which the varactor adds charge.
# It is taken with the input at vss and with the input where the transient
# has it then, which differ at fs, where the CSIn is the slow half.
HAND_SHARE   = 0.5
# Hand calculation and simulation must agree within this share at the
# crossings where the step bench is compared.
AGREEMENT    = 0.25
HAND_CORNERS = ("sf_70c_1v00", "fs_0c_1v00")
GATE_BELOW   = 0.1

RUNS  = ("ones", "cleared", "input")
LINES = ("plus", "minus")
NETS  = tuple(f"{kind}{k}" for k in range(STAGES) for kind in ("mid", "st") if not (kind == "st" and k == STAGES - 1))

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"error|fatal|abort|not positive|could not find|failed|singular|"
                     r"too small|no such|unknown|undefined|cannot|can't", re.IGNORECASE)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class MechanismError(RuntimeError):
    pass


def corner_name(process, temp, vdd=SUPPLY):
    """Named as in signoff/crossings.toml (sf_70c_1v00)."""
    return f"{process}_{temp}c_" + f"{vdd:.2f}".replace(".", "v")


CORNERS = {corner_name(p, t): (p, t) for p in PROCESSES for t in TEMPERATURES}


def number(word, what):
    return figures.number(word, what, MechanismError)


def tagged(text, tag):
    """Lines echoed under tag, without the end line; raises on ngspice errors and on a missing end."""
    found, ended = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or words[0] != tag:
            if FAILURE.search(line):
                raise MechanismError(f"ngspice: {line}")
            continue
        if ended:
            raise MechanismError(f"'{line}' after the end line")
        if words[1:] == ["end"]:
            ended = True
        else:
            found.append(words[1:])
    if not ended:
        raise MechanismError(f"ngspice stopped before '{tag} end'")
    return found


# ---------------------------------------------------------------------------
# Stage split
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Edges:
    """VDD/2 crossings of one line in one conversion (s), the trip voltage of
    stage 5 and the CSIp input of stage 4 as st4 passes half of it (V)."""
    clock: float
    mid: tuple
    st: tuple
    trip: float
    gate: float

    def halves(self):
        """(CSIn, CSIp) delay of every stage (s)."""
        inputs = (self.clock,) + self.st[:-1]
        return [(mid - before, st - mid) for before, mid, st in zip(inputs, self.mid, self.st)]

    @property
    def delay(self):
        return self.st[-1] - self.clock

    def sums(self):
        halves = self.halves()
        return sum(n for n, _ in halves), sum(p for _, p in halves)


def parse_split(text):
    """Edges by run and line from the split deck's output; raises on anything missing or out of order."""
    values = {}
    for words in tagged(text, "split"):
        if len(words) != 4:
            raise MechanismError(f"garbled line 'split {' '.join(words)}'")
        run, line, net, word = words
        key = (run, line, net)
        if key in values:
            raise MechanismError(f"{' '.join(key)} reported twice")
        values[key] = number(word, " ".join(key))

    expected = {(run, "clock", "clk") for run in RUNS}
    expected |= {(run, line, net) for run in RUNS for line in LINES for net in NETS + ("out", "trip", "gate")}
    missing = sorted(expected - set(values))
    if missing:
        raise MechanismError(f"no figure for {', '.join(' '.join(key) for key in missing[:4])}")
    extra = sorted(set(values) - expected)
    if extra:
        raise MechanismError(f"unexpected {', '.join(' '.join(key) for key in extra[:4])}")

    split = {}
    for run in RUNS:
        for line in LINES:
            edges = Edges(values[(run, "clock", "clk")],
                          tuple(values[(run, line, f"mid{k}")] for k in range(STAGES)),
                          tuple(values[(run, line, f"st{k}")] for k in range(STAGES - 1)) + (values[(run, line, "out")],),
                          values[(run, line, "trip")],
                          values[(run, line, "gate")])
            # A CSIn half is negative where its trip voltage is below VDD/2,
            # so only each kind of node is held to stage order.
            for nodes in ((edges.clock,) + edges.mid, (edges.clock,) + edges.st):
                if not nodes[0] > 0 or any(later <= earlier for earlier, later in zip(nodes, nodes[1:])):
                    raise MechanismError(f"{run} {line}: crossings are not positive and in stage order")
            if any(not st > mid for mid, st in zip(edges.mid, edges.st)):
                raise MechanismError(f"{run} {line}: a CSIp output crossed before its input")
            if not 0 < edges.trip < SUPPLY:
                raise MechanismError(f"{run} {line}: trip voltage {edges.trip} V is outside the supply")
            # mid4 can be kicked a little below vss by st4, but a failed measure reads -1
            if not -GATE_BELOW < edges.gate < SUPPLY:
                raise MechanismError(f"{run} {line}: CSIp input {edges.gate} V is outside the supply")
            split[(run, line)] = edges
    return split


def split_figures(split):
    """Figures of the plus line, with the minus line's delay change beside it."""
    ones, cleared, raised = split[("ones", "plus")], split[("cleared", "plus")], split[("input", "plus")]
    csin, csip = ones.sums()
    change = ones.delay - cleared.delay
    change_minus = split[("ones", "minus")].delay - split[("cleared", "minus")].delay
    halves, halves_cleared = ones.halves(), cleared.halves()
    loaded_csip = halves[LOADED][1]

    # Both lines see half the input at each starving gate.
    gain_plus = (raised.delay - ones.delay) / GAIN_INPUT
    gain_minus = (split[("ones", "minus")].delay - split[("input", "minus")].delay) / GAIN_INPUT
    if not (gain_plus > 0 and gain_minus > 0):
        raise MechanismError(f"a line gain is not positive ({gain_plus:.4g}, {gain_minus:.4g} s/V)")
    gain_pair = gain_plus + gain_minus
    _, csip_raised = raised.sums()
    if not csip_raised > csip:
        raise MechanismError("the CSIp halves did not slow with the input")
    at_gate = GAIN_INPUT / 2

    return {
        "line_ns":           ones.delay * 1e9,
        "csin_ns":           csin * 1e9,
        "csip_ns":           csip * 1e9,
        "csip_share":        csip / ones.delay,
        "change_ns":         change * 1e9,
        "change_minus_ns":   change_minus * 1e9,
        "change_csip_ns":    (halves[LOADED][1] - halves_cleared[LOADED][1]) * 1e9,
        "change_csin_ns":    (halves[LOADED + 1][0] - halves_cleared[LOADED + 1][0]) * 1e9,
        "loaded_csip_ns":    loaded_csip * 1e9,
        "share_of_csip":     change / loaded_csip,
        "share_of_line":     change / ones.delay,
        "trip_v":            ones.trip,
        "trip_cleared_v":    cleared.trip,
        "gate_v":            ones.gate,
        "gain_pair_ns_mv":   gain_pair * 1e6,
        "csip_slope_mv":     csip * at_gate / (csip_raised - csip) * 1e3,
        "line_over_gain_mv": ones.delay / gain_pair * 1e3,
        "step_split_mv":     change / gain_pair * 1e3,
    }


# ---------------------------------------------------------------------------
# Varactor C-V and CSIp current
# ---------------------------------------------------------------------------
def parse_varactor(text, trip, gate):
    """C-V points, charges to the trip voltage and CSIp currents; raises on anything missing."""
    capacitance, charge, current, partial = {}, {}, {}, []
    for words in tagged(text, "varactor"):
        kind = words[0] if words else ""
        if kind == "cv" and len(words) == 4:
            level = number(words[1], "level")
            if level in capacitance:
                raise MechanismError(f"C-V at {level} V reported twice")
            capacitance[level] = (number(words[2], f"C on at {level} V"), number(words[3], f"C off at {level} V"))
        elif kind == "charge" and len(words) == 5 and words[1] in ("trip", "full"):
            if words[1] in charge:
                raise MechanismError(f"charge to {words[1]} reported twice")
            charge[words[1]] = tuple(number(word, f"charge to {words[1]}") for word in words[2:])
        elif kind == "current" and len(words) == 3:
            level = number(words[1], "current level")
            if level in current:
                raise MechanismError(f"current at {level} V reported twice")
            current[level] = number(words[2], f"current at {level} V")
        elif kind == "partial" and len(words) == 3:
            partial.append((number(words[1], "partial input"), number(words[2], "partial current")))
        else:
            raise MechanismError(f"garbled line 'varactor {' '.join(words)}'")

    missing = [f"C-V at {level}" for level in LEVELS if not any(math.isclose(level, seen) for seen in capacitance)]
    missing += [f"charge to {name}" for name in ("trip", "full") if name not in charge]
    if len(current) != len(SHARES):
        missing.append(f"{len(SHARES)} currents")
    if len(partial) != 1:
        missing.append("one current with the switch partly on")
    if missing:
        raise MechanismError(f"no {', '.join(missing)}")

    if not math.isclose(charge["trip"][0], trip, rel_tol=1e-4):
        raise MechanismError(f"charge taken to {charge['trip'][0]} V, not to the trip voltage {trip} V")
    levels = sorted(current)
    if not all(math.isclose(level, trip * share, rel_tol=1e-4, abs_tol=1e-9) for level, share in zip(levels, SHARES)):
        raise MechanismError(f"currents at {levels} V, not at the shares {SHARES} of {trip} V")
    if any(not c > 0 for pair in capacitance.values() for c in pair):
        raise MechanismError("a capacitance is not positive")
    if not math.isclose(partial[0][0], gate, rel_tol=1e-4, abs_tol=1e-6):
        raise MechanismError(f"switch input {partial[0][0]} V, not the transient's {gate} V")
    if any(not value > 0 for value in current.values()) or not partial[0][1] > 0:
        raise MechanismError("a CSIp current is not positive")
    _, on, off = charge["trip"]
    if not on > off > 0:
        raise MechanismError(f"bit 1 charge {on:.4g} C is not above the bit 0 charge {off:.4g} C")

    figures = {}
    for level in LEVELS:
        on_c, off_c = next(pair for seen, pair in capacitance.items() if math.isclose(level, seen))
        figures[f"c_on_{level:.1f}_ff"] = on_c * 1e15
        figures[f"c_off_{level:.1f}_ff"] = off_c * 1e15
    figures["q_on_fc"] = on * 1e15
    figures["q_off_fc"] = off * 1e15
    figures["added_fc"] = (on - off) * 1e15
    figures["current_ua"] = current[levels[SHARES.index(HAND_SHARE)]] * 1e6
    figures["partial_ua"] = partial[0][1] * 1e6
    figures["current_spread"] = max(current.values()) / min(current.values())
    return figures


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------
def hand_change_ns(added_fc, current_ua):
    """Delay change of one varactor: the added charge over the CSIp current."""
    if not current_ua > 0:
        raise MechanismError(f"CSIp current {current_ua} uA is not positive")
    return added_fc / current_ua


def agreement(hand, simulated, what):
    """Ratio of hand calculation to simulation; raises where they differ by more than AGREEMENT."""
    if not simulated > 0:
        raise MechanismError(f"{what}: simulated figure {simulated} is not positive")
    ratio = hand / simulated
    if not 1 / (1 + AGREEMENT) <= ratio <= 1 + AGREEMENT:
        raise MechanismError(f"{what}: hand calculation {hand:.4g} against {simulated:.4g} (ratio {ratio:.3f})")
    return ratio


BENCH_FIGURES = ("gain_plus_x0_ns_mv", "gain_plus_x7_ns_mv", "gain_minus_x0_ns_mv", "gain_minus_x7_ns_mv",
                 "step_plus_mv", "step_minus_mv", "step_mv")
BENCH_VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
BENCH_LINE = re.compile(rf"^step bench at ({NUMBER}) C: line ({NUMBER}) s")


def parse_bench(text):
    """Gains, steps and line delay that the step bench printed; raises on any that is missing."""
    found = {}
    for raw in text.splitlines():
        if match := BENCH_LINE.match(raw.strip()):
            if "line_ns" in found:
                raise MechanismError("step bench line delay printed twice")
            found["line_ns"] = float(match.group(2)) * 1e9
        elif (match := BENCH_VALUE.match(raw)) and match.group(1) in BENCH_FIGURES:
            if match.group(1) in found:
                raise MechanismError(f"step bench {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in BENCH_FIGURES + ("line_ns",) if name not in found]
    if missing:
        raise MechanismError(f"step bench printed no {', '.join(missing)}")
    if any(not found[name] > 0 for name in BENCH_FIGURES[:4]):
        raise MechanismError("a step bench gain is not positive")
    return found


def bench_gain_ns_mv(bench):
    """Gain under the step bench's largest VCDL+ step.

    The bench divides each bit's delay change by the VCDL+ gain at x, linear
    from x = 0 to 7, plus the VCDL- gain at x = 0. Every bit adds the same
    change, so its largest step has the smallest of these gains for x = 0 to 6.
    """
    low, high = bench["gain_plus_x0_ns_mv"], bench["gain_plus_x7_ns_mv"]
    return min(low + (high - low) * x / 7 for x in range(7)) + bench["gain_minus_x0_ns_mv"]


def hand_step_mv(varactor, bench):
    """Largest VCDL+ step from the added charge, the CSIp current and the bench's gain."""
    return hand_change_ns(varactor["added_fc"], varactor["partial_ua"]) / bench_gain_ns_mv(bench)


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------
def temperature_factors(cold, hot):
    """70 C over 0 C of the step and its parts, from two corners' rows.

    step = (change / line) x (line / gain), and change = added charge / current.
    """
    def factor(name):
        if not (cold[name] > 0 and hot[name] > 0):
            raise MechanismError(f"{name} is not positive at both temperatures")
        return hot[name] / cold[name]

    return {
        "step":           factor("step_split_mv"),
        "share_of_line":  factor("share_of_line"),
        "line_over_gain": factor("line_over_gain_mv"),
        "csip_slope":     factor("csip_slope_mv"),
        "change":         factor("change_ns"),
        "line":           factor("line_ns"),
        "added_charge":   factor("added_fc"),
        "current":        factor("partial_ua"),
        "absolute":       (273.15 + TEMPERATURES[1]) / (273.15 + TEMPERATURES[0]),
    }


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(deck, header, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MechanismError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header)
    shutil.copy(DECKS / deck, folder / deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise MechanismError(f"{folder / deck}: ngspice ran past {RUN_LIMIT} s") from None
    output = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise MechanismError(f"{folder / deck}: ngspice exited {result.returncode}")
    return output


def measure(corner, out, netlist=EXTRACTED, largest=LARGEST):
    process, temp = CORNERS[corner]
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"no extracted line pair at {netlist}")
    library = model_library()
    common = f".lib \"{library}\" {process}\n.temp {temp}\n.param vdd={SUPPLY}\n"
    folder = Path(out) / corner
    try:
        text = simulate("stage_split.sp", common + f".param largest={largest:.4g}\n"
                        f".include \"{Path(netlist).resolve()}\"\n", folder / "split")
        row = split_figures(parse_split(text))
        views = "".join(f".include \"{VIEWS / cell}.spice\"\n" for cell in ("varactor_bank", "starved_inverter_p"))
        trip, gate = (float(f"{row[name]:.6g}") for name in ("trip_v", "gate_v"))
        text = simulate("varactor_cv.sp", common + f".param trip={trip}\n.param gate={gate}\n" + views,
                        folder / "varactor")
        row |= parse_varactor(text, trip, gate)
    except MechanismError as error:
        raise MechanismError(f"{corner}: {error}") from None
    row["hand_on_ns"] = hand_change_ns(row["added_fc"], row["current_ua"])
    row["hand_change_ns"] = hand_change_ns(row["added_fc"], row["partial_ua"])
    row["hand_over_sim"] = row["hand_change_ns"] / row["change_ns"]
    row["hand_step_mv"] = row["hand_change_ns"] / row["gain_pair_ns_mv"]
    return row


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
SPLIT_COLUMNS = ("line_ns", "csin_ns", "csip_ns", "csip_share", "loaded_csip_ns", "change_ns", "change_csip_ns",
                 "change_csin_ns", "change_minus_ns", "share_of_csip", "share_of_line", "gain_pair_ns_mv",
                 "csip_slope_mv", "line_over_gain_mv", "step_split_mv", "trip_v", "gate_v")
VARACTOR_COLUMNS = tuple(f"c_{bit}_{level:.1f}_ff" for level in LEVELS for bit in ("on", "off")) + (
    "trip_v", "gate_v", "q_on_fc", "q_off_fc", "added_fc", "current_ua", "current_spread", "partial_ua",
    "hand_on_ns", "hand_change_ns", "change_ns", "hand_over_sim", "hand_step_mv", "step_split_mv")


def write_table(path, command, netlist, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by '{command}' on {netlist}; rerun it, do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("corner", "process", "temp_c", "vdd_v") + columns)
        for corner, row in rows.items():
            process, temp = CORNERS[corner]
            writer.writerow((corner, process, temp, SUPPLY) + tuple(f"{row[name]:.4g}" for name in columns))


def read_table(path):
    """Rows of a table that this module wrote, by corner, as numbers."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise MechanismError(f"{path} does not start with its generated-by line")
    rows = {}
    for record in csv.DictReader(lines[1:]):
        corner = record.pop("corner")
        record.pop("process")
        rows[corner] = {name: number(value, f"{path} {corner} {name}") for name, value in record.items()}
    if not rows:
        raise MechanismError(f"{path} holds no corner")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage split and varactor charge of the extracted line pair.")
    parser.add_argument("--corner", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--out", default="build/mechanism", help="run folders")
    parser.add_argument("--netlist", default=str(EXTRACTED.relative_to(ROOT)))
    parser.add_argument("--refine", type=float, default=1, help="divides the largest time step")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    parser.add_argument("--split-csv", help="write the split table here (all corners only)")
    parser.add_argument("--varactor-csv", help="write the varactor table here (all corners only)")
    parser.add_argument("--bench", help="folder of the step bench's runs, CORNER/run.log, for the hand calculation")
    args = parser.parse_args(argv)

    chosen = args.corner.split(",")
    unknown = [name for name in chosen if name not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    if (args.split_csv or args.varactor_csv) and set(chosen) != set(CORNERS):
        parser.error("the tables are written from all ten corners only")

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: measure(name, args.out, args.netlist, LARGEST / args.refine), chosen))
    rows = dict(zip(chosen, results))

    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    if args.split_csv:
        write_table(args.split_csv, command, args.netlist, SPLIT_COLUMNS, rows)
    if args.varactor_csv:
        write_table(args.varactor_csv, command, args.netlist, VARACTOR_COLUMNS, rows)

    print(f"{'corner':<12}" + "".join(f"{name:>18}" for name in SPLIT_COLUMNS + VARACTOR_COLUMNS[-12:]))
    for corner, row in rows.items():
        print(f"{corner:<12}" + "".join(f"{row[name]:>18.4g}" for name in SPLIT_COLUMNS + VARACTOR_COLUMNS[-12:]))

    for process in PROCESSES:
        cold, hot = (corner_name(process, temp) for temp in TEMPERATURES)
        if cold in rows and hot in rows:
            factors = temperature_factors(rows[cold], rows[hot])
            print(f"{process} 70 C / 0 C: " + ", ".join(f"{name} {value:.3f}" for name, value in factors.items()))

    if args.bench:
        for corner, row in rows.items():
            log = Path(args.bench) / corner / "run.log"
            if not log.is_file():
                print(f"{corner}: no step bench run at {log}")
                continue
            bench = parse_bench(log.read_text())
            hand = hand_step_mv(row, bench)
            split = row["change_ns"] / bench_gain_ns_mv(bench)
            print(f"{corner}: bench gain {bench_gain_ns_mv(bench):.4g} ns/mV, hand step {hand:.4g} mV, "
                  f"split step {split:.4g} mV, bench step_plus {bench['step_plus_mv']:.4g} mV, "
                  f"hand / bench {hand / bench['step_plus_mv']:.3f}, split / bench {split / bench['step_plus_mv']:.3f}")
            if corner in HAND_CORNERS:
                agreement(hand, bench["step_plus_mv"], f"{corner} step")
    return 0


if __name__ == "__main__":
    sys.exit(main())
