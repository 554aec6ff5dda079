# ---------------------------------------------------------------------------
# test_systematic.py   Systematic offset of the mirrored pair
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing.model import systematic
from ligand_timing.model.line_pair import GAIN_INPUT, PairRun, Setting

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "line_pair.spice"
LIMIT_MV = 0.1


def made_run(plus, minus, gain_s_per_v=2e-6):
    """All ones at 0 and at the gain input, and one cleared bit of VCDL+."""
    shift = gain_s_per_v * GAIN_INPUT / 2
    return PairRun("tt", None, {
        Setting().name: (plus, minus),
        Setting(0, 0, GAIN_INPUT).name: (plus + shift, minus - shift),
        Setting(1).name: (plus - 3e-9, minus),
    })


# ---------------------------------------------------------------------------
# Arithmetic against worked figures
# ---------------------------------------------------------------------------
def test_slow_plus_is_nulled_by_a_negative_input():
    # 0.2 ns slower at 2 ns/mV: -0.1 mV brings both edges together
    row = systematic.figures(made_run(100.2e-9, 100e-9))
    assert row["null_input_mv"] == pytest.approx(-0.1)
    assert row["step_mv"] == pytest.approx(1.5)


def test_slow_minus_is_nulled_by_a_positive_input():
    assert systematic.figures(made_run(100e-9, 100.2e-9))["null_input_mv"] == pytest.approx(0.1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        systematic.measure(tmp_path / "line_pair.spice", "tt")


# ---------------------------------------------------------------------------
# Extracted pair at tt
# ---------------------------------------------------------------------------
@pytest.mark.slow
def test_mirrored_pair_has_no_systematic_offset_tt():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make extract writes it")
    row = systematic.measure(EXTRACTED, "tt")
    assert abs(row["null_input_mv"]) <= LIMIT_MV
