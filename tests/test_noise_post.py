# ---------------------------------------------------------------------------
# test_noise_post.py   Probit fit of the noise bench
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "noise_post.py"

spec = importlib.util.spec_from_file_location("noise_post", POST)
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

SIGMA = 0.2e-3
MEAN  = 0.05e-3


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def gaussian(level, mean=MEAN, sigma=SIGMA):
    return 0.5 * math.erfc(-(level - mean) / sigma / math.sqrt(2))


def lines(levels, line=""):
    """Level lines as the bench prints them, from (input, highs, conversions)."""
    tag = f" {line}" if line else ""
    return [f"noise level {key}{tag}: input = {level:.6e} V, highs = {highs}, conversions = {conversions}"
            for key, (level, highs, conversions) in enumerate(levels, start=1)]


def write_log(path, *curves, extra=()):
    text = ["Circuit: noise bench", "noise trip = 4.512300e-01", *extra]
    for curve in curves:
        text += curve
    path.write_text("\n".join(text) + "\n")
    return path


def exact(fractions, conversions=1000, step=1e-4):
    """Levels at a fixed step whose highs are the given fractions, rounded."""
    middle = (len(fractions) - 1) / 2
    return [((key - middle) * step, round(fraction * conversions), conversions)
            for key, fraction in enumerate(fractions)]


def drawn(rng, sigma=SIGMA, mean=MEAN, conversions=400):
    inputs = np.linspace(-2.5, 2.5, 11) * sigma
    return [(level, int(rng.binomial(conversions, gaussian(level, mean, sigma))), conversions)
            for level in inputs]


def run(path, capsys):
    code = noise_post.main([str(path)])
    out = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}, out.err


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def test_drawn_curve_recovers_sigma_within_its_error(tmp_path, capsys):
    code, values, _ = run(write_log(tmp_path / "run.log", lines(drawn(np.random.default_rng(3)))), capsys)
    assert code == 0
    assert set(values) == {"noise_mv", "noise_error_pct", "noise_mean_mv", "noise_conversions"}
    error = values["noise_mv"] * values["noise_error_pct"] / 100
    assert abs(values["noise_mv"] - SIGMA * 1e3) < 2 * error
    assert values["noise_error_pct"] < 20
    assert values["noise_conversions"] == 11 * 400


def test_error_covers_its_share_of_drawn_curves():
    """About 68 % of fits lie within one standard error of the drawn sigma."""
    rng = np.random.default_rng(11)
    misses = []
    for _ in range(40):
        fit = noise_post.fit([noise_post.Level(*level) for level in drawn(rng)])
        misses.append(abs(fit.sigma - SIGMA) / fit.error)
    assert max(misses) < 4
    assert 0.5 <= sum(miss < 1 for miss in misses) / len(misses) <= 0.85


def test_hand_check_at_one_sigma_either_side(tmp_path, capsys):
    conversions = 1000
    levels = [(MEAN + z * SIGMA, round(conversions * gaussian(MEAN + z * SIGMA)), conversions) for z in (-1, 0, 1)]
    assert [highs for _, highs, _ in levels] == [159, 500, 841]

    # Information of sigma, n phi(z)^2 z^2 / (sigma^2 p q) summed over the
    # levels. The terms mixing mean and sigma cancel between z = -1 and +1.
    density = math.exp(-0.5) / math.sqrt(2 * math.pi)
    upper = gaussian(MEAN + SIGMA)
    information = 2 * conversions * density ** 2 / (SIGMA ** 2 * upper * (1 - upper))
    expected_pct = 100 / math.sqrt(information) / SIGMA

    code, values, _ = run(write_log(tmp_path / "run.log", lines(levels)), capsys)
    assert code == 0
    assert values["noise_mv"] == pytest.approx(SIGMA * 1e3, rel=0.01)
    assert values["noise_mean_mv"] == pytest.approx(MEAN * 1e3, abs=0.01 * SIGMA * 1e3)
    assert values["noise_error_pct"] == pytest.approx(expected_pct, rel=0.02)
    assert values["noise_error_pct"] == pytest.approx(3.38, abs=0.01)


@pytest.mark.parametrize("order", [("plus", "minus"), ("minus", "plus")])
@pytest.mark.parametrize("larger", ["plus", "minus"])
def test_two_curves_give_the_larger_sigma(tmp_path, capsys, order, larger):
    rng = np.random.default_rng(5)
    sigmas = {"plus": SIGMA, "minus": SIGMA}
    sigmas[larger] = 2 * SIGMA
    curves = {line: lines(drawn(rng, sigma=sigmas[line], conversions=1000), line) for line in order}
    code, values, _ = run(write_log(tmp_path / "run.log", *curves.values()), capsys)
    assert code == 0
    smaller = "minus" if larger == "plus" else "plus"
    assert values["noise_mv"] == values[f"noise_{larger}_mv"] > values[f"noise_{smaller}_mv"]
    assert values["noise_error_pct"] == values[f"noise_{larger}_error_pct"]
    assert values["noise_mv"] == pytest.approx(2 * SIGMA * 1e3, rel=0.15)
    assert values["noise_conversions"] == 2 * 11 * 1000


