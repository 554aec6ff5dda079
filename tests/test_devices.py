# ---------------------------------------------------------------------------
# test_devices.py   Device drawer parameters and netlist writer
# ---------------------------------------------------------------------------
import pytest

from ligand_timing import netlist
from ligand_timing.devices import Gate, Island, check_mos, draw_island
from ligand_timing.layout import Cell
from ligand_timing.tech import ParameterError, to_nm


# ---------------------------------------------------------------------------
# Refused parameters
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_smallest_sizes_pass(kind):
    assert check_mos(kind, 0.42, 0.35) == (420, 350)


@pytest.mark.parametrize("w, l, message", [
    (0.415, 1.0, "under the 0.42 um minimum"),
    (1.0, 0.345, "under the 0.35 um minimum"),
    (0.422, 1.0, "off the 5 nm grid"),
    (1.0, 1.0001, "off the 5 nm grid"),
    ("wide", 1.0, "not a number"),
])
def test_bad_size_refused(w, l, message):
    with pytest.raises(ParameterError, match=message):
        check_mos("nfet_01v8_lvt", w, l)


def test_finger_under_minimum_refused():
    with pytest.raises(ParameterError, match="finger W = 0.4 um"):
        check_mos("pfet_01v8_lvt", 0.8, 1.0, nf=2)


def test_unknown_device_refused():
    with pytest.raises(ParameterError, match="unknown device 'nfet_01v8'"):
        check_mos("nfet_01v8", 1.0, 1.0)


def test_unknown_kit_refused():
    with pytest.raises(ParameterError, match="unknown kit 'nokit'"):
        check_mos("nfet_01v8_lvt", 1.0, 1.0, kit="nokit")


def test_nothing_drawn_after_refusal():
    cell = Cell("probe", ["d", "g", "s", "b"])
    island = Island("nfet_01v8_lvt", 0.3, ["s", "d"], [Gate("M0", "g", 1.0)])
    with pytest.raises(ParameterError):
        draw_island(cell, island, 0, 0, "b")
    assert cell.shapes == [] and cell.devices == []


def test_columns_must_flank_every_gate():
    with pytest.raises(ParameterError, match="2 gates need 3 columns"):
        Island("nfet_01v8_lvt", 1.0, ["s", "d"], [Gate("M0", "g", 1.0), Gate("M1", "g", 1.0)])


def test_grid():
    assert to_nm(1.005) == 1005
    with pytest.raises(ParameterError):
        to_nm(1.0051)


# ---------------------------------------------------------------------------
# Fingers and netlist
# ---------------------------------------------------------------------------
def test_fingers_are_repeated_devices():
    cell = Cell("probe", ["d", "g", "s", "b"])
    island = Island("pfet_01v8_lvt", 1.0, ["s", "d", "s"], [Gate("M0_0", "g", 1.0), Gate("M0_1", "g", 1.0)])
    draw_island(cell, island, 0, 0, "b")
    text = netlist.subckt(cell)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == ["XM0_0 d g s b sky130_fd_pr__pfet_01v8_lvt W=1 L=1",
                     "XM0_1 s g d b sky130_fd_pr__pfet_01v8_lvt W=1 L=1"]
    assert " m=" not in text.lower()


@pytest.mark.parametrize("axis", ["x", "y"])
def test_pads_on_the_side_asked(axis):
    cell = Cell("probe", ["d", "g", "s", "b"])
    island = Island("pfet_01v8_lvt", 2.0, ["s", "d"], [Gate("M0", "g", 1.0)])
    low = draw_island(cell, island, 0, 0, "b", axis=axis, pads="low")
    high = draw_island(cell, island, 0, 0, "b", axis=axis, pads="high")
    index = 1 if axis == "x" else 0
    assert low.pads[0][index] < low.diff[index] and high.pads[0][index] > high.diff[index + 2]


def test_empty_schematic_refused():
    with pytest.raises(ParameterError, match="no device"):
        netlist.subckt(Cell("empty", ["a"]))


def test_off_grid_shape_refused():
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        Cell("probe", []).rect("met1", 0, 0, 142, 300)


def test_fingers_split_wide_devices():
    from ligand_timing.devices import fingers
    assert [fingers(w) for w in (0.42, 2.0, 2.5, 12.0)] == [1, 1, 2, 6]
    with pytest.raises(ParameterError, match="does not split"):
        fingers(2.005)
