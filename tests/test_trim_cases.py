# ---------------------------------------------------------------------------
# test_trim_cases.py   Trim bench on the extracted block at tt
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ligand_timing.corners import corners, model_library
from ligand_timing.model.line_pair import simulate

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/octd_comparator.toml"
EXTRACTED = ROOT / "build" / "extracted" / "octd_comparator.spice"
BISECT = Path(__file__).parent / "cases" / "trim_bisect.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LIMIT = 900


def trim(offsets):
    """Figures of the trim bench at tt without mismatch, by injected offset (V)."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    levels = ",".join(f"{value * 1e3:.6g}m" for value in offsets)
    finished = subprocess.run(["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", "0",
                               "--at", f"offset={levels}", "-j", "3"],
                              cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT)
    found = {}
    for line in finished.stdout.splitlines():
        match = re.match(rf"^trim tt offset=({NUMBER})(m?): (.*)$", line)
        if not match:
            continue
        level = float(match.group(1)) * (1e-3 if match.group(2) else 1)
        pairs = dict(re.findall(rf"(\w+)=({NUMBER})(?:,|$)", match.group(3)))
        found[round(level * 1e6)] = {name: float(value) for name, value in pairs.items()}
    for value in offsets:
        if round(value * 1e6) not in found or "range_mv" not in found[round(value * 1e6)]:
            pytest.fail(f"no trim figures at offset {value}:\n{finished.stdout[-3000:]}{finished.stderr[-2000:]}")
    return [found[round(value * 1e6)] for value in offsets]


def bisect_deck(plus, minus, low, high):
    """Deck that bisects the detector trip point with the words at plus and minus cleared bits."""
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted block at {EXTRACTED}; run make extract")
    process, vdd, temp = corners()["tt"]
    body = BISECT.read_text().splitlines()[1:]
    settings = {"plus_x": plus, "minus_x": minus, "low_end": low, "high_end": high}
    for index, line in enumerate(body):
        for name, value in settings.items():
            if re.match(rf"^\.param {name} = ", line):
                body[index] = f".param {name} = {value}"
    deck = [f"* trip point bisection, plus at {plus}, minus at {minus}", f".lib {model_library()} {process}",
            f".temp {temp}", f".param vdd = {vdd}", f".include {EXTRACTED}", *body]
    return "\n".join(deck) + "\n"


def trips(*searches):
    """Detector trip points (V), one ngspice run for each (plus, minus, low, high), two at a time."""
    decks = [bisect_deck(*search) for search in searches]
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(lambda item: simulate(item[1], f"bisect{item[0]}", limit=RUN_LIMIT), enumerate(decks)))
    found = []
    for output in outputs:
        assert not re.search(r"^bisect undecided", output, re.MULTILINE), output[-3000:]
        match = re.search(rf"^bisect trip ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", output, re.MULTILINE)
        assert match, output[-3000:]
        found.append(float(match.group(1)))
    return found


@pytest.fixture(scope="module")
def nominal():
    return trim([0.0])[0]


# ---------------------------------------------------------------------------
# Range against a bisection of the decision
# ---------------------------------------------------------------------------
def test_ranges_match_a_bisection_of_the_decision(nominal):
    plus_trip, minus_trip = trips((7, 0, 0, "20m"), (0, 7, "-20m", 0))

    # VCDL+ cleared is faster, so it takes a positive input to bring the
    # decision round, and the other way for VCDL-
    assert plus_trip > 0 > minus_trip
    assert nominal["range_plus_mv"] == pytest.approx(plus_trip * 1e3, rel=0.05)
    assert nominal["range_minus_mv"] == pytest.approx(-minus_trip * 1e3, rel=0.05)


# ---------------------------------------------------------------------------
# Injected offsets
# ---------------------------------------------------------------------------
def test_injected_offset_moves_the_ranges_apart(nominal):
    up, down = trim([3e-3, -3e-3])
    assert up["range_plus_mv"] - nominal["range_plus_mv"] == pytest.approx(-3, abs=0.5)
    assert up["range_minus_mv"] - nominal["range_minus_mv"] == pytest.approx(3, abs=0.5)
    assert down["range_plus_mv"] - nominal["range_plus_mv"] == pytest.approx(3, abs=0.5)
    assert down["range_minus_mv"] - nominal["range_minus_mv"] == pytest.approx(-3, abs=0.5)


@pytest.fixture(scope="module")
def boundary(nominal):
    # three steps of VCDL+ put the boundary between x = 2 and 3
    step = nominal["next_step_mv"] * 1e-3
    return step, *trim([3 * step - step / 4, 3 * step + step / 4])


def test_calibration_either_side_of_a_step_boundary(boundary):
    _, below, above = boundary
    assert (below["calibrated_plus"], below["calibrated_minus"]) == (2, 0)
    assert (above["calibrated_plus"], above["calibrated_minus"]) == (3, 0)
    assert below["residual_steps"] < 1 and above["residual_steps"] < 1


def test_detector_step_against_a_second_run(nominal, boundary):
    """The run calibrated on x = 2 finds the trip point at x = 3 by its second search, and the run on x = 3 by its
    first. Both runs see the same block, so the two differ by the difference of the injected offsets."""
    step, below, above = boundary
    from_below = below["trip_mv"] + below["next_step_detector_mv"]
    from_above = above["trip_mv"] + step / 2 * 1e3
    bound = below["next_step_uncertainty_mv"] - below["trip_uncertainty_mv"] + above["trip_uncertainty_mv"]
    assert abs(from_below - from_above) <= bound + 1e-3
    assert nominal["next_step_detector_mv"] == pytest.approx(nominal["next_step_mv"], rel=0.05)
