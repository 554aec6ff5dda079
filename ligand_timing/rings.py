# ---------------------------------------------------------------------------
# rings.py   p-tap and n-well guard rings
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .devices import STRAP_HALF, Terminal, cut_row
from .tech import RULES as R

LI_WIDTH = 230


@dataclass
class Ring:
    net: str
    inner: tuple
    outer: tuple
    well: tuple = None

    def tap_off(self, cell, x, side):
        """An mcon on the ring's li1 at x on the top or bottom side, with a met1 pad."""
        half = R["mcon.size"] // 2
        centre = (self.outer[3] - R["tap.width"] // 2) if side == "top" else (self.outer[1] + R["tap.width"] // 2)
        cell.rect("mcon", x - half, centre - half, x + half, centre + half)
        end = half + R["met1.enclose.mcon.end"]
        cell.rect("met1", x - STRAP_HALF, centre - end, x + STRAP_HALF, centre + end, self.net)
        return Terminal(self.net, x, centre + end if side == "top" else centre - end)


def _annulus(cell, layer, inner, width, net=None):
    x0, y0, x1, y1 = inner
    cell.rect(layer, x0 - width, y0 - width, x1 + width, y0, net)
    cell.rect(layer, x0 - width, y1, x1 + width, y1 + width, net)
    cell.rect(layer, x0 - width, y0, x0, y1, net)
    cell.rect(layer, x1, y0, x1 + width, y1, net)


def _tap_ring(cell, inner, net, implant):
    width = R["tap.width"]
    x0, y0, x1, y1 = inner
    _annulus(cell, "tap", inner, width)

    # implant grows past the tap on both edges
    grow = R["sdm.enclose.diff"]
    _annulus(cell, implant, (x0 + grow, y0 + grow, x1 - grow, y1 - grow), width + 2 * grow)

    # li1 along the centre line, contacts on every side
    middle = width // 2
    li_inner = (x0 - middle + LI_WIDTH // 2, y0 - middle + LI_WIDTH // 2,
                x1 + middle - LI_WIDTH // 2, y1 + middle - LI_WIDTH // 2)
    _annulus(cell, "li1", li_inner, LI_WIDTH, net)
    half = R["licon.size"] // 2
    for cx in cut_row(x0, x1, R["licon.size"], R["licon.space"], R["licon.space"]):
        for cy in (y0 - middle, y1 + middle):
            cell.rect("licon", cx - half, cy - half, cx + half, cy + half)
    for cy in cut_row(y0, y1, R["licon.size"], R["licon.space"], R["licon.space"]):
        for cx in (x0 - middle, x1 + middle):
            cell.rect("licon", cx - half, cy - half, cx + half, cy + half)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def ptap_ring(cell, inner, net="vss"):
    """A closed p+ tap ring around inner, tied to net through li1."""
    outer = _tap_ring(cell, inner, net, "psdm")
    return Ring(net, inner, outer)


def nwell_ring(cell, inner, net="vdd"):
    """An n-well holding inner and a closed n+ tap ring near its edge."""
    outer = _tap_ring(cell, inner, net, "nsdm")
    grow = R["nwell.enclose.ntap"]
    well = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    cell.rect("nwell", *well)
    return Ring(net, inner, outer, well)
