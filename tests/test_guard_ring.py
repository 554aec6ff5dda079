# ---------------------------------------------------------------------------
# test_guard_ring.py   Guard ring check on clean and broken cells
# ---------------------------------------------------------------------------
import random
import subprocess
import sys

import gdstk
import pytest

from ligand_timing.build import build_all
from ligand_timing.cells import starved_inverter_n
from ligand_timing.checks.guard_ring import check
from ligand_timing.layout import Cell, Rect
from ligand_timing.rings import ptap_ring
from ligand_timing.tech import GRID

CELLS = ("starved_inverter_n", "starved_inverter_p", "varactor_bank", "delay_line", "line_pair", "phase_detector",
         "octd_comparator")


def run(*files):
    return subprocess.run([sys.executable, "-m", "ligand_timing.checks.guard_ring", *map(str, files)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    build_all(root / "gds", root / "spice")
    return {name: root / "gds" / f"{name}.gds" for name in CELLS}


# ---------------------------------------------------------------------------
# Ring taps of the nMOS-starved inverter
# ---------------------------------------------------------------------------
def ring_taps(cell, kind):
    """The four tap sides of the ptap ring or of the n-well ring."""
    well = next(shape for shape in cell.shapes if shape.layer == "nwell")

    def in_well(shape):
        return well.x0 <= shape.x0 and shape.x1 <= well.x1 and well.y0 <= shape.y0 and shape.y1 <= well.y1

    taps = [shape for shape in cell.shapes if shape.layer == "tap" and in_well(shape) == (kind == "ntap")]
    assert len(taps) == 4
    return taps


def open_ring(cell, kind, gap=GRID):
    """Splits the left side of a ring in two pieces gap apart."""
    side = min(ring_taps(cell, kind), key=lambda shape: (shape.x0, -shape.height))
    middle = side.y0 + side.height // 2 // GRID * GRID
    index = cell.shapes.index(side)
    cell.shapes[index] = Rect("tap", side.x0, side.y0, side.x1, middle)
    cell.shapes.append(Rect("tap", side.x0, middle + gap, side.x1, side.y1))


# ---------------------------------------------------------------------------
# Clean cells
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_clean_cell_passes(built, name):
    assert check(built[name]) == []


def test_command_line_passes_clean_cells(built):
    finished = run(*built.values())
    assert finished.returncode == 0, finished.stdout + finished.stderr
    lines = finished.stdout.splitlines()
    assert len(lines) == len(CELLS)
    assert all(line.startswith("guard_ring: PASS") for line in lines)
    cell = starved_inverter_n.build()
    nfets = sum("nfet" in device.model for device in cell.devices)
    pfets = sum("pfet" in device.model for device in cell.devices)
    assert f"{nfets} nfets, {pfets} pfets in closed rings" in lines[0]


# ---------------------------------------------------------------------------
# Broken rings
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind, message", [
    ("ptap", "no closed ptap ring"),
    ("ntap", "no closed ntap ring"),
])
def test_one_step_gap_fails(tmp_path, kind, message):
    cell = starved_inverter_n.build()
    open_ring(cell, kind)
    failures = check(cell.write_gds(tmp_path / "gap.gds"))
    assert failures
    assert all(message in failure for failure in failures)
    assert "is open" in failures[0]


def test_missing_ptap_ring_fails(tmp_path):
    cell = starved_inverter_n.build()
    dropped = ring_taps(cell, "ptap")
    cell.shapes = [shape for shape in cell.shapes if shape not in dropped]
    path = cell.write_gds(tmp_path / "no_ring.gds")
    failures = check(path)
    assert len(failures) == sum("nfet" in device.model for device in cell.devices)
    assert all("nfet at" in failure and "no closed ptap ring" in failure for failure in failures)

    finished = run(path)
    assert finished.returncode == 1
    assert finished.stdout.startswith("guard_ring: FAIL")
    assert "no closed ptap ring" in finished.stdout


# ---------------------------------------------------------------------------
# Input that cannot be judged
# ---------------------------------------------------------------------------
def test_missing_file_exits_2(tmp_path):
    finished = run(tmp_path / "absent.gds")
    assert finished.returncode == 2
    assert "guard_ring: FAIL" in finished.stdout and "no such file" in finished.stdout


@pytest.mark.parametrize("content", ["random", "truncated"])
def test_garbled_gds_exits_2(tmp_path, built, content):
    path = tmp_path / f"{content}.gds"
    if content == "random":
        path.write_bytes(random.Random(130).randbytes(4096))
    else:
        path.write_bytes(built["starved_inverter_n"].read_bytes()[:1000])
    finished = run(path)
    assert finished.returncode == 2
    assert finished.stdout.startswith("guard_ring: FAIL")


def test_layout_without_transistor_fails(tmp_path):
    cell = Cell("ring_only", [])
    ptap_ring(cell, (0, 0, 2000, 2000))
    failures = check(cell.write_gds(tmp_path / "ring_only.gds"))
    assert failures == ["no transistor (diff under poly) to judge"]


def test_top_cell_must_be_single_or_named(tmp_path, built):
    path = tmp_path / "two_tops.gds"
    library = gdstk.read_gds(str(built["starved_inverter_n"]))
    spare = library.new_cell("spare")
    spare.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(str(path))
    assert "2 top cells" in check(path)[0]
    assert check(path, top="starved_inverter_n") == []

    empty = tmp_path / "empty.gds"
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(empty))
    assert check(empty) == ["no top cell"]
