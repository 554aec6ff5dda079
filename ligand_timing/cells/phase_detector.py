# ---------------------------------------------------------------------------
# phase_detector.py   Arbiter, clocked hold latch and output inverters
# ---------------------------------------------------------------------------
"""Two rows mirrored about the axis, one for each line. A row holds, from
the left, the arbiter NAND, the inverter after it, the clock gate, the
hold latch NAND and the output inverter. Each gate is a slice: its nMOS
island in a p-tap ring above its pMOS island in an n-well ring, with the
gate pads of both facing the channel between the rings.

The arbiter and the hold latch are cross-coupled across the axis. Each
cross-coupled pair changes level once in the band between the rows, so
that both nets carry the same wiring.
"""
from ..devices import SD_LENGTH, STRAP_HALF, Gate, Island, draw_island
from ..floorplan import MARGIN, TAP, TRACK_PITCH, VIA_PAD, strap, track, via_on_strap
from ..layout import Cell
from ..rings import nwell_ring, ptap_ring
from ..tech import RULES as R, to_nm
from ..devices import via

PORTS = ("vdd", "vss", "clk", "a", "b", "out", "outb")

# Every pfet here is off with VDD across it in some state, so none is
# shorter than 1 um. The nfets take the same length, which lines their
# gates up with the pfet gates of the same slice.
WN = 0.84
WP = 0.42
L = 1.0

# band between the rows: the nwells stay a well space apart
BAND_HALF = 1000
PAD_ZONE_P = 600
PAD_ZONE_N = 640
STUB = 400

# nets of one row, as the row cell names them
ROW_PORTS = ("vdd", "vss", "in", "q", "qb", "h", "hb", "clk", "out")
ROW_A = {"vdd": "vdd", "vss": "vss", "in": "a", "q": "q", "qb": "qb", "h": "h", "hb": "hb", "clk": "clk",
         "out": "out"}
ROW_B = {"vdd": "vdd", "vss": "vss", "in": "b", "q": "qb", "qb": "q", "h": "hb", "hb": "h", "clk": "clk",
         "out": "outb"}


# ---------------------------------------------------------------------------
# Slices
# ---------------------------------------------------------------------------
def nand(name, near, far, out):
    """NAND2 with input near next to the output in the nMOS stack."""
    nmos = Island("nfet_01v8_lvt", WN, ["vss", f"{name}_m", out],
                  [Gate(f"{name}_nf", far, L), Gate(f"{name}_nn", near, L)])
    pmos = Island("pfet_01v8_lvt", WP, [out, "vdd", out],
                  [Gate(f"{name}_pf", far, L), Gate(f"{name}_pn", near, L)])
    return nmos, pmos


def inverter(name, input, out):
    nmos = Island("nfet_01v8_lvt", WN, ["vss", out], [Gate(f"{name}_n", input, L)])
    pmos = Island("pfet_01v8_lvt", WP, ["vdd", out], [Gate(f"{name}_p", input, L)])
    return nmos, pmos


SLICES = [
    ("arbiter", nand("arb", "in", "qb", "q")),
    ("buffer",  inverter("buf", "q", "qn")),
    ("gate",    nand("gate", "qn", "clk", "sn")),
    ("hold",    nand("hold", "sn", "hb", "h")),
    ("output",  inverter("drv", "h", "out")),
]
OUTPUTS = {"q", "qn", "sn", "h", "out"}


# ---------------------------------------------------------------------------
# Row geometry, row A's own frame (y up from the axis)
# ---------------------------------------------------------------------------
class Row:
    def __init__(self):
        wn, wp = to_nm(WN, "W"), to_nm(WP, "W")
        self.p_bottom = BAND_HALF
        self.y_p = self.p_bottom + TAP + MARGIN
        self.p_top = self.y_p + wp + PAD_ZONE_P + TAP
        self.n_bottom = self.p_top + R["nwell.enclose.ntap"] + R["nwell.space.ptap"]
        self.y_n = self.n_bottom + TAP + PAD_ZONE_N
        self.n_top = self.y_n + wn + MARGIN + TAP
        self.pad_p = self.y_p + wp + 320
        self.pad_n = self.y_n - 320
        self.track_y = (self.pad_p + self.pad_n) // 2 // 5 * 5

        # slices left to right
        self.starts = []
        x = TAP + MARGIN
        for _, (nmos, _) in SLICES:
            self.starts.append(x)
            x += nmos.length + R["diff.space"]
        self.width = x - R["diff.space"] + MARGIN + TAP

    def column(self, slice, index):
        return self.starts[slice] + index * (SD_LENGTH + to_nm(L, "L")) + SD_LENGTH // 2

    def gate(self, slice, index):
        return self.starts[slice] + SD_LENGTH + index * (SD_LENGTH + to_nm(L, "L")) + to_nm(L, "L") // 2


