# ---------------------------------------------------------------------------
# test_model.py   Delay model, sizing and characterisation
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from ligand_timing import sizing
from ligand_timing.cells import starved_inverter_n, starved_inverter_p, varactor_bank
from ligand_timing.corners import corners, model_library
from ligand_timing.devices import fingers
from ligand_timing.model import characterise, delay
from ligand_timing.model.delay import Stage

# ---------------------------------------------------------------------------
# Round-number stage
# ---------------------------------------------------------------------------
# tsn     = 0.5 x 10 fF / 100 nA           = 50 ns,  tdn    = 1.2 x 50 = 60 ns
# tsp(1)  = 0.6 x (12 + 8) fF / 200 nA     = 60 ns,  tdp(1) = 1.1 x 60 = 66 ns
# tsp(0)  = 0.6 x (12 + 2) fF / 200 nA     = 42 ns,  tdp(0) = 1.1 x 42 = 46.2 ns
# Td(0)   = 7 x 66 + 7 x 60 + 2 x (60 + 66)           = 1134 ns
# Td(1)   = Td(0) - (66 - 46.2)                       = 1114.2 ns
# Td(7)   = 7 x 46.2 + 7 x 60 + 2 x (60 + 66)         = 995.4 ns
# G(0)    = 15 x (7 x 66 + 2 x 66) + 20 x 9 x 60      = 8910 + 10800 = 19710 ns/V
# G(1)    = 15 x ((6 x 66 + 46.2 + 7 x 66) / 2 + 132) + 10800 = 19561.5 ns/V
# step(0) = 19.8 / 19710   = 1.004566 mV
# step(1) = 19.8 / 19561.5 = 1.012192 mV
ROUND = dict(vdd=1.0, idn=100e-9, idp=200e-9, gm_id_n=20.0, gm_id_p=15.0,
             cl1=10e-15, cl2=12e-15, cvar_on=8e-15, cvar_off=2e-15,
             nu_n=0.5, nu_p=0.6, eta_n=0.2, eta_p=0.1,
             sigma_tdn=0.02, sigma_tdp=0.02, var_w=1e-6, var_l=1e-6)

WORKED = {"td0": 1134e-9, "td1": 1114.2e-9, "td7": 995.4e-9,
        "g0": 19710e-9, "g1": 19561.5e-9, "step0": 1.004566e-3, "step1": 1.012192e-3}


# The same stage with a current part in sigma_tdp. The varactor part is
# 5 % x 8 / (12 + 8) = 0.02, so 0.015 of M0p current makes sigma_tdp 0.025.
SPREAD = dict(ROUND, sigma_tdp=0.025)

# Shares of the delay set by each starving current
# set_n    = 1.2 x 60                             = 72 ns
# set_p(1) = 0.5 x 66                             = 33 ns
# set_p(0) = 33 - 0.9 x 19.8                      = 15.18 ns
# G(0)     = 15 x (7 x 33 + 2 x 33) + 20 x 9 x 72 = 4455 + 12960 = 17415 ns/V
# G(1)     = 15 x ((15.18 + 33) / 2 + 6 x 33 + 66) + 12960 = 17281.35 ns/V
SHARES = dict(kappa_n=1.2, kappa_p=0.5, kappa_v=0.9)


@pytest.fixture
def stage():
    return Stage(**ROUND)


def matches_worked(stage):
    found = {"td0": delay.line_delay(stage, 0), "td1": delay.line_delay(stage, 1),
             "td7": delay.line_delay(stage, 7), "g0": delay.gain(stage, 0), "g1": delay.gain(stage, 1),
             "step0": delay.step(stage, 0), "step1": delay.step(stage, 1)}
    return all(math.isclose(found[name], value, rel_tol=1e-5) for name, value in WORKED.items())


class Swapped(Stage):
    """The same stage with the bit sense of the varactor node reversed."""

    def cvar(self, bit):
        return super().cvar(1 - bit)


def clearing_speeds(stage):
    return all(delay.line_delay(stage, x + 1) < delay.line_delay(stage, x) for x in range(stage.N)) \
        and all(delay.step(stage, x) > 0 for x in range(stage.N))