# ---------------------------------------------------------------------------
# Fit range
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("fractions", [
    [0, 0, 0.2, 0.8, 1, 1],
    [0, 0.3, 0.5],
    [0.5, 0.7, 1],
    [0, 0.5, 0, 1],
], ids=["two mixed levels", "top at 50 %", "bottom at 50 %", "out of order"])
def test_inside_the_fit_range(tmp_path, capsys, fractions):
    code, values, _ = run(write_log(tmp_path / "run.log", lines(exact(fractions))), capsys)
    assert code == 0
    assert values["noise_error_pct"] < 20


@pytest.mark.parametrize("fractions, message", [
    ([0, 0, 0.2, 1, 1], "do not overlap"),
    ([0, 0, 0.8, 1, 1], "do not overlap"),
    ([0, 0, 1, 1], "do not overlap"),
    ([0, 0.3, 0.49], "one side"),
    ([0.51, 0.7, 1], "one side"),
    ([0.1, 0.2, 0.3, 0.4], "one side"),
    ([0, 0, 0, 0], "same way"),
    ([1, 1, 1], "same way"),
    ([0.3, 0.7], "distinct inputs"),
    ([1, 0.8, 0.2, 0], "falls"),
    ([1, 0.5, 0.5, 0], "falls"),
], ids=["upper mixed level removed", "lower mixed level removed", "no mixed level", "top below 50 %",
        "bottom above 50 %", "all below 50 %", "all lows", "all highs", "two levels", "falling",
        "falling overlapped"])
def test_past_the_fit_range_fails(tmp_path, capsys, fractions, message):
    code, values, error = run(write_log(tmp_path / "run.log", lines(exact(fractions))), capsys)
    assert code != 0
    assert message in error
    assert not values


def test_error_past_50_pct_fails(tmp_path, capsys):
    inside = [(key * 1e-4, highs, 4) for key, highs in enumerate((0, 2, 2, 3))]
    code, values, _ = run(write_log(tmp_path / "inside.log", lines(inside)), capsys)
    assert code == 0
    assert 45 < values["noise_error_pct"] < 50

    past = [(key * 1e-4, highs, 4) for key, highs in enumerate((1, 3, 4, 4))]
    code, values, error = run(write_log(tmp_path / "past.log", lines(past)), capsys)
    assert code != 0
    assert "undecided" in error
    assert not values


def test_error_of_either_curve_past_50_pct_fails(tmp_path, capsys):
    wide = lines([(key * 1e-4, highs, 4) for key, highs in enumerate((1, 3, 4, 4))], "minus")
    narrow = lines(exact([0, 0.2, 0.5, 0.8, 1]), "plus")
    code, values, error = run(write_log(tmp_path / "run.log", narrow, wide), capsys)
    assert code != 0
    assert "minus curve" in error


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------
GOOD = lines(exact([0, 0.2, 0.5, 0.8, 1]))


def replace(index, old, new):
    def change(curve):
        curve = list(curve)
        curve[index] = curve[index].replace(old, new)
        return curve
    return change


@pytest.mark.parametrize("change", [
    replace(2, "input = 0.000000e+00", "input = 0.0O0000e+00"),
    replace(2, "highs = 500", "highs = 5OO"),
    replace(2, "input = 0.000000e+00", "input = nan"),
    replace(2, "highs = 500", "highs = 500.5"),
    replace(2, "highs = 500", "highs = -1"),
    replace(2, "highs = 500", "highs = 1001"),
    replace(2, "conversions = 1000", "conversions = 0"),
    replace(2, "noise level 3:", "noise level 2:"),
    replace(2, "noise level 3:", "noise level 6:"),
    replace(2, "noise level 3:", "noise level 3 both:"),
    replace(2, ", conversions", " conversions"),
    replace(0, "noise level 1:", "noise level 1 plus:"),
    lambda curve: curve[:2] + curve[3:],
    lambda curve: [line.replace(":", " plus:") for line in curve],
    lambda curve: [],
], ids=["garbled input", "garbled highs", "nan input", "fractional highs", "negative highs", "highs over conversions",
        "no conversions", "repeated level", "level gap", "unknown line", "missing comma", "mixed tags",
        "missing level", "plus without minus", "no level"])
def test_garbled_log_fails(tmp_path, capsys, change):
    code, values, error = run(write_log(tmp_path / "run.log", change(GOOD)), capsys)
    assert code != 0
    assert error.startswith("noise_post: ")
    assert not values


def test_formats_and_other_lines(tmp_path, capsys):
    curve = [line.replace("input = 1.000000e-04", "input = 0.0001").replace("highs = 800", "highs = 8.000000e+02")
             for line in GOOD]
    extra = ["noise source on", "noise levels = 5", "Note: trnoise seeded"]
    code, values, _ = run(write_log(tmp_path / "run.log", curve, extra=extra), capsys)
    assert code == 0
    assert values["noise_conversions"] == 5000


@pytest.mark.parametrize("trip", ["noise trip = 4.5l2e-01", "noise trip = 4.5e-01"],
                         ids=["garbled", "repeated"])
def test_garbled_or_repeated_trip_fails(tmp_path, capsys, trip):
    code, values, _ = run(write_log(tmp_path / "run.log", GOOD, extra=[trip]), capsys)
    assert code != 0
    assert not values


def test_missing_log_fails(tmp_path, capsys):
    code, values, error = run(tmp_path / "absent.log", capsys)
    assert code != 0
    assert "no run log" in error


def test_command_line_reads_the_run_folder(tmp_path):
    write_log(tmp_path / "run.log", GOOD)
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == ["noise_mv", "noise_error_pct", "noise_mean_mv", "noise_conversions"]

    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert done.returncode != 0
