# ---------------------------------------------------------------------------
# varactor_bank.py   Nine pMOS varactors in one n-well
# ---------------------------------------------------------------------------
from ..rows import Spec, two_row_cell

TRIMMED = 7
GATES = [f"g{index}" for index in range(TRIMMED + 2)]
NODES = [f"a{index}" for index in range(TRIMMED)]
PORTS = ("vdd", *GATES, *NODES)

DEFAULTS = {"var_w": 1.0, "var_l": 1.0}


def build(**params):
    p = {**DEFAULTS, **params}

    # the end varactors are dummies with their node on vdd
    pmos = []
    for index, gate in enumerate(GATES):
        node = NODES[index - 1] if 0 < index <= TRIMMED else "vdd"
        pmos.append(Spec(f"V{index}", "pfet_01v8_lvt", p["var_w"], p["var_l"], d=node, g=gate, s=node))

    # gate tracks lie farthest from the row, so lines that come down to them
    # from outside the cell cross no node or supply strap
    tracks = [*GATES, *NODES, "vdd"]
    cell = two_row_cell("varactor_bank", PORTS, [], pmos, tracks)
    cell.params.update(p)
    return cell