# ---------------------------------------------------------------------------
# Equations 1 to 3
# ---------------------------------------------------------------------------
def test_delays_and_step_match_worked_numbers(stage):
    assert math.isclose(delay.tsn(stage), 50e-9, rel_tol=1e-9)
    assert math.isclose(delay.tdp(stage, 1), 66e-9, rel_tol=1e-9)
    assert math.isclose(delay.tdp(stage, 0), 46.2e-9, rel_tol=1e-9)
    assert matches_worked(stage)


def test_word_and_count_agree(stage):
    assert delay.line_delay(stage, (0, 0, 1, 1, 1, 1, 1)) == delay.line_delay(stage, 2)
    with pytest.raises(ValueError):
        delay.line_delay(stage, (1, 1, 1))
    with pytest.raises(ValueError):
        delay.step(stage, 7)


def test_clearing_a_bit_speeds_the_line(stage):
    assert clearing_speeds(stage)
    swapped = Swapped(**ROUND)
    assert all(delay.step(swapped, x) < 0 for x in range(7))
    assert not clearing_speeds(swapped)
    assert not matches_worked(swapped)


def test_factor_of_two_is_caught(stage):
    assert not matches_worked(replace(stage, nu_p=2 * stage.nu_p))
    assert not matches_worked(replace(stage, gm_id_n=2 * stage.gm_id_n))


def test_gain_falls_as_bits_are_cleared(stage):
    gains = [delay.gain(stage, x) for x in range(8)]
    assert all(later < earlier for earlier, later in zip(gains, gains[1:]))
    assert gains[-1] > 0


@pytest.mark.parametrize("x", [0, 3, 7])
def test_gain_is_the_slope_of_the_delay_difference(stage, x):
    # A positive input lowers vcn and raises vcp of VCDL+, so both of its
    # starving currents fall, and the opposite happens in VCDL-.
    def line(word, sign, dv):
        shifted = replace(stage, idn=stage.idn * math.exp(-sign * stage.gm_id_n * dv / 2),
                          idp=stage.idp * math.exp(-sign * stage.gm_id_p * dv / 2))
        return delay.line_delay(shifted, word)

    dv = 1e-6
    slope = ((line(x, 1, dv) - line(0, -1, dv)) - (line(x, 1, -dv) - line(0, -1, -dv))) / (2 * dv)
    assert slope > 0
    assert math.isclose(slope, delay.gain(stage, x), rel_tol=1e-3)


# ---------------------------------------------------------------------------
# Equations 4 to 8
# ---------------------------------------------------------------------------
def test_mismatch_reduces_to_the_paper_form(stage):
    paper = 9 * ((0.02 * 66e-9) ** 2 + (0.02 * 60e-9) ** 2)
    assert math.isclose(delay.variance_mismatch(stage, 0), paper, rel_tol=1e-9)
    assert math.isclose(delay.variance_difference(stage, 0), 2 * paper, rel_tol=1e-9)
    assert math.isclose(delay.offset_sigma(stage), math.sqrt(2 * paper) / 19710e-9, rel_tol=1e-6)


def test_noise_is_refused_without_alpha(stage):
    with pytest.raises(ValueError, match="alpha"):
        delay.variance_noise(stage)
    noisy = replace(stage, alpha_n=1.0, alpha_p=1.0)
    assert delay.variance_difference(noisy, 0) > delay.variance_difference(stage, 0)


def test_eq7_and_eq8_as_written(stage):
    sigma = math.sqrt(delay.variance_difference(stage, 1))
    margin = 19561.5e-9 * 2e-3 - 19.8e-9 - 3 * sigma
    assert math.isclose(delay.margin_eq7(stage), margin, rel_tol=1e-5)
    sigma7 = math.sqrt(delay.variance_difference(stage, 7))
    shift = 1134e-9 - 995.4e-9
    assert math.isclose(delay.range_eq8(stage), (shift - 3 * sigma7) / delay.gain(stage, 7), rel_tol=1e-6)


