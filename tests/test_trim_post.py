# ---------------------------------------------------------------------------
# test_trim_post.py   Figure arithmetic of the trim bench
# ---------------------------------------------------------------------------
import importlib.util
import itertools
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from ligand_timing.model.line_pair import PairRun, Setting

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "trim_post.py"
LIMITS = ROOT / "signoff" / "octd_comparator.limits.toml"

spec = importlib.util.spec_from_file_location("trim_post", POST)
trim_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_post)

SPAN       = 2.0
GAIN_INPUT = 1.0


# ---------------------------------------------------------------------------
# A linear line pair and detector, in mV and ns
# ---------------------------------------------------------------------------
@dataclass
class Pair:
    """offset is how much slower VCDL+ is at all ones, as input; injected is
    added to the input of every conversion; skew is the line difference at
    which the detector trips."""
    plus_steps: list = field(default_factory=lambda: [1.5] * 7)
    minus_steps: list = field(default_factory=lambda: [1.5] * 7)
    offset: float = 0.0
    injected: float = 0.0
    skew: float = 0.0
    gains: dict = field(default_factory=lambda: {"plus": (1.0, 0.9), "minus": (0.95, 0.85)})
    base: float = 150.0

    def gain(self, line, x):
        low, high = self.gains[line]
        return low + (high - low) * x / 7

    def delay(self, line, x, level):
        other = "minus" if line == "plus" else "plus"
        steps = self.plus_steps if line == "plus" else self.minus_steps
        cleared = sum(steps[bit] * (self.gain(line, bit) + self.gain(other, 0)) for bit in range(x))
        sign = 1 if line == "plus" else -1
        own = self.offset * (self.gain("plus", 0) + self.gain("minus", 0)) if line == "plus" else 0.0
        return self.base + own - cleared + sign * self.gain(line, x) * (level + self.injected)

    def difference(self, plus, minus, level):
        return self.delay("plus", plus, level) - self.delay("minus", minus, level)

    def trip(self, plus, minus):
        """Input (mV) at which the detector decides for out."""
        return (self.skew - self.difference(plus, minus, 0.0)) / (self.gain("plus", plus) + self.gain("minus", minus))


def write_log(pair, path, change=None, stair=None, after=None, spread=0.001):
    """The tagged lines that benches/trim.sp would print for this pair.

    The search probes close in on the true trip point, within spread (mV) at
    the last, so the figures can be held tightly; the post script does not
    depend on where the probes were. stair and after, where given, are the
    pairs that the staircase and the search at the next word see.
    """
    stair = stair or pair
    after = after or pair
    lines = ["trim supply 1"]
    keys = itertools.count()

    def convert(plus, minus, level, seen=pair):
        high = seen.difference(plus, minus, level) > seen.skew
        lines.append(f"trim conversion {next(keys)} {plus} {minus} {level * 1e-3:.9g} "
                     f"{seen.delay('plus', plus, level) * 1e-9:.9g} {seen.delay('minus', minus, level) * 1e-9:.9g} "
                     f"{seen.difference(plus, minus, level) * 1e-9:.9g} {int(high)} {int(not high)}")
        return high

    first = convert(0, 0, 0.0)
    cleared, added = 0, 4
    for _ in range(3):
        trial = cleared + added
        if convert(*((trial, 0) if first else (0, trial)), 0.0) == first:
            cleared = trial
        added //= 2
    words = (cleared, 0) if first else (0, cleared)
    lines.append(f"trim calibrated {words[0]} {words[1]}")

    trip = pair.trip(*words)
    for level in (-SPAN if first else SPAN, trip - 4 * spread, trip + 4 * spread, trip - spread, trip + spread):
        convert(*words, level)

    following = cleared + 1 if cleared < 7 else 6
    words = (following, 0) if first else (0, following)
    trip = after.trip(*words)
    for level in (SPAN if trip > 0 else -SPAN, trip - 4 * spread, trip + 4 * spread, trip - spread, trip + spread):
        convert(*words, level, after)

    lines.append("trim staircase line 1.5E-07 s, high 3E-07 s, low 1E-07 s, largest step 1E-09 s")
    for number, (plus, minus, raised) in trim_post.STAIRCASE.items():
        level = GAIN_INPUT if raised else 0.0
        high = int(stair.difference(plus, minus, level) > stair.skew)
        lines.append(f"trim stair {number} {plus} {minus} {level * 1e-3:.9g} "
                     f"{stair.delay('plus', plus, level) * 1e-9:.9g} {stair.delay('minus', minus, level) * 1e-9:.9g} "
                     f"{stair.difference(plus, minus, level) * 1e-9:.9g} {high} {1 - high} {high} {1 - high}")
    lines.append("trim end")
    text = "\n".join(lines) + "\n"
    if change:
        text = change(text)
    path.write_text(text)
    return path


