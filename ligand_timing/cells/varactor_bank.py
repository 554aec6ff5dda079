# ---------------------------------------------------------------------------
# varactor_bank.py   Nine pMOS varactors in one n-well
# ---------------------------------------------------------------------------
from ..devices import RISER_X
from ..rows import Spec, two_row_cell
from ..tech import ParameterError
from .. import sizing

TRIMMED = 7
GATES = [f"g{index}" for index in range(TRIMMED + 2)]
NODES = [f"a{index}" for index in range(TRIMMED)]
PORTS = ("vdd", *GATES, *NODES)

SIZES = sizing.load()
DEFAULTS = {"var_w": SIZES["var_w"], "var_l": SIZES["var_l"]}


def build(risers=None, **params):
    """risers, where given, puts each gate riser at that x (nm) under its stage."""
    p = {**DEFAULTS, **params}
    if risers is not None and len(risers) != len(GATES):
        raise ParameterError(f"varactor_bank: {len(risers)} riser positions for {len(GATES)} varactors")

    # the end varactors are dummies with their node on vdd
    pmos = []
    for index, gate in enumerate(GATES):
        node = NODES[index - 1] if 0 < index <= TRIMMED else "vdd"
        x = None if risers is None else risers[index] - RISER_X
        pmos.append(Spec(f"V{index}", "pfet_01v8_lvt", p["var_w"], p["var_l"], d=node, g=gate, s=node, x=x))

    # gate row farthest from the varactors, so that lines coming down to it
    # from outside the cell cross no node or supply strap
    tracks = [tuple(GATES), tuple(NODES), "vdd"]
    reach = {net: "local" for net in (*GATES, *NODES)}
    cell = two_row_cell("varactor_bank", PORTS, [], pmos, tracks, reach=reach)
    cell.params.update(p)
    return cell