def test_gain_weighs_the_delay_each_current_sets():
    shared = Stage(**ROUND, **SHARES)
    assert math.isclose(delay.set_by_idn(shared), 72e-9, rel_tol=1e-9)
    assert math.isclose(delay.set_by_idp(shared, 0), 15.18e-9, rel_tol=1e-9)
    assert math.isclose(delay.gain(shared, 0), 17415e-9, rel_tol=1e-9)
    assert math.isclose(delay.gain(shared, 1), 17281.35e-9, rel_tol=1e-9)
    assert math.isclose(delay.step(shared, 0), 19.8 / 17415, rel_tol=1e-6)
    assert math.isclose(delay.line_delay(shared, 1), 1114.2e-9, rel_tol=1e-9)


def test_mismatch_follows_the_delay_each_current_sets():
    # CSIp at bit 1: 0.015 x 33 ns from M0p and 0.02 x 66 ns from the varactor
    shared = Stage(**SPREAD, **SHARES)
    csip = math.hypot(0.015 * 33e-9, 0.02 * 66e-9)
    csin = 0.02 * 72e-9
    assert math.isclose(delay.variance_mismatch(shared, 0), 9 * (csip ** 2 + csin ** 2), rel_tol=1e-9)


@pytest.mark.parametrize("name", ["kappa_n", "kappa_p", "kappa_v"])
def test_share_must_be_positive(stage, name):
    with pytest.raises(ValueError, match=name):
        delay.checked(replace(stage, **{name: 0.0}))


# ---------------------------------------------------------------------------
# Step spread
# ---------------------------------------------------------------------------
# A step is the delay one cleared varactor takes off its stage, over the
# gain. The delay spreads with the M0p current (0.015) and the varactor
# (0.05). Each of the 18 CSIp and 18 CSIn of both lines adds gm/I x td / 2 to
# the gain, which spreads with that half's own delay spread.
def test_step_spread_by_hand():
    spread = Stage(**SPREAD)

    gain0 = 19710.0
    halves = 18 * (15 * 66 / 2 * 0.025) ** 2 + 18 * (20 * 60 / 2 * 0.02) ** 2
    hand0 = 19.8 / gain0 * math.sqrt(0.015 ** 2 + 0.05 ** 2 + halves / gain0 ** 2)
    assert math.isclose(delay.step_sigma(spread, 0), hand0, rel_tol=1e-6)

    # two bits cleared on the slower line
    gain2 = 15 * ((2 * 46.2 + 5 * 66 + 7 * 66) / 2 + 2 * 66) + 20 * 9 * 60
    halves = (2 * (15 * 46.2 / 2 * 0.025) ** 2 + 16 * (15 * 66 / 2 * 0.025) ** 2
              + 18 * (20 * 60 / 2 * 0.02) ** 2)
    hand2 = 19.8 / gain2 * math.sqrt(0.015 ** 2 + 0.05 ** 2 + halves / gain2 ** 2)
    assert math.isclose(delay.step_sigma(spread, 2), hand2, rel_tol=1e-6)


def test_step_spread_by_hand_with_shares():
    # kappa_v of the step's delay follows M0p, all of it follows the varactor.
    # A half's gain share moves with the delay its current sets, and with
    # kappa_v of the varactor's part.
    shared = Stage(**SPREAD, **SHARES)
    gain0 = 17415.0
    csip = 15 / 2 * math.hypot(0.015 * 33, 0.9 * 0.02 * 66)
    csin = 20 / 2 * 0.02 * 72
    halves = 18 * csip ** 2 + 18 * csin ** 2
    hand = 19.8 / gain0 * math.sqrt((0.9 * 0.015) ** 2 + 0.05 ** 2 + halves / gain0 ** 2)
    assert math.isclose(delay.step_sigma(shared, 0), hand, rel_tol=1e-6)


