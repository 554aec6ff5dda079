# ---------------------------------------------------------------------------
# test_line_pair.py   Line pair runner, parser and step picker
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing.model import line_pair
from ligand_timing.model.line_pair import (GAIN_INPUT, Job, PairRun, RunError, Setting, parse, parse_power,
                                           pick_steps, staircase, sweep)

CASE = Path(__file__).parent / "cases" / "line_pair_ff.txt"
LEAKAGE = Path(__file__).parent / "cases" / "line_pair_leakage.txt"
POWER = Path(__file__).parent / "cases" / "line_pair_power.txt"
EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted" / "line_pair.spice"
NETLIST = Path(__file__).resolve().parent.parent / "netlist"
SETTINGS = [Setting(0, 0, 0.0), Setting(0, 0, 0.002), Setting(1, 0, 0.0)]


@pytest.fixture
def text():
    return CASE.read_text()


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
def test_canned_output(text):
    delays, power = parse(text, SETTINGS, leakage=True)
    assert delays["p0n0i0u"] == (2.44224e-07, 2.44224e-07)
    assert delays["p0n0i2000u"] == (2.46632e-07, 2.41861e-07)
    assert power["low"] == pytest.approx(9.49056e-09)

    run = PairRun("ff", None, delays, power)
    assert run.gain() == pytest.approx((4.771e-9) / 0.002)
    assert run.step(0) == pytest.approx(1.611e-9 / run.gain())
    assert run.leakage() == pytest.approx(9.49456e-09)


def test_missing_crossing_raises(text):
    cut = text.replace("line_pair delay p1n0i0u 2.42613E-07 2.44224E-07\n", "")
    with pytest.raises(RunError, match="p1n0i0u"):
        parse(cut, SETTINGS)


def test_failed_measure_raises(text):
    failed = text.replace("tdp                 =  2.426133e-07",
                          "meas tran tdp failed!\nError: no such vector tdp")
    with pytest.raises(RunError):
        parse(failed, SETTINGS)


@pytest.mark.parametrize("old, new", [
    ("line_pair delay p0n0i0u 2.44224E-07", "line_pair delay p0n0i0u 2.44224E-0x"),
    ("line_pair supply high -9.49856E-09", "line_pair supply high"),
    ("line_pair end\n", ""),
])
def test_garbled_output_raises(text, old, new):
    with pytest.raises(RunError):
        parse(text.replace(old, new), SETTINGS, leakage=True)


@pytest.mark.parametrize("new", [
    "line_pair supply low 0",
    "line_pair supply low 9.49056E-09",
    "line_pair supply low -9.49056E-09\nline_pair supply low -9.49056E-09",
])
def test_unphysical_power_refused(text, new):
    with pytest.raises(RunError):
        parse(text.replace("line_pair supply low -9.49056E-09", new), SETTINGS, leakage=True)


def test_leakage_sign():
    _, power = parse(LEAKAGE.read_text(), [], leakage=True)
    assert power == {"low": pytest.approx(44.17e-9), "high": pytest.approx(44.2e-9)}
    assert PairRun("ff", None, {}, power).leakage() == pytest.approx(44.185e-9)


def test_deck_echoes_the_supply_sum_unsigned():
    text = line_pair.deck(("line.spice",), "ff", 1e-6, [Setting()], leakage=True)
    assert "let drawn = v(vdd)*i(vsup) + v(ap0)*i(vap0)" in text
    assert 'echo "line_pair supply high $&drawn"' in text


def test_no_leakage_is_no_zero(text):
    delays, _ = parse(text, SETTINGS)
    with pytest.raises(RunError):
        PairRun("ff", None, delays).leakage()


# ---------------------------------------------------------------------------
# Power at the clock rate
# ---------------------------------------------------------------------------
def test_power_by_hand():
    # 1.535 pJ over one period at 52 kHz
    assert parse_power(POWER.read_text()) == pytest.approx(1.535e-12 * 52e3)


@pytest.mark.parametrize("old, new", [
    ("line_pair energy -1.53500E-12", "line_pair energy 1.53500E-12"),
    ("line_pair energy -1.53500E-12", "line_pair energy 0"),
    ("line_pair energy -1.53500E-12", "line_pair energy -1.535E-12\nline_pair energy -1.535E-12"),
    ("line_pair energy -1.53500E-12", "line_pair energy -1.5x5E-12"),
    ("line_pair energy -1.53500E-12\n", ""),
    ("line_pair end\n", ""),
    ("energy              =", "meas tran energy failed!\nenergy ="),
])
def test_bad_power_output_refused(old, new):
    with pytest.raises(RunError):
        parse_power(POWER.read_text().replace(old, new))


def test_power_deck_clocks_two_periods():
    text = line_pair.power_deck(("line.spice",), "tt")
    assert "pulse(0 1.0 1e-08 1e-09 1e-09 9.61438e-06 1.92308e-05)" in text
    assert "meas tran energy integ drawn from=1.92408e-05 to=3.84715e-05" in text
    assert "let drawn = 1.0*i(vsup) + 1.0*i(vap0)" in text


# ---------------------------------------------------------------------------
# Staircase of both lines, on made-up delays
# ---------------------------------------------------------------------------
def staircase_run(plus_steps, minus_steps, plus_gain=(1e-6, 1.4e-6), minus_gain=(2e-6, 2e-6)):
    """Delays of a made-up pair: each line's gain runs from x = 0 to x = 7."""
    delays = {}
    for setting in staircase():
        x = setting.plus
        gp = plus_gain[0] + (plus_gain[1] - plus_gain[0]) * x / 7
        gm = minus_gain[0] + (minus_gain[1] - minus_gain[0]) * x / 7
        plus = 100e-9 - sum(plus_steps[:x]) + gp * setting.input
        minus = 100e-9 - sum(minus_steps[:x]) - gm * setting.input
        delays[setting.name] = (plus, minus)
    return PairRun("ff", 0, delays)


