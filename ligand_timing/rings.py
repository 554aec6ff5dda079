# ---------------------------------------------------------------------------
# rings.py   p-tap and n-well guard rings
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .devices import STRAP_HALF, cut_row
from .tech import RULES as R

LI_WIDTH = 230

# Contacts on the top and bottom edges sit on a fixed grid of the cell
# frame, so that two rings sharing an edge put their cuts in one place.
LATTICE = R["licon.size"] + R["licon.space"]


def lattice(start, stop):
    """Cut centres on the lattice, a cut space in from both ends."""
    half = R["licon.size"] // 2
    low, high = start + R["licon.space"] + half, stop - R["licon.space"] - half
    first = -(-(low - half) // LATTICE)
    return [index * LATTICE + half for index in range(first, (high - half) // LATTICE + 1)]


@dataclass
class Ring:
    net: str
    inner: tuple
    outer: tuple
    well: tuple = None

    def centre(self, side):
        half = R["tap.width"] // 2
        return self.outer[3] - half if side == "top" else self.outer[1] + half

    def tap_off(self, cell, x, side):
        """An mcon on the ring's li1 at x on the top or bottom side, with a met1 pad."""
        half = R["mcon.size"] // 2
        y = self.centre(side)
        cell.rect("mcon", x - half, y - half, x + half, y + half)
        return cell.rect("met1", x - STRAP_HALF, y - STRAP_HALF, x + STRAP_HALF, y + STRAP_HALF, self.net)

    def rail(self, cell, side, x0=None, x1=None):
        """A met1 rail along the top or bottom side, tied down between the corners."""
        half = R["mcon.size"] // 2
        y = self.centre(side)
        for x in cut_row(self.inner[0], self.inner[2], R["mcon.size"], R["mcon.space"], R["mcon.space"]):
            cell.rect("mcon", x - half, y - half, x + half, y + half)
        x0 = self.outer[0] if x0 is None else x0
        x1 = self.outer[2] if x1 is None else x1
        return cell.rect("met1", x0, y - STRAP_HALF, x1, y + STRAP_HALF, self.net)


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
    for cx in lattice(x0, x1):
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
