# ---------------------------------------------------------------------------
# test_device_sizes.py   Every drawn size through an operating point
# ---------------------------------------------------------------------------
import pytest

from ligand_timing.cells import build_set
from ligand_timing.checks import device_sizes
from ligand_timing.corners import corners

PFET = "sky130_fd_pr__pfet_01v8_lvt"


@pytest.fixture(scope="module")
def sizes():
    return device_sizes.sizes_of(build_set().values())


def test_sizes_are_collected(sizes):
    assert (PFET, 2000, 1000) in sizes
    assert all(w >= 420 and l >= 350 for _, w, l in sizes)


@pytest.mark.slow
@pytest.mark.parametrize("corner", sorted(corners()))
def test_every_size_runs(sizes, corner):
    assert device_sizes.check(sizes, [corner]) == []


@pytest.mark.slow
def test_known_model_abort_is_caught():
    # the kit's pfet_01v8_lvt bin at W = 0.55 um stops every ff run
    process, vdd, temp = corners()["ff"]
    failures = device_sizes.run_corner([(PFET, 550, 1000)], "ff", process, vdd, temp)
    assert any("not positive" in failure for failure in failures)


def test_no_size_is_no_pass():
    assert device_sizes.run_corner([], "tt", "tt", 1.0, 37) != []


def test_unknown_corner_fails(capsys):
    assert device_sizes.main(["--corner", "typo"]) != 0
    assert "typo" in capsys.readouterr().out
    assert any("typo" in failure for failure in device_sizes.check([(PFET, 2000, 1000)], ["typo"]))


def test_garbled_limits_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(Exception):
        corners(path)
    path.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="names no corner"):
        corners(path)