def test_line_gains_are_read_apart():
    run = staircase_run([1e-9] * 7, [1e-9] * 7)
    assert run.line_gain("plus", 0) == pytest.approx(1e-6)
    assert run.line_gain("plus", 7) == pytest.approx(1.4e-6)
    assert run.line_gain("plus", 3) == pytest.approx(1.4e-6 * 3 / 7 + 1e-6 * 4 / 7)
    assert run.line_gain("minus", 5) == pytest.approx(2e-6)


def test_each_step_referred_through_its_own_gain():
    # VCDL+ at x = 0 sees 1 + 2 ns/mV; VCDL- at x = 0 sees 2 + 1 ns/mV
    run = staircase_run([3e-9] + [1e-9] * 6, [1e-9] * 6 + [6e-9])
    plus, minus = run.line_steps("plus"), run.line_steps("minus")
    assert plus[0] == pytest.approx(1e-3)
    assert minus[6] == pytest.approx(6e-9 / (2e-6 + 1e-6))
    assert max(run.all_steps()) == pytest.approx(2e-3)


def test_largest_step_on_either_line():
    first = staircase_run([1e-9] * 5 + [4.5e-9, 1e-9], [1e-9] * 7)
    second = staircase_run([1e-9] * 7, [1e-9] * 5 + [4.5e-9, 1e-9])
    assert max(first.all_steps()) == pytest.approx(4.5e-9 / (1e-6 + 2e-6 + 0.4e-6 * 5 / 7))
    assert max(second.all_steps()) == pytest.approx(4.5e-9 / 3e-6)


def test_staircase_needs_both_gain_settings():
    run = staircase_run([1e-9] * 7, [1e-9] * 7)
    del run.delays[Setting(7, 7, GAIN_INPUT).name]
    with pytest.raises(KeyError):
        run.line_steps("plus")


# ---------------------------------------------------------------------------
# Sweep of VCDL+, on made-up delays
# ---------------------------------------------------------------------------
def sweep_run(plus_steps, plus_gains):
    """Delays of a made-up sweep: VCDL+ has gain plus_gains[x] at x, VCDL- none."""
    delays = {}
    for setting in sweep():
        x = setting.plus
        gain = plus_gains[x] if setting.input else 0.0
        delays[setting.name] = (100e-9 - sum(plus_steps[:x]) + gain * setting.input, 100e-9)
    return PairRun("tt", None, delays)


RISING  = [1e-6 * (1 + 0.1 * x) for x in range(7)]
FALLING = RISING[::-1]


@pytest.mark.parametrize("gains", [RISING, FALLING])
def test_step_referred_through_the_gain_at_its_own_word(gains):
    run = sweep_run([1e-9] * 7, gains)
    assert run.gain(4) == pytest.approx(gains[4])
    assert run.steps() == pytest.approx([1e-9 / gain for gain in gains])


@pytest.mark.parametrize("gains, largest, smallest", [(RISING, 0, 6), (FALLING, 6, 0)])
def test_equal_delay_steps_picked_by_their_gain(gains, largest, smallest):
    (x_big, big), (x_small, small) = pick_steps(sweep_run([1e-9] * 7, gains).steps())
    assert (x_big, x_small) == (largest, smallest)
    assert big / small == pytest.approx(1.6)


# ---------------------------------------------------------------------------
# Largest internal step, held against a tenth of it
# ---------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("corner, window", [("tt", 4e-6), ("ff", 2e-6), ("ss", 20e-6)])
def test_largest_step_against_a_tenth(corner, window):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make extract writes it")
    step = line_pair.MAX_STEP[corner]
    runs = [line_pair.run(Job((str(EXTRACTED),), corner, window, tuple(SETTINGS), max_step=size))
            for size in (step, step / 10)]
    coarse, fine = runs
    assert coarse.gain() == pytest.approx(fine.gain(), rel=0.01)
    assert coarse.step(0) == pytest.approx(fine.step(0), rel=0.01)


# ---------------------------------------------------------------------------
# Step picker
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("steps, largest, smallest", [
    ([1.2e-3, 1.0e-3, 1.1e-3], (0, 1.2e-3), (1, 1.0e-3)),
    ([1.0e-3, 1.1e-3, 1.2e-3], (2, 1.2e-3), (0, 1.0e-3)),
])
def test_step_picker(steps, largest, smallest):
    assert pick_steps(steps) == (largest, smallest)


def test_step_needs_positive_gain():
    with pytest.raises(RunError):
        line_pair.step_of(2e-7, 1e-7, -1e-6)


# ---------------------------------------------------------------------------
# Schematic line pair at tt
# ---------------------------------------------------------------------------
@pytest.mark.slow
def test_schematic_pair_at_tt():
    netlists = tuple(str(NETLIST / f"{name}.spice")
                     for name in ("starved_inverter_n", "starved_inverter_p", "varactor_bank", "delay_line", "line_pair"))
    settings = (Setting(0, 0, 0.0), Setting(0, 0, 0.002), Setting(1, 0, 0.0))
    run = line_pair.run(Job(netlists, "tt", 2e-6, settings))

    slow, fast = run.delay(0, 0, 0.002), run.delay()
    assert slow[0] > fast[0]
    assert slow[1] < fast[1]
    assert run.delay(1)[0] < run.delay()[0]
    assert run.delay(1)[1] == pytest.approx(run.delay()[1], rel=1e-4)