def figures(pair, tmp_path):
    return trim_post.figures(trim_post.parse(write_log(pair, tmp_path / "run.log").read_text()))[0]


def limit(row, bound):
    with open(LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row][bound]


# ---------------------------------------------------------------------------
# Figures of one sample
# ---------------------------------------------------------------------------
def test_plain_sample(tmp_path):
    pair = Pair(plus_steps=[1.4, 1.45, 1.5, 1.55, 1.6, 1.65, 1.7], offset=0.6, skew=0.12)
    values = figures(pair, tmp_path)
    assert values["calibrated_plus"] == 0 and values["calibrated_minus"] == 0
    assert values["step_mv"] == pytest.approx(1.7)
    assert values["next_step_mv"] == pytest.approx(1.4)
    assert values["range_plus_mv"] == pytest.approx(pair.trip(7, 0), abs=0.005)
    assert values["range_minus_mv"] == pytest.approx(-pair.trip(0, 7), abs=0.005)
    assert values["range_mv"] == pytest.approx(min(values["range_plus_mv"], values["range_minus_mv"]))
    assert abs(values["trip_mv"] - pair.trip(0, 0)) <= values["trip_uncertainty_mv"]
    assert values["residual_steps"] == pytest.approx(abs(pair.trip(0, 0)) / 1.4, abs=0.005)
    assert values["detector_skew_ns"] == pytest.approx(0.12, abs=0.005)


def test_steps_as_the_line_pair_runner_takes_them(tmp_path):
    pair = Pair(plus_steps=[1.3, 1.5, 1.4, 1.6, 1.2, 1.7, 1.45], minus_steps=[1.5, 1.35, 1.55, 1.4, 1.6, 1.3, 1.5])
    delays = {Setting(x, x, 0.0).name: (pair.delay("plus", x, 0.0) * 1e-9, pair.delay("minus", x, 0.0) * 1e-9)
              for x in range(8)}
    for x in (0, 7):
        delays[Setting(x, x, 0.002).name] = (pair.delay("plus", x, 2.0) * 1e-9, pair.delay("minus", x, 2.0) * 1e-9)
    runner = PairRun("tt", None, delays)
    assert figures(pair, tmp_path)["step_mv"] == pytest.approx(max(runner.all_steps()) * 1e3, rel=1e-6)


@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_own_offset_shrinks_the_range_of_the_trimmed_line(tmp_path, offset):
    values = figures(Pair(offset=offset, gains={"plus": (1.0, 1.0), "minus": (1.0, 1.0)}), tmp_path)
    slow, fast = ("range_plus_mv", "range_minus_mv") if offset > 0 else ("range_minus_mv", "range_plus_mv")
    assert values[fast] - values[slow] == pytest.approx(2 * abs(offset), abs=0.005)


def test_injected_offset_moves_the_ranges_apart(tmp_path):
    clean = figures(Pair(), tmp_path)
    moved = figures(Pair(injected=3.0), tmp_path)
    assert moved["range_plus_mv"] - clean["range_plus_mv"] == pytest.approx(-3.0, abs=0.005)
    assert moved["range_minus_mv"] - clean["range_minus_mv"] == pytest.approx(3.0, abs=0.005)


# ---------------------------------------------------------------------------
# Just past each limit
# ---------------------------------------------------------------------------
def test_step_just_past_its_limit(tmp_path):
    bar = limit("step_mismatch", "max")
    steps = [1.5] * 7
    steps[3] = bar * 1.005
    assert figures(Pair(minus_steps=steps), tmp_path)["step_mv"] > bar


