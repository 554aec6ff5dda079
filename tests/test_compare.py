# ---------------------------------------------------------------------------
# test_compare.py   Delay model against the extracted line pair
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing.model import compare, delay
from ligand_timing.model.delay import Stage

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "line_pair.spice"
MEASURED = {"line_delay": 400e-9, "gain": 5e-6, "step": 0.8e-3}


class Swapped(Stage):
    """The characterised stage with the varactor bit sense reversed."""

    def cvar(self, bit):
        return super().cvar(1 - bit)


# ---------------------------------------------------------------------------
# Tolerance edges
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, held", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_tolerance_edges(ratio, held):
    model = {name: value * ratio for name, value in MEASURED.items()}
    rows = compare.compare(model, MEASURED)
    assert [row.held for row in rows] == [held] * 3


def test_each_figure_judged_alone():
    model = dict(MEASURED, gain=MEASURED["gain"] * 2)
    assert compare.misses(compare.compare(model, MEASURED)) == ["gain"]
    assert compare.misses(compare.compare(MEASURED, model)) == ["gain"]


def test_negative_step_misses():
    model = dict(MEASURED, step=-MEASURED["step"])
    assert compare.misses(compare.compare(model, MEASURED)) == ["step"]
    assert compare.misses(compare.compare(MEASURED, model)) == ["step"]


def test_missing_figure_raises():
    with pytest.raises(KeyError, match="step"):
        compare.compare({"line_delay": 1.0, "gain": 1.0}, MEASURED)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare.measure(tmp_path / "line_pair.spice", "tt")


# ---------------------------------------------------------------------------
# Extracted line pair at tt
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def measured_tt():
    return compare.measure(EXTRACTED, "tt")


@pytest.mark.slow
def test_model_against_extracted_pair_tt(measured_tt):
    rows = compare.compare(compare.from_model(delay.load()["tt"]), measured_tt)
    assert compare.misses(rows) == [], [compare.shown("tt", row) for row in rows]


@pytest.mark.slow
def test_swapped_bit_sense_fails(measured_tt):
    stage = delay.load()["tt"]
    swapped = Swapped(**{name: getattr(stage, name) for name in stage.__dataclass_fields__})
    assert "step" in compare.misses(compare.compare(compare.from_model(swapped), measured_tt))
