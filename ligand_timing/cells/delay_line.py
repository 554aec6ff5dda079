# ---------------------------------------------------------------------------
# delay_line.py   Dummy-terminated line of nine starved stages
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF
from ..layout import Cell
from ..rows import CHANNEL_MARGIN, TRACK_HALF, TRACK_PITCH, Stub, clashes
from ..tech import RULES as R, ParameterError
from .. import sizing
from . import starved_inverter_n, starved_inverter_p, varactor_bank

STAGES = varactor_bank.TRIMMED + 2
NODES = varactor_bank.NODES
PORTS = ("vdd", "vss", "in", "out", "vcp", "vcn", *NODES)

# ---------------------------------------------------------------------------
# Gap between stage cells
# ---------------------------------------------------------------------------
# Two met1 drops share every gap, 500 nm apart, each 450 nm from a cell edge.
GAP = 1400
NEAR = 450
FAR = 950
PAD = R["via.size"] // 2 + R["via.enclose.end"]
PIN = 400

DEFAULTS = sizing.load()


def stage_nets(index):
    """Input, middle and output nets of stage index."""
    before = "in" if index == 0 else f"st{index - 1}"
    after = "out" if index == STAGES - 1 else f"st{index}"
    return before, f"mid{index}", after


def inverters(p, base=None):
    """Both inverter cells drawn at one size set."""
    switches = {k: p[k] for k in ("switch_nw", "switch_nl", "switch_pw", "switch_pl")}
    n = starved_inverter_n.build(base=base, starve_w=p["starve_nw"], starve_l=p["starve_nl"], **switches)
    q = starved_inverter_p.build(base=base, starve_w=p["starve_pw"], starve_l=p["starve_pl"], **switches)
    return n, q