ROW = Row()
ARBITER, BUFFER, GATE, HOLD, OUTPUT = range(len(SLICES))

# Band levels: a row's lanes stop at +1 or +2 pitches, the mirrored row's
# at -1 or -2, and each cross-coupled net crosses between them on its own
# vertical.
NEAR, FAR = TRACK_PITCH, 2 * TRACK_PITCH


def build_row():
    """Row A; row B is the same cell mirrored about the axis."""
    cell = Cell("phase_detector_row", list(ROW_PORTS))
    row = ROW

    drawn = []
    for index, (_, (nmos, pmos)) in enumerate(SLICES):
        x = row.starts[index]
        ndrawn = draw_island(cell, nmos, x, row.y_n, "vss", pads="low", metal=OUTPUTS)
        pdrawn = draw_island(cell, pmos, x, row.y_p, "vdd", pads="high", metal=OUTPUTS)
        drawn.append((nmos, ndrawn, pmos, pdrawn))

    # one implant and lvtn over each strip
    left, right = row.starts[0], row.width - MARGIN - TAP
    for y, w, implant in ((row.y_n, to_nm(WN, "W"), "nsdm"), (row.y_p, to_nm(WP, "W"), "psdm")):
        for layer, grow in ((implant, R["sdm.enclose.diff"]), ("lvtn", R["lvtn.enclose.gate"])):
            cell.rect(layer, left - grow, y - grow, right + grow, y + w + grow)

    # rings
    pring = nwell_ring(cell, (TAP, row.p_bottom + TAP, row.width - TAP, row.p_top - TAP), "vdd")
    nring = ptap_ring(cell, (TAP, row.n_bottom + TAP, row.width - TAP, row.n_top - TAP), "vss")
    half = R["licon.size"] // 2
    for nmos, ndrawn, pmos, pdrawn in drawn:
        for x, net in zip(ndrawn.columns, nmos.columns):
            if net == "vss":
                cell.rect("li1", x - half, (ndrawn.diff[1] + ndrawn.diff[3]) // 2, x + half, nring.centre("top"), "vss")
        for x, net in zip(pdrawn.columns, pmos.columns):
            if net == "vdd":
                cell.rect("li1", x - half, pring.centre("bottom"), x + half, (pdrawn.diff[1] + pdrawn.diff[3]) // 2, "vdd")

    # slice outputs: nMOS drain strap down to the pMOS drain strap
    for nmos, ndrawn, pmos, pdrawn in drawn:
        out = nmos.columns[-1]
        low = pdrawn.straps[len(pmos.columns) - 1]
        high = ndrawn.straps[len(nmos.columns) - 1]
        strap(cell, out, (low.x0 + low.x1) // 2, low.y0, high.y1)

        # both pMOS drains of a NAND, joined over the diffusion on met2
        if len(pmos.columns) == 3:
            first, last = pdrawn.straps[0], pdrawn.straps[2]
            y = (pdrawn.diff[1] + pdrawn.diff[3]) // 2
            for shape in (first, last):
                via_on_strap(cell, (shape.x0 + shape.x1) // 2, y, out)
            track(cell, out, y, first.x0 - 15, last.x1 + 15)

    # gate straps across the channel, pad to pad
    for nmos, ndrawn, pmos, pdrawn in drawn:
        for (x, _), (_, y_n) in zip(pdrawn.pads, ndrawn.pads):
            gate = nmos.gates[[pad[0] for pad in ndrawn.pads].index(x)]
            strap(cell, gate.net, x, row.pad_p - STRAP_HALF, row.pad_n + STRAP_HALF)

    # channel track: the row's chain from the input to the output
    y = row.track_y
    hops = [("in", None, row.gate(ARBITER, 1)),
            ("q", row.column(ARBITER, 2), row.gate(BUFFER, 0)),
            ("qn", row.column(BUFFER, 1), row.gate(GATE, 1)),
            ("sn", row.column(GATE, 2), row.gate(HOLD, 1)),
            ("h", row.column(HOLD, 2), row.gate(OUTPUT, 0)),
            ("out", row.column(OUTPUT, 1), None)]
    for net, start, stop in hops:
        for x in (start, stop):
            if x is not None:
                via_on_strap(cell, x, y, net)
        x0 = -STUB if start is None else start - VIA_PAD
        x1 = row.width + STUB + 800 if stop is None else stop + VIA_PAD
        shape = track(cell, net, y, x0, x1)
        if net in ("in", "out"):
            cell.pin(net, shape)

    # lanes down into the band
    lanes = [("q", row.column(ARBITER, 2), NEAR), ("qb", row.gate(ARBITER, 0), FAR),
             ("h", row.column(HOLD, 2), NEAR), ("hb", row.gate(HOLD, 0), FAR),
             ("clk", row.gate(GATE, 0), 0)]
    for net, x, level in lanes:
        top = row.pad_p if net in ("qb", "hb", "clk") else row.y_p + to_nm(WP, "W") // 2
        if level:
            strap(cell, net, x, level - STRAP_HALF, top)
            via_on_strap(cell, x, level, net)
            cell.pin(net, cell.shapes[-1])
        else:
            cell.pin(net, strap(cell, net, x, 0, top))

    cell.pin("vss", nring.rail(cell, "top", 0, row.width + STUB + 400))
    cell.pin("vdd", pring.tap_off(cell, TAP // 2 + 100, "bottom"))
    cell.params["rings"] = (pring, nring)
    return cell


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def build():
    cell = Cell("phase_detector", list(PORTS))
    row = build_row()
    cell.place(row, "upper", 0, 0, ROW_A)
    cell.place(row, "lower", 0, 0, ROW_B, mirror=True)
    geometry = ROW

    # cross-coupled pairs change level once in the band
    for out_slice, q, qb in ((ARBITER, "q", "qb"), (HOLD, "h", "hb")):
        near = geometry.column(out_slice, 2)
        far = geometry.gate(out_slice, 0)
        middle = geometry.column(out_slice, 1)
        other = geometry.gate(out_slice, 1)

        # q: upper drain at +NEAR, lower gate at -FAR
        track(cell, q, NEAR, middle - VIA_PAD, near + VIA_PAD)
        strap(cell, q, middle, -FAR - STRAP_HALF, NEAR + STRAP_HALF)
        via_on_strap(cell, middle, NEAR, q)
        via_on_strap(cell, middle, -FAR, q)
        track(cell, q, -FAR, far - VIA_PAD, middle + VIA_PAD)

        # qb: lower drain at -NEAR, upper gate at +FAR
        track(cell, qb, -NEAR, other - VIA_PAD, near + VIA_PAD)
        strap(cell, qb, other, -NEAR - STRAP_HALF, FAR + STRAP_HALF)
        via_on_strap(cell, other, -NEAR, qb)
        via_on_strap(cell, other, FAR, qb)
        track(cell, qb, FAR, far - VIA_PAD, other + VIA_PAD)

    # clock along the axis to both gate lanes
    x = geometry.gate(GATE, 0)
    via(cell, x, 0)
    cell.pin("clk", track(cell, "clk", 0, -STUB, x + VIA_PAD))

    # both n-wells tied at the left end, both p-taps at the right end
    ring_y = geometry.p_bottom + TAP // 2
    x = TAP // 2 + 100
    cell.pin("vdd", strap(cell, "vdd", x, -ring_y - STRAP_HALF, ring_y + STRAP_HALF))
    rail_y = geometry.n_top - TAP // 2
    x = geometry.width + STUB + 255
    cell.pin("vss", strap(cell, "vss", x, -rail_y - STRAP_HALF, rail_y + STRAP_HALF))

    # ports from the rows, drawn again in this cell to carry the labels
    for name, sign, net in (("in", 1, "a"), ("in", -1, "b"), ("out", 1, "out"), ("out", -1, "outb")):
        shape = row.pins[name]
        cell.pin(net, cell.rect(shape.layer, shape.x0, sign * shape.y0, shape.x1, sign * shape.y1, net))
    cell.params["row"] = geometry
    cell.params["inline"] = [row]
    return cell