def test_step_spread_follows_the_varactor_spread():
    spread = Stage(**SPREAD)
    kit = delay.with_varactor_sigma(spread, 0.004)
    assert math.isclose(delay.current_sigma_p(kit), 0.015, rel_tol=1e-9)
    assert math.isclose(kit.sigma_tdp, math.hypot(0.015, 0.004 * 0.4), rel_tol=1e-9)
    halves = 18 * (15 * 66 / 2 * kit.sigma_tdp) ** 2 + 18 * (20 * 60 / 2 * 0.02) ** 2
    hand = 19.8 / 19710 * math.sqrt(0.015 ** 2 + 0.004 ** 2 + halves / 19710 ** 2)
    assert math.isclose(delay.step_sigma(kit, 0), hand, rel_tol=1e-6)


def test_width_scales_the_varactor(stage):
    wide = delay.scaled(stage, 2e-6)
    assert math.isclose(wide.cvar_on, 16e-15) and math.isclose(wide.cvar_off, 4e-15)
    assert math.isclose(delay.current_sigma_p(wide), delay.current_sigma_p(stage), rel_tol=1e-9)
    assert wide.sigma_tdp > stage.sigma_tdp


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
@pytest.fixture
def stages(stage):
    return {"tt": stage,
            "ss": replace(stage, idn=60e-9, idp=90e-9, gm_id_n=24.0, gm_id_p=20.0),
            "ff": replace(stage, idn=180e-9, idp=420e-9, gm_id_n=16.0, gm_id_p=8.0)}


def one_width(stages, width, **limits):
    return delay.sizing(stages, width_min=width, width_max=width, accept=None, **limits)


def at(stages, width):
    return {corner: delay.figures(delay.scaled(stage, width)) for corner, stage in stages.items()}


def test_step_budget_edges(stages):
    worst = at(stages, 0.6e-6)["ff"]["step_3sigma_mv"] * 1e-3
    inside = one_width(stages, 0.6e-6, step_limit=worst * 1.0001, range_floor=0)
    outside = one_width(stages, 0.6e-6, step_limit=worst * 0.9999, range_floor=0)
    assert inside.width == pytest.approx(0.6e-6)
    assert outside.width is None
    assert "step budget" in outside.reason and "0.000 mV over" in outside.reason


def test_range_budget_edges(stages):
    table = at(stages, 0.6e-6)
    low = min(row["range_mv"] for row in table.values()) * 1e-3
    inside = one_width(stages, 0.6e-6, step_limit=1, range_floor=low * 0.9999)
    outside = one_width(stages, 0.6e-6, step_limit=1, range_floor=low * 1.0001)
    assert inside.width == pytest.approx(0.6e-6)
    assert outside.width is None
    assert "range budget" in outside.reason and "short of" in outside.reason


def two_step_corners(stages, worse):
    """ss and ff as step corners, with the named one given the larger step."""
    if worse == "ss":
        return dict(stages, ss=replace(stages["ss"], gm_id_n=8.0, gm_id_p=4.0))
    return stages


@pytest.mark.parametrize("worse", ["ss", "ff"])
def test_step_budget_takes_the_worse_corner(stages, worse):
    chosen = two_step_corners(stages, worse)
    table = at(chosen, 0.6e-6)
    better = "ff" if worse == "ss" else "ss"
    high, low = table[worse]["step_3sigma_mv"], table[better]["step_3sigma_mv"]
    assert high > 1.05 * low

    between = one_width(chosen, 0.6e-6, step_limit=(high + low) / 2 * 1e-3, range_floor=0,
                        step_corners=("ss", "ff"))
    assert between.width is None
    assert f"the {worse} step with its 3 sigma spread is {high:.3f} mV" in between.reason

    above = one_width(chosen, 0.6e-6, step_limit=high * 1.0001e-3, range_floor=0, step_corners=("ss", "ff"))
    assert above.width == pytest.approx(0.6e-6)
    assert f"step with 3 sigma spread {high:.3f} mV" in above.reason


