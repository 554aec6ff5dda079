# ---------------------------------------------------------------------------
# test_input_cap.py   Hand estimate of the input capacitance
# ---------------------------------------------------------------------------
import pytest

from ligand_timing import input_cap
from ligand_timing.input_cap import InputCapError, bench_figures, gate_capacitance, within, wiring_capacitance

NETLIST = """* octd_comparator, extracted by Magic
.subckt octd_comparator vdd vss clk inp inn
X0 head inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
Cw0 inp vss 2e-15
Cw1 vdd inp 1.5f
Cw2 inn vss 4e-15
.ends octd_comparator
"""

LOG = """input bench at 37 C, largest step 4E-08 s
cin_inp_reset_ff = 8.0e+02
cin_inp_hold_ff = 8.2e+02
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "octd_comparator.spice"
    path.write_text(NETLIST)
    return path


@pytest.fixture
def log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    return path


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------
def test_gate_sum_by_hand():
    sizes = {"starve_pw": 2.0, "starve_pl": 1.0, "starve_nw": 1.0, "starve_nl": 0.5}
    pfet = 2.0 * 1.0 * 8.16 * 0.5 + 2 * 2.0 * 0.020
    nfet = 1.0 * 0.5 * 8.32 * 0.5 + 2 * 1.0 * 0.239
    assert gate_capacitance(sizes, stages=3, fraction=0.5) == pytest.approx(3 * (pfet + nfet))


def test_full_oxide_of_the_chosen_sizes():
    sizes = {"starve_pw": 12.0, "starve_pl": 1.0, "starve_nw": 6.0, "starve_nl": 1.0}
    overlaps = 9 * (2 * 12.0 * 0.020 + 2 * 6.0 * 0.239)
    assert gate_capacitance(sizes, fraction=1.0) == pytest.approx(9 * (12.0 * 8.16 + 6.0 * 8.32) + overlaps)


# ---------------------------------------------------------------------------
# Factor of two
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("hand, bench", [(100.0, 199.9), (199.9, 100.0)])
def test_just_inside_the_factor(hand, bench):
    assert within(hand, bench)


@pytest.mark.parametrize("hand, bench", [(100.0, 200.0), (200.0, 100.0), (100.0, 200.1), (200.1, 100.0)])
def test_at_or_outside_the_factor(hand, bench):
    assert not within(hand, bench)


def test_non_positive_capacitance_raises():
    with pytest.raises(InputCapError):
        within(0.0, 100.0)


# ---------------------------------------------------------------------------
# Extracted wiring
# ---------------------------------------------------------------------------
def test_wiring_sums_every_capacitor_on_the_net(netlist):
    assert wiring_capacitance(netlist) == pytest.approx(3.5)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputCapError):
        wiring_capacitance(tmp_path / "absent.spice")


@pytest.mark.parametrize("broken", [
    NETLIST.replace("2e-15", "two"),
    NETLIST.replace("Cw1 vdd inp 1.5f", "Cw1 vdd inp"),
    NETLIST.replace("octd_comparator vdd", "line_pair vdd"),
    "\x00\x17garbage\n",
])
def test_garbled_netlist_fails(tmp_path, broken):
    path = tmp_path / "octd_comparator.spice"
    path.write_text(broken)
    with pytest.raises(InputCapError):
        wiring_capacitance(path)


def test_net_without_capacitors_fails(netlist):
    with pytest.raises(InputCapError):
        wiring_capacitance(netlist, net="clk")


# ---------------------------------------------------------------------------
# Bench log and command
# ---------------------------------------------------------------------------
def test_bench_figures_are_read(log):
    assert bench_figures(log) == {"cin_inp_reset_ff": 800.0, "cin_inp_hold_ff": 820.0}


@pytest.mark.parametrize("broken", [LOG + "Error: a line output did not cross VDD/2\n",
                                    LOG.replace("cin_inp_hold_ff", "cin_inn_hold_ff"),
                                    LOG.replace("8.2e+02", "nan?")])
def test_void_or_short_log_fails(tmp_path, broken):
    path = tmp_path / "run.log"
    path.write_text(broken)
    with pytest.raises(InputCapError):
        bench_figures(path)


def test_command_fails_on_a_missing_netlist(tmp_path, log):
    assert input_cap.main(["--netlist", str(tmp_path / "absent.spice"), "--log", str(log)]) != 0


def test_command_fails_on_a_missing_log(tmp_path, netlist):
    assert input_cap.main(["--netlist", str(netlist), "--log", str(tmp_path / "absent.log")]) != 0


def test_command_fails_outside_the_factor(tmp_path, netlist):
    path = tmp_path / "run.log"
    path.write_text("cin_inp_reset_ff = 5.0e+03\ncin_inp_hold_ff = 5.0e+03\n")
    assert input_cap.main(["--netlist", str(netlist), "--log", str(path)]) == 1


def test_command_passes_inside_the_factor(tmp_path, netlist):
    path = tmp_path / "run.log"
    hand = gate_capacitance(input_cap.sizing.load()) + 3.5
    path.write_text(f"cin_inp_reset_ff = {1.5 * hand}\ncin_inp_hold_ff = {hand / 1.5}\n")
    assert input_cap.main(["--netlist", str(netlist), "--log", str(path)]) == 0
