# ---------------------------------------------------------------------------
# starved_inverter_n.py   Inverter starved from below by an nfet
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF
from ..floorplan import (Floorplan, draw_strip, gate_track, inner, jumper, pads_of, reach_pad, strap, tie_up)
from ..layout import Cell
from ..rings import nwell_ring, ptap_ring
from .. import sizing

PORTS = ("vdd", "vss", "in", "out", "bias")
VDD_TAP_X = 700


def build(sizes=None, plan=None):
    plan = plan or Floorplan(sizes or sizing.load())
    cell = Cell("starved_inverter_n", list(PORTS))
    cell.params.update(plan.sizes)
    nmos, pmos = plan.csin

    # strips and rings
    ndrawn = draw_strip(cell, nmos, plan.start, plan.y_n, "vss", metal={"out", "tail"})
    pdrawn = draw_strip(cell, pmos, plan.start, plan.y_p, "vdd", metal={"out"})
    n_box, p_box = plan.csin_rings()
    nring = ptap_ring(cell, inner(n_box), "vss")
    pring = nwell_ring(cell, inner(p_box), "vdd")
    tie_up(cell, nmos, ndrawn, "vss", nring)
    tie_up(cell, pmos, pdrawn, "vdd", pring)
    jumper(cell, nmos, ndrawn, "tail")

    # input to both switch gates, output from both drains
    (n_in,), (p_in,) = pads_of(nmos, ndrawn, "in"), pads_of(pmos, pdrawn, "in")
    in_strap = strap(cell, "in", plan.x_in, p_in[1] - STRAP_HALF, n_in[1] + STRAP_HALF)
    reach_pad(cell, "in", n_in, plan.x_in)
    n_out, p_out = ndrawn[0].straps[0], pdrawn[0].straps[0]
    out_strap = strap(cell, "out", plan.x_mid_in, p_out.y0, n_out.y1)

    # ports
    cell.pin("in", in_strap)
    cell.pin("out", out_strap)
    cell.pin("bias", gate_track(cell, nmos, ndrawn, "bias"))
    cell.pin("vss", nring.rail(cell, "top"))
    cell.pin("vdd", pring.tap_off(cell, VDD_TAP_X, "bottom"))
    return cell