def test_no_width_meets_both(stages):
    noisy = {corner: replace(stage, sigma_tdn=0.15, sigma_tdp=0.15) for corner, stage in stages.items()}
    result = delay.sizing(noisy, accept=None, width_max=3e-6)
    assert result.width is None
    match = re.search(r"at W = ([\d.]+) um the range at (\w+) is (-?[\d.]+) mV", result.reason)
    assert match, result.reason
    assert "noise left out" in result.reason

    # The range grows with width, so the best width is the widest that keeps
    # the ff step, and the message names the lowest corner there.
    width = float(match.group(1)) * 1e-6
    assert at(noisy, width)["ff"]["step_3sigma_mv"] <= 1.8
    assert at(noisy, width + 5e-9)["ff"]["step_3sigma_mv"] > 1.8
    table = at(noisy, width)
    lowest = min(table, key=lambda corner: table[corner]["range_mv"])
    assert match.group(2) == lowest
    assert float(match.group(3)) == pytest.approx(table[lowest]["range_mv"], abs=1e-3)


def test_chosen_width_keeps_both_budgets(stages):
    result = delay.sizing(stages, accept=None, width_max=3e-6)
    assert result.width is not None
    assert result.width >= 0.42e-6 and round(result.width * 1e9) % 5 == 0
    table = at(stages, result.width)
    assert table["ff"]["step_3sigma_mv"] <= 1.8
    assert all(row["range_mv"] >= 6.5 for row in table.values())


def test_refused_width_is_skipped(stages):
    asked = []

    def accept(width, length):
        asked.append(round(width * 1e9))
        return round(width * 1e9) != 550

    only = delay.sizing(stages, step_limit=1, range_floor=0, width_min=0.55e-6, width_max=0.55e-6, accept=accept)
    assert only.width is None and "refused by the device-size test" in only.reason

    # the wider width has more range, so it is tried first
    asked.clear()
    pair = delay.sizing(stages, step_limit=1, range_floor=0, width_min=0.545e-6, width_max=0.55e-6,
                        accept=accept)
    assert asked == [550, 545]
    assert pair.width == pytest.approx(0.545e-6)


# ---------------------------------------------------------------------------
# Characterisation results
# ---------------------------------------------------------------------------
def test_committed_characterisation_loads():
    stages = delay.load()
    assert set(stages) == set(corners()) | set(characterise.SKEWED)
    data = json.loads(delay.CHARACTERISATION.read_text())
    assert next(iter(data)) == "generated" and "characterise" in data["generated"]
    assert not re.search(r'"/', delay.CHARACTERISATION.read_text()), "an absolute path was recorded"


def test_characterisation_matches_the_drawn_sizes():
    data = json.loads(delay.CHARACTERISATION.read_text())
    drawn = {}
    for name, module in (("starved_inverter_n", starved_inverter_n), ("starved_inverter_p", starved_inverter_p)):
        for device in module.build().devices:
            drawn[f"{name}.{device.name}"] = (device.w / 1000, device.l / 1000)
    bank = [d for d in varactor_bank.build().devices if d.drain == d.source != "vdd"]
    drawn["varactor"] = (bank[0].w / 1000, bank[0].l / 1000)
    recorded = {name: (entry["w_um"], entry["l_um"]) for name, entry in data["devices"].items()}
    assert recorded == drawn, "the cells changed since the characterisation was run"


@pytest.mark.parametrize("text", ["", "{", '{"corners": {}}', "[1, 2]", '{"generated": "x", "corners": {}}'])
def test_garbled_characterisation_raises(tmp_path, text):
    path = tmp_path / "characterisation.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        delay.load(path)


def test_missing_characterisation_raises(tmp_path):
    with pytest.raises(OSError):
        delay.load(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [{"idn": -1e-9}, {"cvar_on": 1e-15}, {"nu_p": float("nan")},
                                    {"unknown": 1.0}, {"cl2": None}])
def test_bad_parameter_raises(tmp_path, change):
    values = {**ROUND, **change}
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps({"generated": "test", "corners": {"tt": {"parameters": values}}}))
    with pytest.raises(ValueError):
        delay.load(path)