@pytest.mark.parametrize("row", ["range_plus", "range_minus", "range"])
def test_range_just_past_its_limit(tmp_path, row):
    bar = limit(row, "min")
    clean = Pair(gains={"plus": (1.0, 1.0), "minus": (1.0, 1.0)})
    start = clean.trip(7, 0)
    wanted = bar - 0.02
    offset = start - wanted if row != "range_minus" else wanted - start
    values = figures(Pair(offset=offset, gains=clean.gains), tmp_path)
    assert values[f"{row}_mv"] == pytest.approx(wanted, abs=0.01)
    assert values[f"{row}_mv"] < bar


EVEN = {"plus": (1.0, 1.0), "minus": (1.0, 1.0)}


def bracket(trip, spread=0.001e-3):
    return trim_post.Trip(trip - spread, trip + spread, -1e-12, 1e-12)


@pytest.mark.parametrize("direction", [1, -1], ids=["VCDL- slower", "VCDL+ slower"])
def test_residual_just_past_its_limit(direction):
    """Calibration ended on x = 7, so the trip point can lie more than the step from 6 to 7 beyond 0 mV."""
    bar = limit("residual", "max")
    trip = direction * 1.5075e-3
    value = trim_post.residual(bracket(trip), bracket(trip + direction * 1.5e-3), direction)
    assert value == pytest.approx(1.005, abs=0.002)
    assert value > bar


def test_residual_that_cannot_be_judged_fails():
    with pytest.raises(trim_post.TrimError, match="cannot be judged"):
        trim_post.residual(bracket(-1.5e-3, 0.02e-3), bracket(-3.0e-3, 0.02e-3), -1)


