# ---------------------------------------------------------------------------
# test_noise_densities.py   Noise deck parser, fit and hand check
# ---------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import pytest

from ligand_timing.model import noise
from ligand_timing.model.noise import NoiseError, agreement, fit, parse

CASE = Path(__file__).parent / "cases" / "noise_tt.txt"


@pytest.fixture
def text():
    return CASE.read_text()


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
def test_good_output(text):
    values, frequency, spectra = parse(text)
    assert values["gmn"] == pytest.approx(4.94435982e-05)
    assert values["idp"] == pytest.approx(3.60687792e-06)
    assert len(frequency) == 71
    assert noise.at(frequency, spectra["n"]["input"], 1e6) == pytest.approx(5.34467944e-16)
    assert noise.at(frequency, spectra["n"]["devices"]["m0n"]["thermal"], 1e6) == pytest.approx(1.26044545e-24)
    assert noise.at(frequency, spectra["p"]["input"], 1e6) == pytest.approx(2.99311456e-16)
    assert set(spectra["p"]["devices"]) == {"m0p", "m1p", "m2n"}


def test_good_output_figures(text):
    values, frequency, spectra = parse(text)
    figures = noise.half_figures("tt", 37.0, values, frequency, spectra["n"], noise.HALVES["n"], 0.8)
    assert figures["contributors_1mhz"].startswith("m0n starving thermal")
    assert figures["alpha"] == pytest.approx(2 * figures["gamma"] * 0.8 * figures["gm_id_per_v"])
    assert 1e-16 < figures["s_white_v2_hz"] < 1e-15


def test_missing_value_fails(text):
    lines = [line for line in text.splitlines() if not line.startswith("gmp =")]
    with pytest.raises(NoiseError, match="gmp"):
        parse("\n".join(lines))


def test_missing_row_fails(text):
    lines = [line for line in text.splitlines() if not line.startswith("30\t")]
    with pytest.raises(NoiseError):
        parse("\n".join(lines))


def test_missing_column_fails(text):
    with pytest.raises(NoiseError, match="p_m1p_flicker"):
        parse(text.replace("p_m1p_flicker", "p_m1p_flickr"))


def test_garbled_number_fails(text):
    garbled = text.replace("5.34467944e-16", "5.344x7944e-16", 1)
    assert garbled != text
    with pytest.raises(NoiseError, match="not a number"):
        parse(garbled)


def test_ngspice_error_line_is_found():
    assert noise.FAILURE.search("Error: no such vector onoise.m.xn.xm0n_3.msky130_fd_pr__nfet_01v8_lvt.id")


# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, held", [(2.0 * (1 - 1e-6), True), (2.0 * (1 + 1e-6), False)])
def test_factor_of_two_both_orders(ratio, held):
    hand = 3.0e-16
    assert agreement(hand * ratio, hand) is held
    assert agreement(hand, hand * ratio) is held


@pytest.mark.parametrize("deck", [0.0, -1e-16, math.nan, math.inf])
def test_unusable_density_fails(deck):
    assert agreement(deck, 3e-16) is False


def test_hand_density_is_shot_noise():
    gm, current, temp = 50e-6, 2.5e-6, 37.0
    hand = noise.hand_density(gm, gm / current, temp, 0.0, 1e6)
    assert hand == pytest.approx(2 * noise.ELECTRON * current / gm ** 2)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def test_fit_recovers_synthetic_spectrum():
    frequency = noise.expected_frequencies()
    density = [4.0e-16 + 8.0e-12 / f for f in frequency]
    white, flicker = fit(frequency, density)
    assert white == pytest.approx(4.0e-16, rel=1e-9)
    assert flicker == pytest.approx(8.0e-12, rel=1e-9)


def test_fit_refuses_a_spectrum_it_does_not_describe():
    frequency = noise.expected_frequencies()
    density = [4.0e-16 * (1 + 0.5 * math.sin(math.log(f))) + 8.0e-12 / f for f in frequency]
    with pytest.raises(NoiseError):
        fit(frequency, density)


def test_finger_sums_in_noise_vectors():
    text = ("let a = onoise.m.xn.xm0n.msky130_fd_pr__nfet_01v8_lvt.id\n"
            "let b = onoise.m.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt")
    expanded = noise.noise_probes(text, ["M0n_0", "M0n_1", "M1n"])
    assert ("(onoise.m.xn.xm0n_0.msky130_fd_pr__nfet_01v8_lvt.id + "
            "onoise.m.xn.xm0n_1.msky130_fd_pr__nfet_01v8_lvt.id)") in expanded
    assert expanded.endswith("onoise.m.xn.xm1n.msky130_fd_pr__nfet_01v8_lvt")


# ---------------------------------------------------------------------------
# Committed table against the hand figure
# ---------------------------------------------------------------------------
TABLE = Path(__file__).resolve().parent.parent / "doc" / "noise_densities.csv"


def table_rows():
    with open(TABLE) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {(row["corner"], row["half"]): row for row in csv.DictReader(lines)}


# The kit's pfet_01v8_lvt takes its thermal noise from its own noise model
# (tnoimod = 1), which gives 0.43 to 0.53 of shot noise at this bias, so the
# ss CSIp half falls outside the factor of 2 (misses:noise_density_hand_ss_pfet).
@pytest.mark.parametrize("corner, half", [
    ("tt", "n"), ("tt", "p"), ("ss", "n"),
    pytest.param("ss", "p", marks=pytest.mark.xfail(strict=True, reason="misses:noise_density_hand_ss_pfet")),
    ("ff", "n"), ("ff", "p")])
def test_committed_density_within_a_factor_of_2_of_the_hand_figure(corner, half):
    row = table_rows()[(corner, half)]
    assert agreement(float(row["s_1mhz_v2_hz"]), float(row["hand_1mhz_v2_hz"]))
