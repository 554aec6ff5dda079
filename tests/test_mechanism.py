# ---------------------------------------------------------------------------
# test_mechanism.py   Stage split, varactor charge and the hand calculation
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing import mechanism
from ligand_timing.mechanism import MechanismError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPLIT_CSV    = ROOT / "doc" / "crossings_split.csv"
VARACTOR_CSV = ROOT / "doc" / "crossings_varactor.csv"


def case(name):
    return (CASES / f"mechanism_{name}.txt").read_text()


# ---------------------------------------------------------------------------
# Stage split
# ---------------------------------------------------------------------------
def test_split_at_sf_70c_against_its_crossings():
    split = mechanism.parse_split(case("split_sf_70c"))
    ones = split[("ones", "plus")]
    # clock at 20.5 ns, out at 248.014 ns, and at 241.354 ns with bit 3 cleared
    assert ones.delay == pytest.approx(227.514e-9)
    assert ones.halves()[4] == pytest.approx((129.526e-9 - 125.501e-9, 151.986e-9 - 129.526e-9))

    row = mechanism.split_figures(split)
    assert row["change_ns"] == pytest.approx(6.660)
    assert row["change_csip_ns"] == pytest.approx((151.986 - 129.526) - (145.360 - 129.522))
    assert row["share_of_csip"] == pytest.approx(6.660 / 22.460, rel=1e-4)
    assert row["csin_ns"] + row["csip_ns"] == pytest.approx(row["line_ns"])
    assert row["trip_v"] == pytest.approx(0.619122)


def test_slow_csin_half_is_the_larger_at_fs_0c():
    row = mechanism.split_figures(mechanism.parse_split(case("split_fs_0c")))
    assert row["csin_ns"] > 2 * row["csip_ns"]
    assert 0.9 < row["trip_v"] < 1.0


def test_trip_below_half_gives_a_negative_csin_half():
    split = mechanism.parse_split(case("split_sf_0c"))
    assert split[("ones", "plus")].trip < 0.5
    assert split[("ones", "plus")].halves()[4][0] < 0


def test_delay_change_slows_both_lines_alike():
    row = mechanism.split_figures(mechanism.parse_split(case("split_sf_70c")))
    assert row["change_ns"] > 0
    assert row["change_minus_ns"] == pytest.approx(row["change_ns"], rel=0.01)


@pytest.mark.parametrize("old, new", [
    ("split ones plus st4 1.51986E-07\n", ""),
    ("split cleared minus mid5 1.49349E-07", "split cleared minus mid5 1.49349E-0x"),
    ("split input plus out", "split input plus"),
    ("split ones plus trip 0.619122", "split ones plus trip -1"),
    ("split ones plus gate", "split ones plus gate -1 #"),
    ("split ones plus gate 0.00361964", "split ones plus gate -1"),
    ("split cleared plus st4 1.4536E-07", "split cleared plus st4 -1"),
    ("split end\n", ""),
    ("split ones plus mid0 2.30779E-08\n", "split ones plus mid0 2.30779E-08\nError: no such vector fall\n"),
    ("split ones plus mid0 2.30779E-08\n", "split ones plus mid0 2.30779E-08\nsplit ones plus mid0 2.30779E-08\n"),
    ("split ones plus st7 2.31268E-07", "split ones plus st7 2.31268E-06"),
])
def test_garbled_or_missing_split_raises(old, new):
    text = case("split_sf_70c")
    assert old in text
    with pytest.raises(MechanismError):
        mechanism.parse_split(text.replace(old, new, 1))


def test_gain_that_is_not_positive_raises():
    text = case("split_sf_70c").replace("split input plus out 2.50903E-07", "split input plus out 2.47E-07")
    split = mechanism.parse_split(text)
    with pytest.raises(MechanismError, match="gain"):
        mechanism.split_figures(split)


def test_deck_clears_the_bit_that_the_figures_name():
    deck = (ROOT / "benches" / "crossings" / "stage_split.sp").read_text()
    assert f"alter vap{mechanism.CLEARED_BIT} dc=0" in deck
    assert f"alter van{mechanism.CLEARED_BIT} dc=0" in deck
    assert f"_st{mechanism.LOADED})" in deck and f"_mid{mechanism.LOADED + 1})" in deck


