# ---------------------------------------------------------------------------
# devices.py   MOS drawing core, contacts and device wrappers
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .layout import DeviceLine
from .tech import DEVICES, GRID, RULES as R, ParameterError, check_kit, device, snap_down, to_nm

SD_LENGTH = R["licon.size"] + 2 * R["licon.space.gate"]
STRAP_HALF = R["mcon.size"] // 2 + R["met1.enclose.mcon.end"]
POLY_PAD = (R["licon.size"] + 2 * R["licon.enclose.poly.end"], R["licon.size"] + 2 * R["licon.enclose.poly"])
RISER_OFFSET = 300


@dataclass
class Terminal:
    """A met1 strap of a device, ready to be taken on to a routing track."""
    net: str
    x: int
    y: int


@dataclass
class Mos:
    name: str
    kind: str
    w: int
    l: int
    nf: int
    x: int
    y: int
    terminals: list
    extent: tuple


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


def li_to_met1(cell, x, y0, y1, net):
    """mcons along a vertical li1 stripe at x, with their met1 cover."""
    half = R["mcon.size"] // 2
    centres = cut_row(y0, y1, R["mcon.size"], R["mcon.space"], 0)
    for cy in centres:
        cell.rect("mcon", x - half, cy - half, x + half, cy + half)
    end = R["met1.enclose.mcon.end"]
    return cell.rect("met1", x - STRAP_HALF, centres[0] - half - end, x + STRAP_HALF, centres[-1] + half + end, net)


def via_stack(cell, x, y, net):
    """One via between met1 and met2, both enclosed by the end rule."""
    half = R["via.size"] // 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    edge = half + R["via.enclose.end"]
    cell.rect("met1", x - edge, y - edge, x + edge, y + edge, net)
    cell.rect("met2", x - edge, y - edge, x + edge, y + edge, net)


# The gate riser stands beside the source column, never beside the drain, so
# that a switch's gate and drain straps do not run side by side.
RISER_X = -RISER_OFFSET
LEFT_MARGIN = RISER_OFFSET + R["licon.size"] // 2 + R["npc.enclose.licon"]


# ---------------------------------------------------------------------------
# MOS core
# ---------------------------------------------------------------------------
def mos(cell, name, kind, w, l, nets, x=0, y=0, nf=1, flip=False, kit="sky130"):
    """Draws fingers side by side with their S/D straps on the far side from the gate bar.

    nets maps d, g, s and b. With flip the device is mirrored about its own
    x axis, so the straps point down and the gate bar sits above the diffusion.
    Returns the device with its met1 terminals, whose y is the strap end
    nearest the routing channel.
    """
    finger, l_nm = check_mos(kind, w, l, nf, kit)
    table = device(kind)
    sign = -1 if flip else 1

    def box(layer, x0, y0, x1, y1, net=None):
        return cell.rect(layer, x + x0, y + sign * y0, x + x1, y + sign * y1, net)

    pitch = SD_LENGTH + l_nm
    diff_right = nf * pitch + SD_LENGTH
    implant = "nsdm" if table["well"] == "p" else "psdm"
    enclose = R["sdm.enclose.diff"]

    # diffusion and implants
    box("diff", 0, 0, diff_right, finger)
    box(implant, -enclose, -enclose, diff_right + enclose, finger + enclose)

    # gates and the bar that joins them
    bar_top = -R["poly.endcap"]
    bar_bottom = bar_top - POLY_PAD[1]
    riser_x = RISER_X
    for index in range(nf):
        left = SD_LENGTH + index * pitch
        box("poly", left, bar_top, left + l_nm, finger + R["poly.endcap"])
    box("poly", riser_x - POLY_PAD[0] // 2, bar_bottom, diff_right - SD_LENGTH, bar_top)

    # gate contact at the riser
    half = R["licon.size"] // 2
    pad_y = (bar_top + bar_bottom) // 2
    box("licon", riser_x - half, pad_y - half, riser_x + half, pad_y + half)
    npc = half + R["npc.enclose.licon"]
    box("npc", riser_x - npc, pad_y - npc, riser_x + npc, pad_y + npc)
    li_half = half + R["li1.enclose.licon.end"] + 10
    box("li1", riser_x - half, pad_y - li_half, riser_x + half, pad_y + li_half)
    box("mcon", riser_x - half, pad_y - half, riser_x + half, pad_y + half)
    met_edge = half + R["met1.enclose.mcon.end"]
    box("met1", riser_x - STRAP_HALF, pad_y - met_edge, riser_x + STRAP_HALF, finger, nets["g"])
    terminals = [Terminal(nets["g"], x + riser_x, y + sign * finger)]

    # source and drain columns, source first
    licons = cut_row(0, finger, R["licon.size"], R["licon.space"], R["licon.enclose.diff"])
    for column in range(nf + 1):
        net = nets["s"] if column % 2 == 0 else nets["d"]
        cx = SD_LENGTH // 2 + column * pitch
        for cy in licons:
            box("licon", cx - half, cy - half, cx + half, cy + half)
        li_bottom = licons[0] - half - R["li1.enclose.licon.end"]
        li_top = licons[-1] + half + R["li1.enclose.licon.end"]
        box("li1", cx - half, li_bottom, cx + half, li_top)
        mcons = cut_row(li_bottom, li_top, R["mcon.size"], R["mcon.space"], 0)
        for cy in mcons:
            box("mcon", cx - half, cy - half, cx + half, cy + half)
        strap_bottom = mcons[0] - half - R["met1.enclose.mcon.end"]
        strap_top = max(finger, mcons[-1] + half + R["met1.enclose.mcon.end"])
        box("met1", cx - STRAP_HALF, strap_bottom, cx + STRAP_HALF, strap_top, net)
        terminals.append(Terminal(net, x + cx, y + sign * strap_top))

    # netlist, one line a finger
    for index in range(nf):
        suffix = f"_{index}" if nf > 1 else ""
        cell.devices.append(DeviceLine(f"{name}{suffix}", table["model"], nets["d"], nets["g"], nets["s"],
                                       nets["b"], finger, l_nm))

    extent = (x - LEFT_MARGIN, y + sign * (pad_y - npc), x + diff_right + enclose,
              y + sign * (finger + enclose))
    extent = (extent[0], min(extent[1], extent[3]), extent[2], max(extent[1], extent[3]))
    return Mos(name, kind, finger * nf, l_nm, nf, x, y, terminals, extent)


def nfet(cell, name, w, l, d, g, s, b, **options):
    return mos(cell, name, "nfet_01v8_lvt", w, l, {"d": d, "g": g, "s": s, "b": b}, **options)


def pfet(cell, name, w, l, d, g, s, b, **options):
    return mos(cell, name, "pfet_01v8_lvt", w, l, {"d": d, "g": g, "s": s, "b": b}, **options)