def test_residual_judged_by_the_detector_step(tmp_path, capsys):
    """The trip point lies 0.995 of the detector's step from 0 mV, and the staircase reads that step 2 % short."""
    bar = limit("residual", "max")
    pair = Pair(offset=0.995 * 1.5, gains=EVEN)
    log = write_log(pair, tmp_path / "run.log", stair=Pair(plus_steps=[1.5 / 1.02] * 7, offset=pair.offset, gains=EVEN))
    assert trim_post.main([str(log)]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert printed["calibrated_plus"] == 0
    assert printed["next_step_detector_mv"] == pytest.approx(1.5, abs=0.002)
    assert printed["residual_staircase_steps"] == pytest.approx(0.995 * 1.02, abs=0.002)
    assert printed["residual_steps"] == pytest.approx(0.995, abs=0.002)
    assert printed["residual_steps"] <= bar < printed["residual_staircase_steps"]


def test_detector_step_short_of_the_trip_point_fails(tmp_path, capsys):
    """The other order: the staircase reads the step 2 % long and the detector's step puts the trip point 1.005
    steps from 0 mV. Short of x = 7 that contradicts the calibration's own decision at the next word."""
    pair = Pair(plus_steps=[1.5 * 1.02] * 7, offset=1.005 * 1.5, gains=EVEN)
    log = write_log(pair, tmp_path / "run.log", after=Pair(offset=pair.offset, gains=EVEN))
    assert trim_post.main([str(log)]) != 0
    captured = capsys.readouterr()
    assert "residual_steps" not in captured.out
    assert "next word" in captured.err


# ---------------------------------------------------------------------------
# Review cases
# ---------------------------------------------------------------------------
def test_range_passes_while_one_direction_fails(tmp_path):
    """Second review, N1: the smaller range holds about 2.6 sigma, each direction 3."""
    bar = limit("range", "min")
    spread = statistics.NormalDist(0.0, 1.1)
    samples = [figures(Pair(plus_steps=[1.3] * 7, minus_steps=[1.3] * 7, offset=spread.inv_cdf((n + 0.5) / 40)),
                       tmp_path) for n in range(40)]

    def three_sigma(name):
        numbers = [values[name] for values in samples]
        return statistics.fmean(numbers) - 3 * statistics.stdev(numbers)

    assert three_sigma("range_mv") >= bar
    assert three_sigma("range_plus_mv") < bar
    assert three_sigma("range_minus_mv") < bar


def test_largest_step_at_bit_5_of_the_faster_line(tmp_path):
    """Second review, N5: calibration stays at x = 0, so the next step reads bit 0."""
    steps = [1.5] * 7
    steps[5] = 2.05
    values = figures(Pair(plus_steps=[1.45] * 7, minus_steps=steps, offset=0.4), tmp_path)
    assert values["calibrated_plus"] == 0 and values["calibrated_minus"] == 0
    assert values["step_mv"] == pytest.approx(2.05)
    assert values["next_step_mv"] == pytest.approx(1.45)


@pytest.mark.parametrize("larger", ["plus", "minus"])
def test_largest_step_of_either_line(tmp_path, larger):
    steps = {"plus": [1.4] * 7, "minus": [1.4] * 7}
    steps[larger][2] = 1.9
    values = figures(Pair(plus_steps=steps["plus"], minus_steps=steps["minus"]), tmp_path)
    assert values["step_mv"] == pytest.approx(1.9)


@pytest.mark.parametrize("offset", [2.2, -2.2])
def test_smaller_range_and_trimmed_line_either_way(tmp_path, offset):
    pair = Pair(plus_steps=[1.4] * 7, minus_steps=[1.6] * 7, offset=offset)
    values = figures(pair, tmp_path)
    plus_slower = offset > 0
    assert (values["calibrated_plus"] > 0) == plus_slower and (values["calibrated_minus"] > 0) == (not plus_slower)
    assert values["next_step_mv"] == pytest.approx(1.4 if plus_slower else 1.6)
    smaller = "range_plus_mv" if plus_slower else "range_minus_mv"
    assert values["range_mv"] == values[smaller]
    assert values["range_mv"] < values["range_minus_mv" if plus_slower else "range_plus_mv"]
    assert values["residual_steps"] < 1


UNEVEN = [1.3, 1.4, 1.5, 1.6, 1.7, 1.45, 1.55]


@pytest.mark.parametrize("line", ["plus", "minus"])
def test_next_step_out_of_the_calibrated_word(tmp_path, line):
    """Calibration ends on x = 3 of either line, so the next step is bit 3 and not bit 2."""
    offset = sum(UNEVEN[:3]) + 0.4 * UNEVEN[3]
    pair = Pair(plus_steps=UNEVEN if line == "plus" else [1.5] * 7,
                minus_steps=UNEVEN if line == "minus" else [1.5] * 7,
                offset=offset if line == "plus" else -offset, gains=EVEN)
    values = figures(pair, tmp_path)
    assert values[f"calibrated_{line}"] == 3
    assert values["next_step_mv"] == pytest.approx(UNEVEN[3], rel=1e-4)
    assert values["next_step_detector_mv"] == pytest.approx(UNEVEN[3], abs=0.002)
    assert values["next_step_uncertainty_mv"] == pytest.approx(2 * 0.001, rel=0.01)
    assert values["residual_steps"] == pytest.approx(0.4, abs=0.002)
    assert values["residual_staircase_steps"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("gains", [{"plus": (1.0, 0.7), "minus": (0.9, 0.8)},
                                   {"plus": (0.9, 0.8), "minus": (1.0, 0.7)}], ids=["plus lower", "minus lower"])
def test_ranges_with_unequal_gains_at_x7(tmp_path, gains):
    pair = Pair(offset=0.5, skew=0.1, gains=gains)
    values = figures(pair, tmp_path)
    assert values["range_plus_mv"] == pytest.approx(pair.trip(7, 0), abs=0.005)
    assert values["range_minus_mv"] == pytest.approx(-pair.trip(0, 7), abs=0.005)


@pytest.mark.parametrize("skew", [0.2, -0.2])
def test_detector_offset_at_the_calibrated_words(tmp_path, skew):
    """The detector's own offset is its skew over the gain at the calibrated words, here x = 3 of VCDL+."""
    gains = {"plus": (1.0, 0.7), "minus": (0.9, 0.8)}
    pair = Pair(offset=4.9, skew=skew, gains=gains)
    values = figures(pair, tmp_path)
    assert (values["calibrated_plus"], values["calibrated_minus"]) == (3, 0)
    line_trip = -pair.difference(3, 0, 0.0) / (pair.gain("plus", 3) + pair.gain("minus", 0))
    assert values["detector_offset_mv"] == pytest.approx(pair.trip(3, 0) - line_trip, rel=0.01)
    assert values["detector_offset_mv"] == pytest.approx(skew / (pair.gain("plus", 3) + pair.gain("minus", 0)),
                                                         rel=0.01)


# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------
def flip_stair(number):
    def change(text):
        lines = text.split("\n")
        for index, line in enumerate(lines):
            words = line.split()
            if words[:3] == ["trim", "stair", str(number)]:
                words[-4:] = [words[-3], words[-4], words[-1], words[-2]]
                lines[index] = " ".join(words)
        return "\n".join(lines)
    return change


def flip_conversions(keys):
    def change(text):
        lines = text.split("\n")
        for index, line in enumerate(lines):
            words = line.split()
            if words[:2] == ["trim", "conversion"] and int(words[2]) in keys:
                lines[index] = " ".join(words[:-2] + [words[-1], words[-2]])
        return "\n".join(lines)
    return change


def changed_hold(text):
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words[:3] == ["trim", "stair", "8"]:
            words[-2:] = [words[-1], words[-2]]
            lines[index] = " ".join(words)
    return "\n".join(lines)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trim end\n", ""),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("trim stair 4 ")),
    lambda text: text.replace("trim conversion 2 ", "trim conversion 1 "),
    lambda text: re.sub(r"(trim conversion 6 0 0 )\S+", r"\g<1>0.0x1", text),
    lambda text: text.replace("trim calibrated 0 0", "trim calibrated 1 0"),
    lambda text: text.replace("trim conversion 1 4 0 0 ", "trim conversion 1 4 1 0 "),
    lambda text: text.replace(" 1 0\ntrim conversion 1 ", " 0.5 0.5\ntrim conversion 1 "),
    lambda text: text.replace("trim supply 1\n", ""),
    lambda text: text + "trim stair 3 3 3 0 1 1 0 1 0 1 0\n",
    lambda text: "",
    lambda text: text.replace("trim supply 1\n", "trim supply 0\n"),
    lambda text: re.sub(r"^(trim conversion 6 \S+ \S+ \S+ )\S+", r"\g<1>0", text, flags=re.MULTILINE),
    lambda text: re.sub(r"^(trim conversion 11 \S+ \S+ \S+ \S+ )\S+", r"\g<1>0", text, flags=re.MULTILINE),
    lambda text: re.sub(r"^(trim conversion 2 \S+ \S+ )0 ", r"\g<1>5e-05 ", text, flags=re.MULTILINE),
    lambda text: re.sub(r"^(trim conversion 0 \S+ \S+ )0 ", r"\g<1>5e-05 ", text, flags=re.MULTILINE),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("trim conversion 12 ")),
    lambda text: text.replace("trim conversion 10 1 0 ", "trim conversion 10 0 0 "),
    flip_conversions(range(9, 14)),
    changed_hold,
    flip_stair(8),
], ids=["no end", "missing stair", "repeated conversion", "garbled number", "wrong calibration",
        "wrong words", "undecided", "no supply", "line after end", "empty", "zero supply", "zero search delay",
        "zero next delay", "calibration off 0 mV", "first conversion off 0 mV", "missing next search",
        "next search words", "next search flipped", "changed hold", "range sign"])