# ---------------------------------------------------------------------------
# Varactor and CSIp current
# ---------------------------------------------------------------------------
def test_varactor_at_fs_0c():
    figures = mechanism.parse_varactor(case("varactor_fs_0c"), 0.99417, 0.323295)
    assert figures["c_on_0.1_ff"] == pytest.approx(28.7647)
    assert figures["added_fc"] == pytest.approx(18.4191 - 6.61513)
    assert figures["current_ua"] == pytest.approx(8.15219)
    assert figures["partial_ua"] == pytest.approx(3.78423)


@pytest.mark.parametrize("old, new", [
    ("varactor cv 0.5 1.90907E-14 6.57881E-15\n", ""),
    ("varactor cv 0.3 2.67496E-14 6.20857E-15", "varactor cv 0.3 2.67496E-14"),
    ("varactor current 0.497085 8.15219E-06\n", ""),
    ("varactor current 0.745628 6.50318E-06", "varactor current 0.745628 -6.50318E-06"),
    ("varactor partial 0.323295 3.78423E-06\n", ""),
    ("varactor partial 0.323295", "varactor partial 0.5"),
    ("varactor charge trip 0.99417", "varactor charge trip 0.9"),
    ("varactor charge trip 0.99417 1.84191E-14 6.61513E-15", "varactor charge trip 0.99417 6.61513E-15 1.84191E-14"),
    ("varactor charge full 1 1.8466E-14 6.66116E-15", "varactor charge full 1 1.8466E-14 nan"),
    ("varactor end\n", ""),
])
def test_garbled_or_missing_varactor_raises(old, new):
    text = case("varactor_fs_0c")
    assert old in text
    with pytest.raises(MechanismError):
        mechanism.parse_varactor(text.replace(old, new, 1), 0.99417, 0.323295)


# ---------------------------------------------------------------------------
# Step bench
# ---------------------------------------------------------------------------
def test_bench_gain_is_the_least_over_the_bits():
    bench = mechanism.parse_bench(case("step_sf_70c"))
    # VCDL+ gain falls with x, so x = 6: 1.5261 - 0.3212 * 6 / 7 + 1.4527
    assert mechanism.bench_gain_ns_mv(bench) == pytest.approx(1.5261 - 0.3212 * 6 / 7 + 1.4527)


def test_bench_gain_rising_with_the_word_is_taken_at_x0():
    bench = mechanism.parse_bench(case("step_sf_70c"))
    rising = dict(bench, gain_plus_x0_ns_mv=1.2049, gain_plus_x7_ns_mv=1.5261)
    assert mechanism.bench_gain_ns_mv(rising) == pytest.approx(1.2049 + 1.4527)


@pytest.mark.parametrize("old, new", [
    ("gain_plus_x7_ns_mv = 1.2049000000e+00\n", ""),
    ("step_plus_mv = 2.4690346854e+00", "step_plus_mv = 2.46903468x4e+00"),
    ("gain_minus_x0_ns_mv = 1.4527000000e+00", "gain_minus_x0_ns_mv = -1.4527000000e+00"),
    ("step bench at 70 C", "step bench ran at 70 C"),
    ("step_mv = 2.4751164060e+00\n", "step_mv = 2.4751164060e+00\nstep_mv = 2.4751164060e+00\n"),
])
def test_garbled_or_missing_bench_raises(old, new):
    text = case("step_sf_70c")
    assert old in text
    with pytest.raises(MechanismError):
        mechanism.parse_bench(text.replace(old, new, 1))


# ---------------------------------------------------------------------------
# Agreement limit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("hand, held", [
    (1.249, True), (1.251, False),
    (1 / 1.249, True), (1 / 1.251, False),
    (-1.0, False),
])
def test_agreement_edges(hand, held):
    if held:
        assert mechanism.agreement(hand, 1.0, "probe") == pytest.approx(hand)
    else:
        with pytest.raises(MechanismError):
            mechanism.agreement(hand, 1.0, "probe")


