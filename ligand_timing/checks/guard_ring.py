# ---------------------------------------------------------------------------
# guard_ring.py   Closed tap rings around every transistor
# ---------------------------------------------------------------------------
"""An nfet must sit in the hole of a closed p-tap ring, and a pfet in the
hole of a closed n-tap ring drawn in its own n-well.

A ring is closed when its merged tap forms a polygon with a hole. A gap of
a single grid step splits that polygon open, so the device fails.
"""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..tech import LAYERS as DRAWN

LAYERS = {name: DRAWN[name] for name in ("nwell", "diff", "tap", "poly", "nsdm", "psdm")}

GDS_HEADER = b"\x00\x06\x00\x02"

# exit codes
FAILED = 1
HALTED = 2


class Unreadable(Exception):
    """The file cannot be read as a GDS layout."""


class Undecided(Exception):
    """The layout reads, but there is nothing the check can judge."""


@dataclass
class Result:
    path: str
    failures: list = field(default_factory=list)
    nfets: int = 0
    pfets: int = 0
    halted: bool = False


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable("no such file")

    # KLayout guesses the format from the content, so a GDS header is
    # demanded first to keep stray bytes from being read as another format.
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Unreadable("not a GDS stream (no HEADER record)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = " ".join(str(error).split(", in file:")[0].split()) or type(error).__name__
        raise Unreadable(f"GDS does not read ({reason})") from None
    return layout


def top_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise Undecided(f"no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise Undecided("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Undecided(f"{len(tops)} top cells ({names}), name one with --top")
    return tops[0]


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
def holes_of(polygon):
    for index in range(polygon.holes()):
        yield kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def encloses(rings, body):
    """True when body lies wholly in the hole of one of the rings."""
    for ring in rings.each():
        for hole in holes_of(ring):
            if (body - hole).is_empty():
                return True
    return False


def box_distance(a, b):
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return math.hypot(dx, dy)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point_text(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def nearest_tap(rings, body, kind, scope, dbu):
    """Names the tap piece closest to body, to say which ring is at fault."""
    pieces = list(rings.each())
    if not pieces:
        return f"no {kind} {scope}"
    target = body.bbox()
    piece = min(pieces, key=lambda polygon: box_distance(polygon.bbox(), target))
    where = box_text(piece.bbox(), dbu)
    if piece.holes() == 0:
        return f"nearest {kind} at {where} is open"
    return f"nearest {kind} ring at {where} does not enclose it"


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------
def judge(layout, cell, result):
    dbu = layout.dbu
    layers = {name: flat(layout, cell, name) for name in LAYERS}
    diff, nwell = layers["diff"], layers["nwell"]

    # taps: ptap outside every n-well, ntap judged per n-well
    ptap = ((layers["tap"] & layers["psdm"]) - nwell).merged()
    ntap = (layers["tap"] & layers["nsdm"]).merged()

    gates = (diff & layers["poly"]).merged()
    if gates.is_empty():
        raise Undecided("no transistor (diff under poly) to judge")

    for gate in gates.each():
        gate_region = kdb.Region(gate)
        body = diff.interacting(gate_region)
        where = point_text(gate.bbox().center(), dbu)
        in_well = (gate_region - nwell).is_empty()
        out_of_well = (gate_region & nwell).is_empty()

        if out_of_well and (gate_region - layers["nsdm"]).is_empty():
            result.nfets += 1
            if not encloses(ptap, body):
                detail = nearest_tap(ptap, body, "ptap", "outside the n-wells", dbu)
                result.failures.append(f"nfet at {where} has no closed ptap ring ({detail})")

        elif in_well and (gate_region - layers["psdm"]).is_empty():
            result.pfets += 1
            well = nwell.interacting(gate_region)
            rings = (ntap & well).merged()
            if not encloses(rings, body):
                detail = nearest_tap(rings, body, "ntap", f"in its n-well at {box_text(well.bbox(), dbu)}", dbu)
                result.failures.append(f"pfet at {where} has no closed ntap ring ({detail})")

        else:
            result.failures.append(f"gate at {where} is neither an nfet (nsdm, no nwell) "
                                   f"nor a pfet (psdm in nwell)")


def inspect(path, top=None):
    result = Result(str(path))
    try:
        layout = read_layout(path)
        judge(layout, top_cell(layout, top), result)
    except Unreadable as error:
        result.failures.append(str(error))
        result.halted = True
    except Undecided as error:
        result.failures.append(str(error))
    except Exception as error:
        result.failures.append(f"check stopped ({type(error).__name__}: {error})")
        result.halted = True
    return result


def check(path, top=None):
    """Failure messages for one GDS file, empty when every device is ringed."""
    return inspect(path, top).failures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring",
                                     description="Check that every transistor sits in a closed tap ring.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--top", help="cell to check when a file holds several top cells")
    args = parser.parse_args(argv)

    status = 0
    for path in args.files:
        result = inspect(path, args.top)
        if result.failures:
            print(f"guard_ring: FAIL {path}: {'; '.join(result.failures)}")
            status = max(status, HALTED if result.halted else FAILED)
        else:
            print(f"guard_ring: PASS {path}: {result.nfets} nfets, {result.pfets} pfets in closed rings")
    return status


if __name__ == "__main__":
    sys.exit(main())
