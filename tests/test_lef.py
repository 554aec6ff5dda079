# ---------------------------------------------------------------------------
# test_lef.py   LEF abstract of the comparator block
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing import lef
from ligand_timing.cells import build_set

COMMITTED = Path(__file__).resolve().parents[1] / lef.OUTPUT


@pytest.fixture(scope="module")
def cell():
    return build_set()[lef.CELL]


@pytest.fixture(scope="module")
def macro():
    return lef.read(COMMITTED)[lef.CELL]


def test_every_port_is_a_pin_on_metal(cell, macro):
    assert list(macro.pins) == cell.ports
    for name, pin in macro.pins.items():
        assert any(layer in lef.METALS for layer, _ in pin.rects), name


def test_size_is_the_bounding_box(cell, macro):
    x0, y0, x1, y1 = cell.bbox()
    assert macro.kind == "BLOCK"
    assert macro.origin == (-x0 / 1000, -y0 / 1000)
    assert macro.size == ((x1 - x0) / 1000, (y1 - y0) / 1000)


def test_pins_lie_inside_the_box(macro):
    left, bottom = -macro.origin[0], -macro.origin[1]
    right, top = left + macro.size[0], bottom + macro.size[1]
    for name, pin in macro.pins.items():
        for _, (x0, y0, x1, y1) in pin.rects:
            assert left <= x0 < x1 <= right and bottom <= y0 < y1 <= top, name


def test_committed_lef_is_current(cell):
    assert COMMITTED.read_text() == lef.text(cell), "rerun python3 -m ligand_timing.lef"


def test_obstructions_leave_the_pins_free():
    boxes = [(0, 0, 100, 100), (50, 50, 200, 80)]
    found = lef.tiles(boxes, [(20, 20, 40, 40)])
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in found)
    assert area == 100 * 100 + 100 * 30 - 20 * 20
    assert not any(x0 < 40 and x1 > 20 and y0 < 40 and y1 > 20 for x0, y0, x1, y1 in found)


# ---------------------------------------------------------------------------
# Unreadable input
# ---------------------------------------------------------------------------
def test_missing_lef_refused(tmp_path):
    with pytest.raises(lef.LefError, match="no such file"):
        lef.read(tmp_path / "absent.lef")


def test_garbled_line_refused(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text(COMMITTED.read_text().replace("USE POWER ;", "USE POWER", 1))
    with pytest.raises(lef.LefError, match="cannot read 'USE POWER'"):
        lef.read(path)


def test_cut_off_lef_refused(tmp_path):
    path = tmp_path / "cut.lef"
    path.write_text(COMMITTED.read_text().split("  OBS")[0])
    with pytest.raises(lef.LefError, match="cut off"):
        lef.read(path)
