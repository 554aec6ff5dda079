# ---------------------------------------------------------------------------
# devices.py   MOS drawing core, contacts and device wrappers
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .layout import DeviceLine
from .tech import DEVICES, GRID, RULES as R, ParameterError, check_kit, device, snap_down, to_nm

SD_LENGTH = R["licon.size"] + 2 * R["licon.space.gate"]
STRAP_HALF = R["mcon.size"] // 2 + R["met1.enclose.mcon.end"]

# A gate pad sits on the gate's own poly, just past the diffusion edge and
# far enough from p+ diffusion for the poly contact rule.
PAD_OFFSET = 320
PAD_REACH = PAD_OFFSET + R["licon.size"] // 2 + R["licon.enclose.poly.end"]
PAD_LI_HALF = R["licon.size"] // 2 + R["li1.enclose.licon.end"] + 10


@dataclass
class Gate:
    name: str
    net: str
    l: float


@dataclass
class Island:
    """One diffusion holding a run of gates of equal width, in um."""
    kind: str
    w: float
    columns: list
    gates: list

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1:
            raise ParameterError(f"{self.kind}: {len(self.gates)} gates need {len(self.gates) + 1} columns")

    @property
    def length(self):
        return len(self.columns) * SD_LENGTH + sum(to_nm(gate.l, "L") for gate in self.gates)


@dataclass
class Drawn:
    """Where an island landed, in the cell's frame."""
    columns: list
    gates: list
    pads: list
    pad_metal: list
    straps: dict
    diff: tuple


