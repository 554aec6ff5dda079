# ---------------------------------------------------------------------------
# test_leakage.py   Leakage breakdown and single-device check
# ---------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import pytest

from ligand_timing import leakage
from ligand_timing.leakage import (Device, LeakageError, by_group, check_agreement, group_of, largest, parse_corner,
                                   parse_device, parse_leakage, parse_starving, probe_files, schematic_devices,
                                   square_law)

CASES    = Path(__file__).parent / "cases"
STACK    = CASES / "leakage_stack.txt"
STARVING = CASES / "starving_tt_0c_1v00.txt"
PFET     = "sky130_fd_pr__pfet_01v8_lvt"
NFET     = "sky130_fd_pr__nfet_01v8_lvt"
DEVICES  = [Device("xdut.xpair.xplus.xp0.xm0p_0", PFET, "vdd", "inp", "xdut.xpair.xplus.xp0.head", "vdd"),
            Device("xdut.xpair.xplus.xp0.xm1p", PFET, "xdut.xpair.xplus.st0", "xdut.xpair.xplus.mid0",
                   "xdut.xpair.xplus.xp0.head", "vdd"),
            Device("xdut.xpair.xplus.xp0.xm2n", NFET, "xdut.xpair.xplus.st0", "xdut.xpair.xplus.mid0", "vss", "vss"),
            Device("xdut.xdetector.xupper.xbuf_p", PFET, "xdut.xdetector.xupper.qn", "xdut.xdetector.q", "vdd",
                   "vdd"),
            Device("xdut.xpair.xplus.xn1.xm2p", PFET, "vdd", "xdut.xpair.xplus.st0", "xdut.xpair.xplus.mid1", "vdd")]


@pytest.fixture
def stack():
    return STACK.read_text()