# ---------------------------------------------------------------------------
# Skewed corners
# ---------------------------------------------------------------------------
# fs is the fast pfet with the slow nfet, sf the reverse
@pytest.mark.parametrize("temp", [0, 37, 70])
def test_skewed_corners_follow_their_devices(temp):
    data = json.loads(delay.CHARACTERISATION.read_text())["corners"]
    fast_p, slow_p = data[f"fs_{temp}c_1v00"], data[f"sf_{temp}c_1v00"]
    for process, entry in (("fs", fast_p), ("sf", slow_p)):
        assert (entry["process"], entry["vdd"], entry["temp"]) == (process, 1.0, temp)
    assert fast_p["parameters"]["idp"] > 5 * slow_p["parameters"]["idp"]
    assert slow_p["parameters"]["idn"] > 2 * fast_p["parameters"]["idn"]


def test_corner_table_takes_skewed_corners_from_the_crossings(tmp_path):
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "fs_0c_1v00"\nprocess = "fs"\nvdd = 1.0\ntemp = 0\n')
    table = characterise.corner_table(["tt", "fs_0c_1v00"], crossings=crossings)
    assert table == {"tt": corners()["tt"], "fs_0c_1v00": ("fs", 1.0, 0.0)}
    with pytest.raises(characterise.CharacterisationError, match="unknown corner fs_0c$"):
        characterise.corner_table(["fs_0c"], crossings=crossings)
    with pytest.raises(characterise.CharacterisationError, match="no absent.toml"):
        characterise.corner_table(["fs_0c_1v00"], crossings=tmp_path / "absent.toml")
    crossings.write_text('[[corner]]\nname = "fs_0c_1v00"\nprocess = "fs"\n')
    with pytest.raises(characterise.CharacterisationError, match="crossings.toml"):
        characterise.corner_table(["fs_0c_1v00"], crossings=crossings)


# The nine-stage schematic line of the same run is the second simulation.
# The varactor's delay change misses it at fs at 0 and 37 C.
STEP_MISSED = {"fs_0c_1v00": "+15.4 %", "fs_37c_1v00": "+11.4 %"}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", *characterise.SKEWED])
def test_model_holds_the_schematic_line(corner):
    checks = json.loads(delay.CHARACTERISATION.read_text())["corners"][corner]["checks"]
    for name in ("line_x0_ns", "line_x7_ns", "gain_x0_ns_mv", "gain_x7_ns_mv"):
        assert abs(checks[name]["error"]) < 0.05, (name, checks[name])
        assert checks[name]["error"] == pytest.approx(checks[name]["model"] / checks[name]["chain"] - 1)


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=f"step {STEP_MISSED[corner]}"))
    if corner in STEP_MISSED else corner for corner in ["tt", "ss", "ff", *characterise.SKEWED]])
def test_model_step_holds_the_schematic_line(corner):
    checks = json.loads(delay.CHARACTERISATION.read_text())["corners"][corner]["checks"]
    assert abs(checks["step_x0_mv"]["error"]) <= 0.10, checks["step_x0_mv"]


def test_extracted_wiring_is_summed(tmp_path):
    lines = ["* delay_line, extracted", ".subckt delay_line vdd vss in out vcp vcn a0"]
    for index in range(1, 8):
        lines.append(f"C{index}a mid{index} vss {index}f")
        lines.append(f"C{index}b st{index} vdd 2e-15")
        lines.append(f"C{index}c mid{index} st{index}")
        lines.append(f"+ 0.5f")
    lines += ["C99 st3__1 st3 9f", "C100 vdd vss 100f", ".ends"]
    path = tmp_path / "delay_line.spice"
    path.write_text("\n".join(lines) + "\n")
    mid, st, totals = characterise.wiring(path)
    assert mid == pytest.approx(4.5e-15)
    assert st == pytest.approx(2.5e-15)
    assert totals["mid7"] == pytest.approx(7.5e-15)

    path.write_text("\n".join(line for line in lines if not line.startswith("C5")) + "\n")
    with pytest.raises(characterise.CharacterisationError, match="mid5"):
        characterise.wiring(path)


