# ---------------------------------------------------------------------------
# input_cap.py   Hand estimate of the comparator input capacitance
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from . import sizing
from .tech import ParameterError

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "octd_comparator.spice"
BENCH_LOG = ROOT / "build" / "signoff" / "octd_comparator" / "spec" / "input" / "tt" / "run.log"
TOP       = "octd_comparator"
NET       = "inp"
FIGURES   = ("cin_inp_reset_ff", "cin_inp_hold_ff")
STAGES    = 9

# Oxide capacitance in fF/um2 (toxe 4.148 and 4.23 nm in the tt models) and
# gate overlap in fF/um of each edge (cgso = cgdo of the lvt bins at W = 2,
# L = 1 um).
OXIDE_N   = 8.32
OXIDE_P   = 8.16
OVERLAP_N = 0.239
OVERLAP_P = 0.020

# A starving device in weak inversion with its source and drain both held at
# its rail shows the oxide in series with the depletion layer, a fraction
# (n - 1) / n of the oxide capacitance, plus its overlaps. The slope factor n
# is taken as 1.5.
SLOPE     = 1.5
FRACTION  = 1 - 1 / SLOPE
LIMIT     = 2.0

SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


class InputCapError(ParameterError):
    pass


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------
def gate_capacitance(sizes, stages=STAGES, fraction=FRACTION):
    """Gate capacitance in fF that the starving devices of one input show."""
    pfet = sizes["starve_pw"] * sizes["starve_pl"] * OXIDE_P * fraction + 2 * sizes["starve_pw"] * OVERLAP_P
    nfet = sizes["starve_nw"] * sizes["starve_nl"] * OXIDE_N * fraction + 2 * sizes["starve_nw"] * OVERLAP_N
    return stages * (pfet + nfet)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise InputCapError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring_capacitance(path=EXTRACTED, net=NET, top=TOP):
    """Sum in fF of every capacitor on net inside the extracted top cell."""
    try:
        lines = Path(path).read_text().lower().splitlines()
    except OSError as error:
        raise InputCapError(f"the extracted netlist {path} can't be read: {error}") from None

    inside = found = False
    total = 0.0
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == top
            found = found or inside
        elif tokens[0] == ".ends":
            inside = False
        elif inside and tokens[0].startswith("c"):
            if len(tokens) < 4:
                raise InputCapError(f"{path}:{number}: a capacitor needs two nodes and a value")
            if net in tokens[1:3]:
                total += spice_value(tokens[3])
    if not found:
        raise InputCapError(f"{path} holds no subcircuit {top}")
    if total <= 0:
        raise InputCapError(f"{path} has no capacitor on {net}")
    return total * 1e15


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
def bench_figures(path=BENCH_LOG, names=FIGURES):
    """The named figures of an input bench log; a voided or short log raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputCapError(f"the input bench log {path} can't be read: {error}") from None
    if re.search(r"^\s*error", text, re.M | re.I):
        raise InputCapError(f"{path} holds an Error line, so the run is void")
    figures = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise InputCapError(f"{path} prints no {name}")
        figures[name] = spice_value(match.group(1))
    return figures


def within(hand, bench, limit=LIMIT):
    """True when hand and bench differ by less than the factor limit, either way."""
    if hand <= 0 or bench <= 0:
        raise InputCapError(f"capacitances must be positive, given {hand} and {bench} fF")
    return max(hand, bench) / min(hand, bench) < limit


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ligand_timing.input_cap",
                                     description="Hand estimate of the inp capacitance against the input bench")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted octd_comparator")
    parser.add_argument("--log", default=str(BENCH_LOG), help="run.log of the input bench at tt")
    args = parser.parse_args(argv)

    try:
        sizes = sizing.load()
        gates = gate_capacitance(sizes)
        wiring = wiring_capacitance(args.netlist)
        figures = bench_figures(args.log)
    except ParameterError as error:
        print(f"input_cap: {error}", file=sys.stderr)
        return 1

    hand = gates + wiring
    print(f"starving gates     {gates:8.1f} fF  (fraction {FRACTION:.3f} of the oxide plus overlaps)")
    print(f"extracted wiring   {wiring:8.1f} fF")
    print(f"hand estimate      {hand:8.1f} fF")
    failed = 0
    for name, value in figures.items():
        verdict = "within" if within(hand, value) else "outside"
        failed += verdict == "outside"
        print(f"{name:18s} {value:8.1f} fF  bench / hand {value / hand:.2f}, {verdict} a factor of {LIMIT:g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