def build(**params):
    p = {**DEFAULTS, **params}
    unknown = set(p) - set(DEFAULTS)
    if unknown:
        raise ParameterError(f"delay_line: unknown parameters {', '.join(sorted(unknown))}")

    # inverter cells on common tracks
    first = inverters(p)
    base = max(c.params["tracks"]["vss"] for c in first)
    csin, csip = inverters(p, base)
    rows_n, rows_p = csin.params["tracks"], csip.params["tracks"]
    for supply in ("vss", "vdd"):
        if rows_n[supply] != rows_p[supply]:
            raise ParameterError(f"delay_line: the {supply} tracks of the two inverters differ in height")

    line = Cell("delay_line", list(PORTS))
    line.params.update(p)

    def track(net, y, x0, x1):
        return line.rect("met2", x0, y - TRACK_HALF, x1, y + TRACK_HALF, net)

    def via(x, y):
        half = R["via.size"] // 2
        line.rect("via", x - half, y - half, x + half, y + half)

    def drop(net, x, top, bottom):
        line.rect("met1", x - STRAP_HALF, bottom - PAD, x + STRAP_HALF, top + PAD, net)
        via(x, top)
        via(x, bottom)

    # stage cells with a gap before each
    cursor = GAP
    gaps = []
    for index in range(STAGES):
        before, middle, after = stage_nets(index)
        for cell, nets in ((csin, {"in": before, "out": middle, "bias": "vcn"}),
                           (csip, {"in": middle, "out": after, "bias": "vcp"})):
            left, right = cell.params["span"]
            dx = cursor - left
            line.place(cell, f"{cell.name[-1]}{index}", dx, 0, {"vdd": "vdd", "vss": "vss", **nets})
            gaps.append(cursor - GAP)
            cursor = dx + right + GAP
    gaps.append(cursor - GAP)
    floor = min(c.params["floor"] for c in (csin, csip))

    # varactors right under the drops of their stage outputs
    output_x = [gaps[2 * index + 2] + NEAR for index in range(STAGES)]
    bank = varactor_bank.build(risers=output_x, var_w=p["var_w"], var_l=p["var_l"])

    # bias and varactor tracks below the row
    vcn_y = floor - CHANNEL_MARGIN
    vcp_y = vcn_y - TRACK_PITCH
    gate_top = vcp_y - TRACK_PITCH
    bank_tracks = bank.params["tracks"]
    bank_dy = gate_top + bank_tracks["g0"]
    gate_y = {net: bank_dy - y for net, y in bank_tracks.items()}

    # supplies through every gap
    for edge in gaps:
        for y, net in ((rows_n["vss"], "vss"), (rows_n["vdd"], "vdd")):
            track(net, y, edge, edge + GAP)

    # gap drops; each gap i sits left of cell i
    drops = []
    for index in range(STAGES):
        before, middle, after = stage_nets(index)
        west = gaps[2 * index]
        centre = gaps[2 * index + 1]
        east = gaps[2 * index + 2]

        # bias of the CSIn cell
        x = west + FAR
        track("vcn", rows_n["bias"], x - PAD, west + GAP)
        drop("vcn", x, rows_n["bias"], vcn_y)
        drops.append(Stub("vcn", x, vcn_y - PAD, rows_n["bias"] + PAD))

        # CSIn output across to the CSIp input
        x = centre + NEAR
        track(middle, rows_n["out"], centre, x + PAD)
        track(middle, rows_p["in"], x - PAD, centre + GAP)
        drop(middle, x, rows_n["out"], rows_p["in"])

        # bias of the CSIp cell
        x = centre + FAR
        track("vcp", rows_p["bias"], x - PAD, centre + GAP)
        drop("vcp", x, rows_p["bias"], vcp_y)
        drops.append(Stub("vcp", x, vcp_y - PAD, rows_p["bias"] + PAD))

        # stage output to the next input and down to its varactor gate
        x = output_x[index]
        last = index == STAGES - 1
        top = rows_p["out"] if last else max(rows_p["out"], rows_n["in"])
        track(after, rows_p["out"], east, x + PAD)
        via(x, rows_p["out"])
        if not last:
            track(after, rows_n["in"], x - PAD, east + GAP)
            via(x, rows_n["in"])
        line.rect("met1", x - STRAP_HALF, gate_y[f"g{index}"], x + STRAP_HALF, top + PAD, after)
        drops.append(Stub(after, x, gate_y[f"g{index}"] - PAD, top + PAD))

    # vdd down to the bank at the left end
    vdd_x = gaps[0] + NEAR
    track("vdd", rows_n["vdd"], vdd_x - PAD, gaps[0] + GAP)
    drop("vdd", vdd_x, rows_n["vdd"], gate_y["vdd"])

    # bank below, its gate risers meeting the drops
    gate_net = {f"g{i}": stage_nets(i)[2] for i in range(STAGES)}
    straps = [Stub(gate_net.get(t.net, t.net), t.x, bank_dy - t.y1, bank_dy - t.y0) for t in bank.params["stubs"]]
    vdd_drop = Stub("vdd", vdd_x, gate_y["vdd"] - PAD, rows_n["vdd"] + PAD)
    if clashes(drops + [vdd_drop], straps):
        raise ParameterError("delay_line: a varactor strap meets a drop from the row")
    line.place(bank, "bank", 0, bank_dy, {"vdd": "vdd", **gate_net, **{a: a for a in NODES}}, mirror=True)
    bank_left, bank_right = bank.params["span"]
    track("vdd", gate_y["vdd"], vdd_x - PAD, bank_left)
    ends = (gaps[0], gaps[-1] + GAP)
    track("vcn", vcn_y, ends[0], ends[1])
    track("vcp", vcp_y, ends[0], ends[1])

    # ports
    n_left = gaps[0] + GAP
    line.pin("vss", track("vss", rows_n["vss"], n_left, n_left + PIN))
    line.pin("vdd", track("vdd", rows_n["vdd"], n_left, n_left + PIN))
    line.pin("in", track("in", rows_n["in"], n_left, n_left + PIN))
    line.pin("out", track("out", rows_p["out"], gaps[-1] - PIN, gaps[-1]))
    line.pin("vcn", track("vcn", vcn_y, ends[0], ends[0] + PIN))
    line.pin("vcp", track("vcp", vcp_y, ends[0], ends[0] + PIN))
    for node in NODES:
        low, high = bank.params["spans"][node]
        line.pin(node, track(node, gate_y[node], low, high))
    return line
