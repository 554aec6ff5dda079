# ---------------------------------------------------------------------------
# delay_line.py   Dummy-terminated line of nine starved stages
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF
from ..floorplan import TAP, Floorplan, VIA_PAD, strap, track, via_on_strap
from ..layout import Cell
from ..tech import ParameterError
from .. import sizing
from . import starved_inverter_n, starved_inverter_p, varactor_bank

STAGES = len(varactor_bank.GATES)
NODES = varactor_bank.NODES
PORTS = ("vdd", "vss", "in", "out", "vcp", "vcn", *NODES)

# ---------------------------------------------------------------------------
# Left end: risers from the line's tracks down to its bottom edge
# ---------------------------------------------------------------------------
RISER = {"in": -500, "vcp": -960, "vcn": -1420}
LEFT = -1700
BOTTOM = -180
RIGHT = 300


def stage_nets(index):
    """Input, middle and output nets of stage index."""
    before = "in" if index == 0 else f"st{index - 1}"
    after = "out" if index == STAGES - 1 else f"st{index}"
    return before, f"mid{index}", after


def inverters(p):
    """Both inverter cells drawn at one size set."""
    plan = Floorplan(p)
    return starved_inverter_n.build(plan=plan), starved_inverter_p.build(plan=plan)


def build(**params):
    defaults = sizing.load()
    unknown = set(params) - set(defaults)
    if unknown:
        raise ParameterError(f"delay_line: unknown parameters {', '.join(sorted(unknown))}")
    plan = Floorplan({**defaults, **params})
    csin = starved_inverter_n.build(plan=plan)
    csip = starved_inverter_p.build(plan=plan)
    bank = varactor_bank.build(plan=plan)

    line = Cell("delay_line", list(PORTS))
    line.params.update(plan.sizes)
    line.params["plan"] = plan
    lift = plan.bank_top
    pitch = plan.pitch
    end = STAGES * pitch + TAP

    def y(level):
        return lift + level

    # bank and stages
    gate_nets = {gate: stage_nets(index)[2] for index, gate in enumerate(varactor_bank.GATES)}
    line.place(bank, "bank", 0, 0, {"vdd": "vdd", **gate_nets, **{node: node for node in NODES}})
    for index in range(STAGES):
        before, middle, after = stage_nets(index)
        x = index * pitch
        line.place(csin, f"n{index}", x, lift, {"vdd": "vdd", "vss": "vss", "in": before, "out": middle, "bias": "vcn"})
        line.place(csip, f"p{index}", x, lift, {"vdd": "vdd", "vss": "vss", "in": middle, "out": after, "bias": "vcp"})

        # CSIn output across to the CSIp input
        track(line, middle, y(plan.mid_y), x + plan.x_mid_in - VIA_PAD, x + plan.x_mid_out + VIA_PAD)
        via_on_strap(line, x + plan.x_mid_in, y(plan.mid_y), middle)
        via_on_strap(line, x + plan.x_mid_out, y(plan.mid_y), middle)

        # stage output down to its varactor and on to the next input
        x_out = x + plan.x_st
        strap(line, after, x_out, plan.var_gate_y - STRAP_HALF, y(plan.y_p) + STRAP_HALF)
        via_on_strap(line, x_out, y(plan.in_y), after)
        if index < STAGES - 1:
            track(line, after, y(plan.in_y), x_out - VIA_PAD, x + pitch + plan.x_in + VIA_PAD)
            via_on_strap(line, x + pitch + plan.x_in, y(plan.in_y), after)
    out = track(line, "out", y(plan.in_y), (STAGES - 1) * pitch + plan.x_st - VIA_PAD, end + RIGHT)

    # left end
    risers = {"in": y(plan.in_y), "vcp": y(plan.vcp_y), "vcn": y(plan.vcn_y)}
    for net, top in risers.items():
        x = RISER[net]
        line.pin(net, strap(line, net, x, BOTTOM, top + VIA_PAD))
        via_on_strap(line, x, top, net)
    track(line, "in", y(plan.in_y), RISER["in"] - VIA_PAD, plan.x_in + VIA_PAD)
    via_on_strap(line, plan.x_in, y(plan.in_y), "in")
    track(line, "vcp", y(plan.vcp_y), RISER["vcp"] - VIA_PAD, end)
    track(line, "vcn", y(plan.vcn_y), RISER["vcn"] - VIA_PAD, end)
    for node, word in zip(NODES, plan.word_y):
        line.pin(node, track(line, node, word, LEFT, TAP))

    # supplies
    rail = y(plan.n_top + TAP // 2)
    line.pin("vss", line.rect("met1", LEFT, rail - STRAP_HALF, end, rail + STRAP_HALF, "vss"))
    line.pin("vdd", bank.pins["vdd"])
    line.pin("out", out)
    return line
