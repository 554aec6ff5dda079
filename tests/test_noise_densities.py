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


# ---------------------------------------------------------------------------
# Sources of the noise bench
# ---------------------------------------------------------------------------
def test_the_deck_carries_the_sources_of_the_committed_tables():
    sources = noise.bench_sources()
    deck = noise.deck_sources()
    for corner in ("tt", "ss", "ff"):
        assert deck[corner][0] == pytest.approx(sources[corner][0], rel=1e-3)
        assert deck[corner][1] == pytest.approx(sources[corner][1], rel=1e-3)


def write_tables(tmp_path, share="0.75", white_p="4e-16"):
    densities = tmp_path / "densities.csv"
    densities.write_text("# test\ncorner,half,gm_id_per_v,s_white_v2_hz,k_flicker_v2\n"
                         "tt,n,20,2e-16,1e-12\n"
                         f"tt,p,10,{white_p},3e-12\n"
                         "ss,n,20,2e-16,1e-12\nss,p,10,4e-16,3e-12\n"
                         "ff,n,20,2e-16,1e-12\nff,p,10,4e-16,3e-12\n")
    split = tmp_path / "split.csv"
    split.write_text("# test\ncorner,csip_share\n"
                     f"tt_0c_1v00,{share}\ntt_70c_1v00,{share}\nss_0c_1v00,0.75\nff_70c_1v00,0.75\n")
    return densities, split


def test_the_sources_weigh_each_half_by_its_delay_and_gm_id_squared(tmp_path):
    densities, split = write_tables(tmp_path)
    white, flicker = noise.bench_sources(densities, split)["tt"]
    # n: 0.25 x 400 = 100, p: 0.75 x 100 = 75
    assert white == pytest.approx((100 * 2e-16 + 75 * 4e-16) / 175)
    assert flicker == pytest.approx((100 * 1e-12 + 75 * 3e-12) / 175)


def test_the_sources_follow_the_split_in_either_direction(tmp_path):
    densities, split = write_tables(tmp_path, share="0.9")
    more_p = noise.bench_sources(densities, split)["tt"][0]
    densities, split = write_tables(tmp_path, share="0.1")
    more_n = noise.bench_sources(densities, split)["tt"][0]
    assert 2e-16 < more_n < more_p < 4e-16


@pytest.mark.parametrize("share, white_p, message", [("x", "4e-16", "no number"), ("0.75", "nan", "nan")])
def test_garbled_source_tables_fail(tmp_path, share, white_p, message):
    densities, split = write_tables(tmp_path, share=share, white_p=white_p)
    with pytest.raises(NoiseError, match=message):
        noise.bench_sources(densities, split)


def test_a_split_without_a_signed_corner_fails(tmp_path):
    densities, split = write_tables(tmp_path)
    split.write_text("corner,csip_share\ntt_0c_1v00,0.7\ntt_70c_1v00,0.6\nss_0c_1v00,0.75\n")
    with pytest.raises(NoiseError, match="no stage split at ff_70c_1v00"):
        noise.bench_sources(densities, split)


def test_a_deck_without_every_constant_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    deck.write_text("let white = 1e-16\nlet flicker = 1e-12\nlet white = 2e-16\nlet flicker = 2e-12\n")
    with pytest.raises(NoiseError, match="2 white and 2 flicker"):
        noise.deck_sources(deck)


# ---------------------------------------------------------------------------
# Bench against the model and the second method
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, held", [(2 * (1 - 1e-6), True), (2.0, False), (2 * (1 + 1e-6), False)])
def test_two_sigmas_less_than_a_factor_of_2_apart_both_orders(ratio, held):
    assert noise.within_two(0.05 * ratio, 0.05) is held
    assert noise.within_two(0.05, 0.05 * ratio) is held


@pytest.mark.parametrize("sigma", [0.0, -0.05, math.nan, math.inf])
def test_an_unusable_sigma_never_agrees(sigma):
    assert noise.within_two(sigma, 0.05) is False


def bench_run(tmp_path, post="noise_mv = 0.0526\nnoise_error_pct = 11.6\n",
              run="noise_jitter_mv = 5.27e-02\nnoise_gain_ns_mv = 1.89\n"):
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        if post is not None:
            (folder / "post.log").write_text(post)
        (folder / "run.log").write_text(run)
    return tmp_path


def test_bench_figures_come_from_the_post_and_run_logs(tmp_path):
    figures = noise.bench_figures(bench_run(tmp_path))
    assert figures["ss"] == {"noise_mv": 0.0526, "noise_error_pct": 11.6, "noise_jitter_mv": 0.0527,
                             "noise_gain_ns_mv": 1.89}


@pytest.mark.parametrize("post, message", [
    (None, "no post.log"),
    ("noise_mv = 0.05x\nnoise_error_pct = 11\n", "not a number"),
    ("noise_mv = 0.05\nnoise_mv = 0.06\n", "printed twice")])
def test_a_missing_or_garbled_bench_log_fails(tmp_path, post, message):
    with pytest.raises(NoiseError, match=message):
        noise.bench_figures(bench_run(tmp_path, post=post))


def test_a_bench_run_without_the_jitter_fails(tmp_path):
    figures = noise.bench_figures(bench_run(tmp_path, run="noise_gain_ns_mv = 1.89\n"))
    with pytest.raises(NoiseError, match="no noise_jitter_mv at tt"):
        noise.bench_rows(figures)


def committed_bench():
    with open(noise.BENCH_TABLE) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {row["corner"]: row for row in csv.DictReader(lines)}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_jitter_of_the_lines_agrees_with_the_s_curve(corner):
    row = committed_bench()[corner]
    assert noise.within_two(float(row["noise_jitter_mv"]), float(row["noise_mv"]))


def test_the_model_agrees_with_the_bench_at_tt():
    row = committed_bench()["tt"]
    assert noise.within_two(noise.model_sigma("tt") * 1e3, float(row["noise_mv"]))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_bench_source_matches_noise_at_1_mhz(corner):
    # Held Gaussian samples of variance s2 = white / (2 T) have the one-sided
    # density 2 s2 T sinc^2(f T); T is at most 21 ns (ss, a 40th of its line).
    white, flicker = noise.deck_sources()[corner]
    hold = 21e-9
    shape = (math.sin(math.pi * 1e6 * hold) / (math.pi * 1e6 * hold)) ** 2
    source = 2 * (white / (2 * hold)) * hold * shape + flicker / 1e6
    rows = table_rows()
    for half in ("n", "p"):
        assert agreement(source, float(rows[(corner, half)]["s_1mhz_v2_hz"]))