def test_agreement_needs_a_positive_simulation():
    with pytest.raises(MechanismError):
        mechanism.agreement(1.0, 0.0, "probe")


# ---------------------------------------------------------------------------
# Hand calculation against the step bench, from the committed figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["sf_70c", "fs_0c"])
def test_hand_step_meets_the_step_bench(corner):
    row = mechanism.read_table(VARACTOR_CSV)[f"{corner}_1v00"]
    bench = mechanism.parse_bench(case(f"step_{corner}"))
    hand = mechanism.hand_step_mv(row, bench)
    mechanism.agreement(hand, bench["step_plus_mv"], corner)

    # charge over current, worked: 7.39 fC / 1.112 uA = 6.65 ns at sf 70 C
    assert mechanism.hand_change_ns(row["added_fc"], row["partial_ua"]) == pytest.approx(row["hand_change_ns"],
                                                                                        rel=2e-3)


@pytest.mark.parametrize("corner", ["sf_70c", "fs_0c"])
def test_doubled_charge_or_swapped_bit_misses_the_step_bench(corner):
    row = mechanism.read_table(VARACTOR_CSV)[f"{corner}_1v00"]
    bench = mechanism.parse_bench(case(f"step_{corner}"))
    for added in (2 * row["added_fc"], -row["added_fc"]):
        with pytest.raises(MechanismError):
            mechanism.agreement(mechanism.hand_step_mv(dict(row, added_fc=added), bench), bench["step_plus_mv"],
                                corner)


@pytest.mark.parametrize("corner", ["sf_70c", "fs_0c"])
def test_hand_change_meets_the_split(corner):
    row = mechanism.read_table(VARACTOR_CSV)[f"{corner}_1v00"]
    mechanism.agreement(row["hand_change_ns"], row["change_ns"], corner)


def test_current_with_the_switch_fully_on_misses_at_fs_0c():
    # At fs the CSIn is the slow half, so mid4 is still at 0.32 V while st4
    # rises and the switch is only partly on.
    row = mechanism.read_table(VARACTOR_CSV)["fs_0c_1v00"]
    assert row["hand_on_ns"] / row["change_ns"] < 0.6
    assert row["partial_ua"] < 0.5 * row["current_ua"]


def test_committed_tables_hold_every_corner():
    for path in (SPLIT_CSV, VARACTOR_CSV):
        assert set(mechanism.read_table(path)) == set(mechanism.CORNERS)


def test_table_without_its_header_raises(tmp_path):
    bare = tmp_path / "bare.csv"
    bare.write_text("\n".join(SPLIT_CSV.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MechanismError):
        mechanism.read_table(bare)


def test_table_with_a_garbled_figure_raises(tmp_path):
    lines = SPLIT_CSV.read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace(",", ",x", 6)] + lines[3:]) + "\n")
    with pytest.raises(MechanismError):
        mechanism.read_table(garbled)


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("process", ["sf", "fs"])
def test_step_factor_is_share_times_line_over_gain(process):
    split = mechanism.read_table(SPLIT_CSV)
    varactor = mechanism.read_table(VARACTOR_CSV)
    cold, hot = (dict(split[f"{process}_{t}c_1v00"], **varactor[f"{process}_{t}c_1v00"]) for t in (0, 70))
    factors = mechanism.temperature_factors(cold, hot)
    assert factors["step"] == pytest.approx(factors["share_of_line"] * factors["line_over_gain"], rel=2e-3)
    assert factors["absolute"] == pytest.approx(343.15 / 273.15)
    assert factors["line_over_gain"] > factors["absolute"]


def test_temperature_factor_of_a_zero_figure_raises():
    row = {"step_split_mv": 1.0, "share_of_line": 0.01, "line_over_gain_mv": 60.0, "csip_slope_mv": 60.0,
           "change_ns": 2.0, "line_ns": 200.0, "added_fc": 10.0, "partial_ua": 1.0}
    assert mechanism.temperature_factors(row, dict(row, change_ns=3.0))["change"] == pytest.approx(1.5)
    with pytest.raises(MechanismError):
        mechanism.temperature_factors(row, dict(row, partial_ua=0.0))
