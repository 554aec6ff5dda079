# ---------------------------------------------------------------------------
# starved_inverter_p.py   Inverter starved from above by a pfet
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF
from ..floorplan import (TAP, Floorplan, draw_strip, gate_track, inner, jumper, pads_of, reach_pad, strap, tie_up)
from ..layout import Cell
from ..rings import nwell_ring, ptap_ring
from .. import sizing

PORTS = ("vdd", "vss", "in", "out", "bias")


def build(sizes=None, plan=None):
    plan = plan or Floorplan(sizes or sizing.load())
    cell = Cell("starved_inverter_p", list(PORTS))
    cell.params.update(plan.sizes)
    nmos, pmos = plan.csip

    # strips and rings
    ndrawn = draw_strip(cell, nmos, plan.csip_n_start, plan.y_n, "vss", metal={"out"})
    pdrawn = draw_strip(cell, pmos, plan.csip_p_start, plan.y_p, "vdd", metal={"out", "head"})
    n_box, p_box = plan.csip_rings()
    nring = ptap_ring(cell, inner(n_box), "vss")
    pring = nwell_ring(cell, inner(p_box), "vdd")
    tie_up(cell, nmos, ndrawn, "vss", nring)
    tie_up(cell, pmos, pdrawn, "vdd", pring)
    jumper(cell, pmos, pdrawn, "head")

    # input to both switch gates, output from both drains
    (n_in,), (p_in,) = pads_of(nmos, ndrawn, "in"), pads_of(pmos, pdrawn, "in")
    in_strap = strap(cell, "in", plan.x_mid_out, p_in[1] - STRAP_HALF, n_in[1] + STRAP_HALF)
    reach_pad(cell, "in", n_in, plan.x_mid_out)
    n_out = ndrawn[-1].straps[len(nmos[-1].columns) - 1]
    p_out = pdrawn[-1].straps[len(pmos[-1].columns) - 1]
    out_strap = strap(cell, "out", plan.x_st, p_out.y0, n_out.y1)

    # ports
    cell.pin("in", in_strap)
    cell.pin("out", out_strap)
    cell.pin("bias", gate_track(cell, pmos, pdrawn, "bias"))
    cell.pin("vss", nring.rail(cell, "top"))
    cell.pin("vdd", pring.tap_off(cell, plan.vdd_tap_p, "bottom"))
    return cell