def committed(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
def test_corner_names():
    assert parse_corner("fs_70c_1v00") == ("fs", 70.0, 1.0)
    assert parse_corner("ff_70c_1v05") == ("ff", 70.0, 1.05)


@pytest.mark.parametrize("name", ["fs_70c_1v0", "fs_70_1v00", "xx_70c_1v00", "fs_70c_1v00_rc", ""])
def test_garbled_corner_raises(name):
    with pytest.raises(LeakageError):
        parse_corner(name)


# ---------------------------------------------------------------------------
# Grouping
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("path, polarity, group", [
    ("xdut.xpair.xplus.xp3.xm0p_5", "p", "M0p"),
    ("xdut.xpair.xminus.xn8.xm1n", "n", "M1n"),
    ("xdut.xpair.xminus.xn0.xm2p", "p", "M2p"),
    ("xdut.xpair.xplus.xbank.xv4", "p", "varactor"),
    ("xdut.xdetector.xlower.xarb_pf", "p", "detector pfet"),
    ("xdut.xdetector.xlower.xdrv_n", "n", "detector nfet"),
])
def test_groups(path, polarity, group):
    assert group_of(path, polarity) == group


def test_unknown_role_and_wrong_polarity_raise():
    with pytest.raises(LeakageError, match="no device role"):
        group_of("xdut.xpair.xplus.xp3.xm7p", "p")
    with pytest.raises(LeakageError, match="named as an p"):
        group_of("xdut.xpair.xplus.xp3.xm1p", "n")


def test_schematic_holds_every_role():
    devices = schematic_devices()
    found = leakage.counts(devices)
    assert found == {"M0p": 108, "M1p": 18, "M2p": 18, "M0n": 54, "M1n": 18, "M2n": 18, "varactor": 18,
                     "detector pfet": 16, "detector nfet": 16}
    saves, probes = probe_files(devices)
    assert saves.count("[id]") == len(devices) == probes.count("echo \"leakage device")


# ---------------------------------------------------------------------------
# Leakage output
# ---------------------------------------------------------------------------
def test_stack_breakdown(stack):
    states = parse_leakage(stack, DEVICES)
    reset = by_group(DEVICES, states["reset"], 1.0)
    hold = by_group(DEVICES, states["hold"], 1.0)

    # the off device of the stack takes its current, counted once, and M2p,
    # drawn with its drain on vdd, counts as positive
    assert reset["M1p"] == pytest.approx(2.0e-9, rel=1e-3)
    assert reset["M0p"] + reset["M2n"] < 1e-12
    assert hold["M2n"] == pytest.approx(0.5e-9, rel=1e-3)
    assert hold["M2p"] == pytest.approx(0.7e-9, rel=1e-3)
    assert sum(reset.values()) == pytest.approx(states["reset"].supply, rel=1e-3)
    assert sum(hold.values()) == pytest.approx(states["hold"].supply, rel=1e-3)
    assert largest(reset) == "M1p"
    assert largest(hold) == "M2p"


@pytest.mark.parametrize("groups, expected", [
    ({"M1p": 2e-9, "detector pfet": 1e-9}, "M1p"),
    ({"detector pfet": 1e-9, "M1p": 2e-9}, "M1p"),
    ({"M1p": 1e-9, "detector pfet": 2e-9}, "detector pfet"),
    ({"detector pfet": 2e-9, "M1p": 1e-9}, "detector pfet"),
])
def test_largest_in_both_orders(groups, expected):
    assert largest(groups) == expected


def test_no_groups_raises():
    with pytest.raises(LeakageError):
        largest({})


@pytest.mark.parametrize("old, new", [
    ("leakage device 2 5.0E-10 2.0E-09\n", ""),
    ("leakage node 4 0.9998 1.0E-04", "leakage node 4 0.9998"),
    ("leakage device 1 5.0E-10 2.0E-09", "leakage device 1 5.0E-10 2.0E-0x"),
    ("leakage device 3 1.0E-12 1.0E-09", "leakage device 2 1.0E-12 1.0E-09"),
    ("leakage supply reset 3.0E-09 3.0E-09\n", ""),
    ("leakage supply reset 3.0E-09 3.0E-09", "leakage supply reset 3.0E-09 -3.0E-09"),
    ("leakage detector 1 3.89138E-05\n", ""),
    ("leakage end\n", ""),
    ("plus_cross          =  1.100092e-06", "Error: measure plus_cross failed"),
])
def test_garbled_leakage_raises(stack, old, new):
    assert old in stack
    with pytest.raises(LeakageError):
        parse_leakage(stack.replace(old, new), DEVICES)


@pytest.mark.parametrize("first, settled", [("3.029E-09", True), ("3.031E-09", False)])
def test_settling_limit(stack, first, settled):
    text = stack.replace("leakage supply reset 3.0E-09 3.0E-09", f"leakage supply reset {first} 3.0E-09")
    if settled:
        parse_leakage(text, DEVICES)
    else:
        with pytest.raises(LeakageError, match="not settled"):
            parse_leakage(text, DEVICES)


@pytest.mark.parametrize("outb, decided", [(0.099, True), (0.101, False)])
def test_detector_limit(stack, outb, decided):
    text = stack.replace("leakage detector 1 3.89138E-05", f"leakage detector 1 {outb}")
    if decided:
        parse_leakage(text, DEVICES)
    else:
        with pytest.raises(LeakageError, match="did not decide"):
            parse_leakage(text, DEVICES)


def test_conversion_past_the_nudge_raises(stack):
    text = stack.replace("leakage cross 1.10009E-06 1.09882E-06 7E-06", "leakage cross 1.10009E-06 7.01E-06 7E-06")
    with pytest.raises(LeakageError, match="past the nudge"):
        parse_leakage(text, DEVICES)


# ---------------------------------------------------------------------------
# Single-device output
# ---------------------------------------------------------------------------
def test_device_output():
    fs = parse_device((CASES / "leakage_device_fs.txt").read_text())
    assert fs["pfet"]["off"] == pytest.approx(8.05588e-09)
    assert fs["pfet"]["on"] == pytest.approx(3.7732e-06)
    assert fs["nfet"]["vth"] == pytest.approx(0.483748)


def test_fs_is_fast_pfet_slow_nfet():
    fs = parse_device((CASES / "leakage_device_fs.txt").read_text())
    tt = parse_device((CASES / "leakage_device_tt.txt").read_text())
    assert fs["pfet"]["on"] > 2 * tt["pfet"]["on"]
    assert fs["nfet"]["on"] < 0.7 * tt["nfet"]["on"]


def test_on_current_against_square_law():
    # At fs the pfet is 0.33 V over threshold at |VGS| = 0.5 V, so the square
    # law holds there. At tt it is in moderate inversion and reads 20 % low.
    fs = parse_device((CASES / "leakage_device_fs.txt").read_text())
    assert square_law(fs["pfet"]) == pytest.approx(fs["pfet"]["on"], rel=0.1)


@pytest.mark.parametrize("old, new", [
    ("device pfet off 8.05588E-09\n", ""),
    ("device pfet on 3.7732E-06 2.3297E-05 0.169919", "device pfet on 3.7732E-06 2.3297E-05"),
    ("device nfet on 7.6551E-07", "device nfet on 7.6551E-0x"),
    ("device nfet off 5.4267E-12", "device nfet off 0"),
    ("device end\n", ""),
])
def test_garbled_device_output_raises(old, new):
    text = (CASES / "leakage_device_fs.txt").read_text()
    assert old in text
    with pytest.raises(LeakageError):
        parse_device(text.replace(old, new))


# ---------------------------------------------------------------------------
# Starving fets
# ---------------------------------------------------------------------------
def test_starving_output():
    figures = parse_starving(STARVING.read_text())
    nfet, pfet = figures["nfet"], figures["pfet"]
    assert nfet["gm_id"] == pytest.approx(4.20128e-05 / 1.86108e-06)
    assert nfet["swept"] == pytest.approx(math.log(2.08155e-06 / 1.66115e-06) / 0.01)
    assert pfet["id"] == pytest.approx(8.63313e-07)
    assert pfet["vth"] == pytest.approx(0.52159)
    check_agreement({"tt_0c_1v00": figures})


@pytest.mark.parametrize("old, new", [
    ("starving nfet op 1.86108E-06 4.20128E-05 0.506019\n", ""),
    ("starving pfet down 7.915E-07\n", ""),
    ("starving nudge 0.005\n", ""),
    ("starving nfet up 2.08155E-06", "starving nfet up 2.08155E-0x"),
    ("starving pfet op 8.63313E-07 1.49496E-05 0.52159", "starving pfet op 8.63313E-07 1.49496E-05"),
    ("starving pfet up 9.41078E-07", "starving pfet up 7.0E-07"),
    ("starving end\n", ""),
])
def test_garbled_starving_output_raises(old, new):
    text = STARVING.read_text()
    assert old in text
    with pytest.raises(LeakageError):
        parse_starving(text.replace(old, new))


@pytest.mark.parametrize("first, second, agrees", [
    (20.0, 20.98, True),
    (20.98, 20.0, True),
    (20.0, 21.02, False),
    (21.02, 20.0, False),
])
def test_agreement_limit(first, second, agrees):
    figures = {"sf_70c_1v00": {"pfet": {"gm_id": first, "swept": second}}}
    if agrees:
        check_agreement(figures)
    else:
        with pytest.raises(LeakageError, match="sf_70c_1v00 pfet"):
            check_agreement(figures)


def test_committed_gm_id_in_weak_inversion():
    # gm/Id = 1/(n UT) in weak inversion, with n from 1.2 to 1.8 and UT =
    # 23.5 mV at 0 C. A factor of 2 or a wrong unit lands outside.
    rows = committed(leakage.STARVING_CSV)
    assert len(rows) == 60
    found = [r for r in rows if (r["corner"], r["device"]) == ("ss_0c_0v95", "nfet")]
    assert len(found) == 1
    thermal = 0.0235
    assert 1 / (1.8 * thermal) < float(found[0]["gm_id_per_v"]) < 1 / (1.2 * thermal)
    for row in rows:
        assert leakage.mismatch(float(row["gm_id_per_v"]), float(row["gm_id_difference_per_v"])) < leakage.AGREEMENT


# ---------------------------------------------------------------------------
# Committed tables
# ---------------------------------------------------------------------------
def test_committed_tables_agree():
    devices = {(r["process"], r["device"]): r for r in committed(leakage.DEVICES_CSV)}
    rows = committed(leakage.LEAKAGE_CSV)

    def current(corner, netlist, state, group):
        found = [r for r in rows if (r["corner"], r["netlist"], r["state"], r["group"]) == (corner, netlist, state, group)]
        assert len(found) == 1
        return float(found[0]["current_na"])

    # 18 off M1p in reset against one off pfet of the single-device run
    single = float(devices[("fs", "pfet")]["off_na"])
    assert current("fs_70c_1v00", "schematic", "reset", "M1p") == pytest.approx(18 * single, rel=0.05)

    for corner in leakage.BREAKDOWN:
        for state in ("reset", "hold", "average"):
            summed = current(corner, "schematic", state, "devices summed")
            assert current(corner, "extracted", state, "supply") == pytest.approx(summed, rel=0.01)

    for process, fast, slow in (("fs", "pfet", "nfet"), ("sf", "nfet", "pfet")):
        assert float(devices[(process, fast)]["on_vs_tt"]) > 1.5
        assert float(devices[(process, slow)]["on_vs_tt"]) < 0.7