# ---------------------------------------------------------------------------
# Parameter check
# ---------------------------------------------------------------------------
def check_mos(kind, w, l, nf=1, kit="sky130"):
    """Returns (w, l) in nm per finger, or raises before anything is drawn."""
    check_kit(kit)
    table = device(kind)
    if not isinstance(nf, int) or nf < 1:
        raise ParameterError(f"{kind}: fingers = {nf!r} must be a whole number of 1 or more")
    w_nm = to_nm(w, "W")
    l_nm = to_nm(l, "L")
    if w_nm % nf or (w_nm // nf) % GRID:
        raise ParameterError(f"{kind}: W = {w} um does not split into {nf} fingers on the {GRID} nm grid")
    finger = w_nm // nf
    if finger < table["wmin"]:
        raise ParameterError(f"{kind}: finger W = {finger / 1000} um is under the {table['wmin'] / 1000} um minimum")
    if l_nm < table["lmin"]:
        raise ParameterError(f"{kind}: L = {l} um is under the {table['lmin'] / 1000} um minimum")
    return finger, l_nm


def fingers(w, widest=2.0):
    """Fewest fingers that keep each one at most widest um wide and on the grid."""
    w_nm, widest_nm = to_nm(w, "W"), to_nm(widest, "widest finger")
    narrowest = min(table["wmin"] for table in DEVICES.values())
    for count in range(1, w_nm // narrowest + 1):
        if w_nm % count == 0 and (w_nm // count) % GRID == 0 and w_nm // count <= widest_nm:
            return count
    raise ParameterError(f"W = {w} um does not split into fingers of {widest} um or less")


# ---------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------
def cut_row(start, stop, size, space, margin):
    """Centres of as many cuts as fit between start and stop."""
    room = stop - start - 2 * margin
    count = max(1, (room + space) // (size + space))
    span = count * size + (count - 1) * space
    if span > stop - start:
        raise ParameterError(f"no room for a {size} nm cut in {stop - start} nm")
    first = start + snap_down((stop - start - span) // 2) + size // 2
    return [first + i * (size + space) for i in range(count)]


def via_stack(cell, x, y, net):
    """One via between met1 and met2, both enclosed by the end rule."""
    half = R["via.size"] // 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    edge = half + R["via.enclose.end"]
    cell.rect("met1", x - edge, y - edge, x + edge, y + edge, net)
    cell.rect("met2", x - edge, y - edge, x + edge, y + edge, net)




def via(cell, x, y):
    """A bare via cut; the strap and the track around it give the enclosure."""
    half = R["via.size"] // 2
    cell.rect("via", x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------------------
# Islands
# ---------------------------------------------------------------------------
def draw_island(cell, island, x, y, body, axis="x", pads="low", metal=(), kit="sky130"):
    """Draws the island with its diffusion corner at (x, y).

    Along axis run the columns and gates in order. Every gate gets a contact
    pad on its own poly, below the diffusion (pads="low") or above it
    ("high"), in the frame where axis points right. Columns whose net is in
    metal get mcons and a met1 strap.
    """
    table = device(island.kind)
    w_nm = to_nm(island.w, "W")
    for gate in island.gates:
        check_mos(island.kind, island.w, gate.l, kit=kit)

    def box(layer, u0, v0, u1, v1, net=None):
        if axis == "x":
            return cell.rect(layer, x + u0, y + v0, x + u1, y + v1, net)
        return cell.rect(layer, x + v0, y + u0, x + v1, y + u1, net)

    def centre(u, v):
        return (x + u, y + v) if axis == "x" else (x + v, y + u)

    length = island.length
    implant = "nsdm" if table["well"] == "p" else "psdm"
    grow = R["sdm.enclose.diff"]
    box("diff", 0, 0, length, w_nm)
    box(implant, -grow, -grow, length + grow, w_nm + grow)
    grow = R["lvtn.enclose.gate"]
    box("lvtn", -grow, -grow, length + grow, w_nm + grow)

    # column contacts
    half = R["licon.size"] // 2
    mcon = R["mcon.size"] // 2
    licons = cut_row(0, w_nm, R["licon.size"], R["licon.space"], R["licon.enclose.diff"])
    li_low = licons[0] - half - R["li1.enclose.licon.end"]
    li_high = licons[-1] + half + R["li1.enclose.licon.end"]
    columns, gates, centres, pad_metal, straps = [], [], [], [], {}
    u = 0
    for index, net in enumerate(island.columns):
        middle = u + SD_LENGTH // 2
        for v in licons:
            box("licon", middle - half, v - half, middle + half, v + half)
        box("li1", middle - half, li_low, middle + half, li_high, net)
        if net in metal:
            cuts = cut_row(li_low, li_high, R["mcon.size"], R["mcon.space"], 0)
            for v in cuts:
                box("mcon", middle - mcon, v - mcon, middle + mcon, v + mcon)
            end = mcon + R["met1.enclose.mcon.end"]
            straps[index] = box("met1", middle - STRAP_HALF, cuts[0] - end, middle + STRAP_HALF, cuts[-1] + end, net)
        columns.append(middle)
        u += SD_LENGTH
        if index == len(island.gates):
            break

        # gate with its pad
        gate = island.gates[index]
        l_nm = to_nm(gate.l, "L")
        middle = u + snap_down(l_nm // 2)
        pad = -PAD_OFFSET if pads == "low" else w_nm + PAD_OFFSET
        if pads == "low":
            box("poly", u, -PAD_REACH, u + l_nm, w_nm + R["poly.endcap"])
        else:
            box("poly", u, -R["poly.endcap"], u + l_nm, w_nm + PAD_REACH)
        box("licon", middle - half, pad - half, middle + half, pad + half)
        npc = half + R["npc.enclose.licon"]
        box("npc", middle - npc, pad - npc, middle + npc, pad + npc)
        if axis == "x":
            box("li1", middle - half, pad - PAD_LI_HALF, middle + half, pad + PAD_LI_HALF, gate.net)
        else:
            box("li1", middle - PAD_LI_HALF, pad - half, middle + PAD_LI_HALF, pad + half, gate.net)
        box("mcon", middle - mcon, pad - mcon, middle + mcon, pad + mcon)
        pad_metal.append(box("met1", middle - STRAP_HALF, pad - STRAP_HALF, middle + STRAP_HALF,
                             pad + STRAP_HALF, gate.net))
        gates.append(middle)
        centres.append(centre(middle, pad))
        cell.devices.append(DeviceLine(gate.name, table["model"], island.columns[index + 1], gate.net,
                                       net, body, w_nm, l_nm))
        u += l_nm

    if axis == "x":
        columns = [x + c for c in columns]
        gates = [x + g for g in gates]
        diff = (x, y, x + length, y + w_nm)
    else:
        columns = [y + c for c in columns]
        gates = [y + g for g in gates]
        diff = (x, y, x + w_nm, y + length)
    return Drawn(columns, gates, centres, pad_metal, straps, diff)