# ---------------------------------------------------------------------------
# Characterisation run
# ---------------------------------------------------------------------------
@pytest.mark.slow
def test_characterisation_at_tt_against_an_independent_op(tmp_path):
    from ligand_timing.build import build_all

    views = tmp_path / "views"
    build_all(tmp_path / "gds", views, names=["starved_inverter_n", "starved_inverter_p"])
    data = characterise.characterise(["tt"], views=views, jobs=2)
    found = data["corners"]["tt"]["parameters"]

    # M0n and M1n from the generator's own sizes, not from its SPICE view;
    # M0n is drawn in fingers, and the kit bins a finger by its own width
    process, vdd, temp = corners()["tt"]
    sizes = sizing.load()
    count = fingers(sizes["starve_nw"])
    finger = round(sizes["starve_nw"] / count, 3)
    deck = "\n".join([
        "independent operating point of M0n",
        f".lib \"{model_library()}\" {process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 {vdd}",
        f"vout out 0 {vdd}",
        f"vbias bias 0 {vdd / 2}",
        f"vbias2 bias2 0 {vdd / 2 + 1e-3}",
        *(f"x0_{k} tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt W={finger} L={sizes['starve_nl']}"
          for k in range(count)),
        f"x1 out in tail 0 sky130_fd_pr__nfet_01v8_lvt W={sizes['switch_nw']} L={sizes['switch_nl']}",
        f"vout2 out2 0 {vdd}",
        *(f"x2_{k} tail2 bias2 0 0 sky130_fd_pr__nfet_01v8_lvt W={finger} L={sizes['starve_nl']}"
          for k in range(count)),
        f"x3 out2 in tail2 0 sky130_fd_pr__nfet_01v8_lvt W={sizes['switch_nw']} L={sizes['switch_nl']}",
        ".control", "set num_threads=1", "op", "let base = -i(vout)", "let raised = -i(vout2)",
        "print base raised", "quit", ".endc", ".end", ""])
    (tmp_path / "op.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    output = result.stdout + result.stderr
    assert not re.search(r"error|fatal", output, re.IGNORECASE), output
    currents = re.findall(r"^(?:base|raised)\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(currents) == 2, output
    idn, raised = (float(value) for value in currents)

    assert found["idn"] == pytest.approx(idn, rel=0.01)
    assert found["gm_id_n"] == pytest.approx((raised - idn) / 1e-3 / idn, rel=0.05)


@pytest.mark.slow
def test_ngspice_failures_are_not_passed(tmp_path):
    from ligand_timing.build import build_all

    views = tmp_path / "views"
    build_all(tmp_path / "gds", views, names=["starved_inverter_n", "starved_inverter_p"])
    process, vdd, temp = corners()["tt"]
    varactor, _ = characterise.varactor_subckt()
    good = characterise.header("tt", process, vdd, temp, model_library())

    bad = characterise.header("tt", "no_such_section", vdd, temp, model_library())
    with pytest.raises(characterise.CharacterisationError):
        characterise.run_deck("operating_point", bad, views, varactor)

    expected = dict(characterise.EXPECTED, operating_point=("idn", "never_printed"))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "EXPECTED", expected)
        with pytest.raises(characterise.CharacterisationError, match="never_printed"):
            characterise.run_deck("operating_point", good, views, varactor)


# ---------------------------------------------------------------------------
# Varactor share factor
# ---------------------------------------------------------------------------
def test_varactor_share_factor(stage):
    # tdp(0) = 66 - 1.5 x 0.6 x 6 fF / 200 nA = 66 - 27 = 39 ns
    own = replace(stage, eta_v=0.5)
    assert math.isclose(delay.tdp(own, 1), 66e-9, rel_tol=1e-9)
    assert math.isclose(delay.tdp(own, 0), 39e-9, rel_tol=1e-9)
    assert math.isclose(delay.tdp(replace(stage, eta_v=stage.eta_p), 0), delay.tdp(stage, 0), rel_tol=1e-12)
    with pytest.raises(ValueError):
        delay.checked(replace(stage, eta_v=-1.0))
