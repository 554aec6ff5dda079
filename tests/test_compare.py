# ---------------------------------------------------------------------------
# test_compare.py   Delay model against the extracted line pair
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing import sizing
from ligand_timing.model import compare, delay
from ligand_timing.model.delay import Stage

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "line_pair.spice"
MEASURED = {"line_delay": 400e-9, "gain": 5e-6, "step": 0.8e-3}
STAGES   = 18


class Swapped(Stage):
    """The characterised stage with the varactor bit sense reversed."""

    def cvar(self, bit):
        return super().cvar(1 - bit)


# ---------------------------------------------------------------------------
# Tolerance edges
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, held", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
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
def starving_widths(path):
    """Total nfet and pfet width (um) on the pair's inputs, and the varactor widths."""
    totals, varactors = {"nfet": 0.0, "pfet": 0.0}, []
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X") or len(tokens) < 6:
            continue
        width = next((float(token[2:]) for token in tokens if token.lower().startswith("w=")), None)
        kind = "nfet" if "nfet" in tokens[5] else "pfet" if "pfet" in tokens[5] else None
        if width is None or kind is None:
            continue
        if tokens[2] in ("inp", "inn"):
            totals[kind] += width
        elif kind == "pfet" and tokens[1] == tokens[3]:
            varactors.append(width)
    return totals, varactors


@pytest.fixture(scope="module")
def measured_tt():
    # The study extracts each size set to the same path, so the pair found
    # there may not be the drawn one.
    sizes = sizing.load()
    totals, varactors = starving_widths(EXTRACTED)
    assert totals == pytest.approx({"nfet": STAGES * sizes["starve_nw"], "pfet": STAGES * sizes["starve_pw"]}), \
        f"{EXTRACTED} is not of the drawn sizes; run make extract"
    assert varactors and set(varactors) == {sizes["var_w"]}, f"{EXTRACTED} is not of the drawn varactor"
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
