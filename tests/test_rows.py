# ---------------------------------------------------------------------------
# test_rows.py   Channel tracks of the two-row cells
# ---------------------------------------------------------------------------
import pytest

from ligand_timing.cells import delay_line, starved_inverter_n, varactor_bank
from ligand_timing.rows import Spec, two_row_cell
from ligand_timing.tech import ParameterError

NMOS = [Spec("M0", "nfet_01v8_lvt", 1.0, 1.0, d="out", g="in", s="vss")]
PMOS = [Spec("M1", "pfet_01v8_lvt", 1.0, 1.0, d="out", g="in", s="vdd")]
PORTS = ("vdd", "vss", "in", "out")


def test_shared_row_must_not_overlap():
    with pytest.raises(ParameterError, match="overlap in one row"):
        two_row_cell("probe", PORTS, NMOS, PMOS, ["vss", ("in", "out"), "vdd"])


def test_unknown_reach_refused():
    with pytest.raises(ParameterError, match="reach 'up'"):
        two_row_cell("probe", PORTS, NMOS, PMOS, ["vss", "in", "out", "vdd"], reach={"in": "up"})


def test_net_without_track_refused():
    with pytest.raises(ParameterError, match="net out has no track"):
        two_row_cell("probe", PORTS, NMOS, PMOS, ["vss", "in", "vdd"])


def test_low_base_refused():
    with pytest.raises(ParameterError, match="runs into the nMOS row"):
        starved_inverter_n.build(base=0)


def test_reach_sets_track_ends():
    cell = starved_inverter_n.build()
    left, right = cell.params["span"]
    spans = cell.params["spans"]
    assert spans["vdd"] == (left, right)
    assert spans["in"][0] == left and spans["in"][1] < right
    assert spans["out"][1] == right and spans["out"][0] > left
    assert left < spans["tail"][0] and spans["tail"][1] < right


def test_varactors_under_their_drops():
    risers = [10000 + 5000 * index for index in range(9)]
    bank = varactor_bank.build(risers=risers)
    gates = sorted((stub.x, stub.net) for stub in bank.params["stubs"] if stub.net.startswith("g"))
    assert gates == [(x, f"g{index}") for index, x in enumerate(risers)]
    with pytest.raises(ParameterError, match="8 riser positions"):
        varactor_bank.build(risers=risers[:8])


def test_delay_line_refuses_unknown_size():
    with pytest.raises(ParameterError, match="unknown parameters var_width"):
        delay_line.build(var_width=1.0)
