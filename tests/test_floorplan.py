# ---------------------------------------------------------------------------
# test_floorplan.py   Abutted stage, line and pair geometry
# ---------------------------------------------------------------------------
import pytest

from ligand_timing import sizing
from ligand_timing.cells import build_set, line_pair
from ligand_timing.floorplan import (NODE_TAP_ROOM, TAP, VDD_TAP_OFFSET, Floorplan, box_area, gate_area,
                                     stage_gate_area)
from ligand_timing.model import sets
from ligand_timing.rings import LATTICE
from ligand_timing.tech import ParameterError


@pytest.fixture(scope="module")
def cells():
    return build_set()


def rings(cell, layer="tap"):
    return [s for s in cell.shapes if s.layer == layer]


# ---------------------------------------------------------------------------
# Abutment
# ---------------------------------------------------------------------------
def test_neighbours_share_ring_edges():
    plan = Floorplan(sizing.load())
    (csin_n, csin_p), (csip_n, csip_p) = plan.csin_rings(), plan.csip_rings()
    assert csin_n[2] - TAP == csip_n[0] and csin_p[2] - TAP == csip_p[0]
    assert csip_n[2] - TAP == plan.pitch == csip_p[2] - TAP
    assert csin_n[1] == csip_n[1] and csin_n[3] == csip_n[3]


def test_shared_edges_put_their_cuts_in_one_place():
    plan = Floorplan(sizing.load())
    assert plan.pitch % LATTICE == 0 and plan.split_p % LATTICE == 0


def test_nfet_switch_longer_than_the_pfet_refused():
    with pytest.raises(ParameterError, match="switch_nl must not exceed switch_pl"):
        Floorplan(dict(sizing.load(), switch_nl=1.5))


def test_nfet_switch_too_short_for_its_pad_refused():
    with pytest.raises(ParameterError, match="within the met1 space"):
        Floorplan(dict(sizing.load(), switch_nl=0.5))


def test_short_nfet_switch_reached_from_the_pfet_vertical():
    cells = build_set(dict(sizing.load(), switch_nl=0.6, switch_nw=1.2, switch_pl=1.5, switch_pw=3.0))
    plan = cells["delay_line"].params["plan"]
    csin = cells["starved_inverter_n"]
    assert csin.pins["in"].x0 + 145 == plan.x_in
    m1n = next(d for d in csin.devices if d.name == "M1n")
    assert (m1n.w, m1n.l) == (1200, 600)


def test_varactor_wider_than_the_stage_refused():
    with pytest.raises(ParameterError, match="does not fit"):
        Floorplan(dict(sizing.load(), var_w=12.0))


@pytest.mark.parametrize("name", sorted(sets.SETS))
def test_every_study_set_draws(name):
    cells = build_set(sets.sizes_of(name))
    assert set(cells) >= {"delay_line", "line_pair"}


# ---------------------------------------------------------------------------
# Density, held against a worked count
# ---------------------------------------------------------------------------
def test_stage_gate_area_by_hand():
    # tuned38: 3 x 2 x 1 + 2 x 1 + 2 x 1 (CSIn), 6 x 2 x 1 + 2 x 1 + 2 x 1 (CSIp), 3.8 x 1
    assert stage_gate_area(Floorplan(sizing.load())) == pytest.approx(29.8)


def test_line_gate_area_is_nine_stages(cells):
    plan = cells["delay_line"].params["plan"]
    assert gate_area(cells["delay_line"]) == pytest.approx(9 * stage_gate_area(plan))
    assert gate_area(cells["line_pair"]) == pytest.approx(2 * gate_area(cells["delay_line"]))


def test_box_area_by_hand():
    from ligand_timing.layout import Cell
    cell = Cell("probe", [])
    cell.rect("met1", -1000, 0, 2000, 500)
    assert box_area(cell) == pytest.approx(1.5)


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------
def test_pair_under_its_area_budget(cells):
    assert box_area(cells["line_pair"]) <= 3400


def test_outputs_leave_over_equal_wires(cells):
    pins = cells["line_pair"].pins
    plus, minus = pins["outp"], pins["outn"]
    assert (plus.x0, plus.x1, plus.y0, plus.y1) == (minus.x0, minus.x1, -minus.y1, -minus.y0)


def test_clock_on_the_axis_between_the_inputs(cells):
    pins = cells["line_pair"].pins
    centre = {net: (pins[net].y0 + pins[net].y1) // 2 for net in ("clk", "inp", "inn")}
    assert centre["clk"] == 0 and centre["inp"] == -centre["inn"] > 0


def test_lines_cross_connected(cells):
    refs = {ref.name: ref.nets for ref in cells["line_pair"].refs}
    assert refs["plus"]["vcp"] == "inp" and refs["plus"]["vcn"] == "inn"
    assert refs["minus"]["vcp"] == "inn" and refs["minus"]["vcn"] == "inp"
    assert set(line_pair.PORTS) == set(cells["line_pair"].ports)


# ---------------------------------------------------------------------------
# CSIp well tap beside the varactor node strap
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("width", [3.0, 4.2, 6.0, 8.4])
def test_well_tap_clear_of_the_node_strap(width):
    plan = Floorplan(dict(sizing.load(), var_w=width))
    assert abs(plan.vdd_tap_p - plan.node_x) >= NODE_TAP_ROOM


def test_well_tap_stays_put_where_nothing_meets_it():
    plan = Floorplan(sizing.load())
    assert plan.vdd_tap_p == plan.split_p + TAP + VDD_TAP_OFFSET