def test_missing_or_garbled_run_fails(tmp_path, capsys, change):
    log = write_log(Pair(offset=0.5), tmp_path / "run.log", change)
    assert trim_post.main([str(log)]) != 0
    assert "step_mv" not in capsys.readouterr().out


def one_sided_search(text):
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["trim", "conversion"] and int(words[2]) >= 4:
            lines[index] = " ".join(words[:-2] + ["1", "0"])
    return "\n".join(lines)


def test_detector_step_against_the_trim_fails(tmp_path):
    """VCDL+ slows by 0.2 mV from 6 to 7 at the detector while the staircase sees every step."""
    steps = [1.5] * 7
    steps[6] = -0.2
    pair = Pair(plus_steps=steps, offset=9.3, gains=EVEN)
    log = write_log(pair, tmp_path / "run.log", stair=Pair(offset=pair.offset, gains=EVEN))
    with pytest.raises(trim_post.TrimError, match="next step"):
        trim_post.figures(trim_post.parse(log.read_text()))


def test_unbracketed_trip_point_fails(tmp_path):
    log = write_log(Pair(offset=0.5), tmp_path / "run.log", one_sided_search)
    assert trim_post.main([str(log)]) != 0
    assert trim_post.main([str(tmp_path / "absent.log")]) != 0


def test_command_line_reads_the_run_folder(tmp_path):
    write_log(Pair(offset=-0.3), tmp_path / "run.log")
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(printed) >= {"step_mv", "next_step_mv", "next_step_detector_mv", "range_plus_mv", "range_minus_mv",
                            "range_mv", "residual_steps", "residual_staircase_steps"}
    assert all(float(value) == float(value) for value in printed.values())
