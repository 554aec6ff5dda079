# ---------------------------------------------------------------------------
# test_line_pair.py   Line pair runner, parser and step picker
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing.model import line_pair
from ligand_timing.model.line_pair import Job, PairRun, RunError, Setting, parse, pick_steps

CASE = Path(__file__).parent / "cases" / "line_pair_ff.txt"
LEAKAGE = Path(__file__).parent / "cases" / "line_pair_leakage.txt"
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
