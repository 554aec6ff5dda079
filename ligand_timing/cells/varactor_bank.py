# ---------------------------------------------------------------------------
# varactor_bank.py   Nine pMOS varactors in one n-well
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF, Gate, Island, draw_island
from ..floorplan import NODE_BAR, TAP, TRIMMED, Floorplan, inner, strap, track, via_on_strap
from ..layout import Cell
from ..rings import nwell_ring
from ..tech import RULES as R
from .. import sizing

GATES = [f"g{index}" for index in range(TRIMMED + 2)]
NODES = [f"a{index}" for index in range(TRIMMED)]
PORTS = ("vdd", *GATES, *NODES)

# node bar left of the diffusion, clear of the poly end
BAR = NODE_BAR


def node_of(index):
    return NODES[index - 1] if 0 < index <= TRIMMED else "vdd"


def build(sizes=None, plan=None):
    """One varactor under each stage; gate pads where the stage outputs come down."""
    plan = plan or Floorplan(sizes or sizing.load())
    cell = Cell("varactor_bank", list(PORTS))
    cell.params.update(plan.sizes)
    ring = nwell_ring(cell, inner((0, 0, len(GATES) * plan.pitch + TAP, plan.bank_top + TAP)), "vdd")
    rail = ring.rail(cell, "bottom")
    half = R["licon.size"] // 2
    mcon = R["mcon.size"] // 2

    for index, gate in enumerate(GATES):
        node = node_of(index)
        x = index * plan.pitch + plan.var_x
        island = Island("pfet_01v8_lvt", plan.sizes["var_w"], [node, node], [Gate(f"V{index}", gate, plan.sizes["var_l"])])
        drawn = draw_island(cell, island, x, plan.var_y, "vdd", axis="y", pads="high")
        cell.pin(gate, drawn.pad_metal[0])

        # both diffusion edges joined by a bar round the far end
        left, right = x - BAR[0], x - BAR[1]
        low, high = drawn.columns
        for y in (low, high):
            cell.rect("li1", left, y - half, x + 2 * half, y + half, node)
        bottom = ring.centre("bottom") if node == "vdd" else low - half
        cell.rect("li1", left, bottom, right, high + half, node)
        if node == "vdd":
            continue

        # node up or down to its word track
        middle = (left + right) // 2
        cell.rect("mcon", middle - mcon, plan.var_gate_y - mcon, middle + mcon, plan.var_gate_y + mcon)
        word = plan.word_y[index - 1]
        strap(cell, node, middle, min(word, plan.var_gate_y) - STRAP_HALF - 15, max(word, plan.var_gate_y) + STRAP_HALF + 15)
        via_on_strap(cell, middle, word, node)
        cell.pin(node, track(cell, node, word, 0, middle + 160))

    cell.pin("vdd", rail)
    cell.params["ring"] = ring
    return cell
