# ---------------------------------------------------------------------------
# floorplan.py   Stage floorplan shared by the line cells
# ---------------------------------------------------------------------------
"""One stage is a CSIn cell and a CSIp cell side by side, each an nMOS
strip in a p-tap ring over a pMOS strip in an n-well ring, with the
stage's varactor in the bank below. Neighbouring cells share the tap of
their ring edge, so the stage pitch holds one tap for each cell.

The two cells are staggered: CSIn is wide in the nMOS strip (its starving
fingers) and CSIp in the pMOS strip, so their common edge sits at a
different x in each strip.
"""
from .devices import PAD_OFFSET, SD_LENGTH, STRAP_HALF, Gate, Island, draw_island, fingers, via
from .rings import LATTICE
from .tech import RULES as R, ParameterError, snap_down, to_nm

TAP = R["tap.width"]
MARGIN = R["diff.tap.space"]
# diffusion edge to the ring on the pad side; the p-tap under the nMOS
# pads needs more room than the n-tap under the pMOS pads
PAD_ZONE_P = 600
PAD_ZONE_N = 640
TRACK_PITCH = 440
TRACK_HALF = R["via.size"] // 2 + R["via.enclose"] + 20
TRIMMED = 7

# word track to a met1 pad on the next level: via pad, space, strap
WORD_CLEARANCE = 160 + R["met1.space"] + 145 + 5

# room left of a varactor for its node bar and strap
NODE_CLEARANCE = 650
NODE_BAR = (300, 130)

# n-well tap of CSIp on the bank's top edge, and the least distance from a
# node strap's via pad that keeps the met1 space
VDD_TAP_OFFSET = 700
NODE_TAP_ROOM = 160 + 145 + 140 + 5


def up_to(value, step):
    return -(-value // step) * step


def strip_length(islands):
    return sum(island.length for island in islands) + R["diff.space"] * (len(islands) - 1)


def gate_centres(islands, x):
    """Centre x of every gate of a strip whose first diffusion starts at x."""
    centres = []
    for island in islands:
        u = x
        for gate in island.gates:
            length = to_nm(gate.l, "L")
            centres.append(u + SD_LENGTH + snap_down(length // 2))
            u += SD_LENGTH + length
        x += island.length + R["diff.space"]
    return centres


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


# ---------------------------------------------------------------------------
# Devices of each cell
# ---------------------------------------------------------------------------
def csin_islands(p):
    """nMOS and pMOS islands of the nMOS-starved inverter."""
    count = fingers(p["starve_nw"])
    starve = [Gate(f"M0n_{index}" if count > 1 else "M0n", "bias", p["starve_nl"]) for index in range(count)]
    switch = Gate("M1n", "in", p["switch_nl"])
    tail = alternate("tail", "vss", count + 1)
    width = p["starve_nw"] / count
    if width == p["switch_nw"]:
        nmos = [Island("nfet_01v8_lvt", width, ["out", *tail], [switch, *starve])]
    else:
        nmos = [Island("nfet_01v8_lvt", p["switch_nw"], ["out", "tail"], [switch]),
                Island("nfet_01v8_lvt", width, tail, starve)]
    pmos = [Island("pfet_01v8_lvt", p["switch_pw"], ["out", "vdd"], [Gate("M2p", "in", p["switch_pl"])])]
    return nmos, pmos


def csip_islands(p):
    """nMOS and pMOS islands of the pMOS-starved inverter."""
    count = fingers(p["starve_pw"])
    starve = [Gate(f"M0p_{index}" if count > 1 else "M0p", "bias", p["starve_pl"]) for index in range(count)]
    switch = Gate("M1p", "in", p["switch_pl"])

    # the chain must end on a head column, next to the switch
    first, second = ("head", "vdd") if count % 2 == 0 else ("vdd", "head")
    head = alternate(first, second, count + 1)
    width = p["starve_pw"] / count
    if width == p["switch_pw"]:
        pmos = [Island("pfet_01v8_lvt", width, [*head, "out"], [*starve, switch])]
    else:
        pmos = [Island("pfet_01v8_lvt", width, head, starve),
                Island("pfet_01v8_lvt", p["switch_pw"], ["head", "out"], [switch])]
    nmos = [Island("nfet_01v8_lvt", p["switch_nw"], ["vss", "out"], [Gate("M2n", "in", p["switch_nl"])])]
    return nmos, pmos


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
class Floorplan:
    """Every coordinate of a stage in nm: x from the stage's left ring
    edge, y of the inverters from their pMOS ring's bottom edge, and y of
    the bank from its own bottom edge."""

    def __init__(self, p):
        if p["switch_nl"] > p["switch_pl"]:
            raise ParameterError("the floorplan reaches each nfet switch pad sideways from the pfet "
                                 "switch above it, so switch_nl must not exceed switch_pl")
        self.sizes = dict(p)
        self.csin = csin_islands(p)
        self.csip = csip_islands(p)
        switch_l = to_nm(p["switch_pl"], "L")
        reach = (switch_l - to_nm(p["switch_nl"], "L")) // 2

        # x: both CSIn strips start together, both CSIp strips end together
        self.start = TAP + MARGIN
        self.csin_n_end = self.start + strip_length(self.csin[0])
        self.csin_p_end = self.start + strip_length(self.csin[1])
        self.split_n = self.csin_n_end + MARGIN
        self.split_p = up_to(self.csin_p_end + MARGIN, LATTICE)
        need_p = self.split_p + TAP + MARGIN + strip_length(self.csip[1]) + MARGIN
        need_n = self.split_n + TAP + MARGIN + strip_length(self.csip[0]) + MARGIN
        self.pitch = up_to(max(need_p, need_n), LATTICE)
        self.csip_p_start = self.pitch - MARGIN - strip_length(self.csip[1])
        self.csip_n_start = self.pitch - MARGIN - strip_length(self.csip[0])

        # verticals shared by both strips, on the pfet switch gates
        self.x_mid_in = self.start + SD_LENGTH // 2
        self.x_in = self.start + SD_LENGTH + snap_down(switch_l // 2)
        self.x_mid_out = self.pitch - MARGIN - SD_LENGTH - switch_l + snap_down(switch_l // 2)
        self.x_st = self.pitch - MARGIN - SD_LENGTH // 2
        pads = gate_centres(self.csin[0], self.start)
        room = 2 * STRAP_HALF + R["met1.space"]
        if pads[0] - self.x_mid_in < room:
            raise ParameterError(f"an nfet switch of L = {p['switch_nl']} um brings its pad within the met1 "
                                 f"space of its drain strap")
        if pads[1] - self.x_in < room:
            raise ParameterError(f"the M1n pad reaches {reach} nm sideways, too near the first M0n pad")

        # y of the inverters
        tallest_p = max(to_nm(island.w, "W") for island in self.csin[1] + self.csip[1])
        tallest_n = max(to_nm(island.w, "W") for island in self.csin[0] + self.csip[0])
        self.y_p = TAP + PAD_ZONE_P
        self.p_top = self.y_p + tallest_p + MARGIN
        self.well_top = self.p_top + TAP + R["nwell.enclose.ntap"]
        self.n_bottom = self.well_top + R["nwell.space.ptap"]
        self.y_n = self.n_bottom + TAP + PAD_ZONE_N
        self.n_top = self.y_n + tallest_n + MARGIN
        self.height = self.n_top + TAP

        # tracks of the inverters
        self.vcp_y = self.y_p - PAD_OFFSET
        self.vcn_y = self.y_n - PAD_OFFSET
        self.mid_y = self.p_top + TAP // 2
        self.in_y = self.n_bottom + TAP // 2

        # bank: a vdd rail, one track a word bit, then the varactor
        self.word_y = [TAP // 2 + WORD_CLEARANCE + TRACK_PITCH * index for index in range(TRIMMED)]
        self.var_w = to_nm(p["var_w"], "W")
        self.var_l = to_nm(p["var_l"], "L")
        var_length = 2 * SD_LENGTH + self.var_l
        lift = self.word_y[-1] + WORD_CLEARANCE - self.vcp_y
        self.bank_top = max(lift, TAP + 2 * MARGIN + var_length)
        room = self.bank_top - TAP - 2 * MARGIN - var_length
        self.var_y = TAP + MARGIN + snap_down(room // 2)
        self.var_gate_y = self.var_y + SD_LENGTH + snap_down(self.var_l // 2)
        self.var_x = self.x_st - PAD_OFFSET - self.var_w
        if self.var_x - NODE_CLEARANCE < max(self.x_st - self.pitch, TAP):
            raise ParameterError(f"a {p['var_w']} um varactor does not fit in the {self.pitch / 1000} um stage")

        # The highest node straps reach the bank's top edge, so the CSIp tap
        # steps right of the node strap wherever a wide varactor brings the two
        # together.
        self.node_x = self.var_x - sum(NODE_BAR) // 2
        self.vdd_tap_p = self.split_p + TAP + VDD_TAP_OFFSET
        if abs(self.vdd_tap_p - self.node_x) < NODE_TAP_ROOM:
            self.vdd_tap_p = self.node_x + NODE_TAP_ROOM
        if self.vdd_tap_p + NODE_TAP_ROOM > self.x_st:
            raise ParameterError(f"no room for the CSIp well tap beside a {p['var_w']} um varactor")

    # -----------------------------------------------------------------------
    # Ring boxes (outer edges) of each strip
    # -----------------------------------------------------------------------
    def p_box(self, x0, x1):
        return (x0, 0, x1, self.p_top + TAP)

    def n_box(self, x0, x1):
        return (x0, self.n_bottom, x1, self.n_top + TAP)

    def csin_rings(self):
        return self.n_box(0, self.split_n + TAP), self.p_box(0, self.split_p + TAP)

    def csip_rings(self):
        return self.n_box(self.split_n, self.pitch + TAP), self.p_box(self.split_p, self.pitch + TAP)


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
VIA_PAD = R["via.size"] // 2 + R["via.enclose.end"]


def inner(box):
    return (box[0] + TAP, box[1] + TAP, box[2] - TAP, box[3] - TAP)


def draw_strip(cell, islands, x, y, body, metal=()):
    """Islands side by side from x, every diffusion bottom at y, pads below."""
    drawn = []
    for island in islands:
        drawn.append(draw_island(cell, island, x, y, body, metal=metal))
        x += island.length + R["diff.space"]

    # one implant and one lvtn over the whole strip, so that islands of
    # unequal width leave no notch under the spacing rules
    x0, x1 = drawn[0].diff[0], drawn[-1].diff[2]
    top = max(part.diff[3] for part in drawn)
    implant = "nsdm" if islands[0].kind.startswith("nfet") else "psdm"
    for layer, grow in ((implant, R["sdm.enclose.diff"]), ("lvtn", R["lvtn.enclose.gate"])):
        cell.rect(layer, x0 - grow, y - grow, x1 + grow, top + grow)
    return drawn


def columns_of(islands, drawn, net):
    return [(x, part) for island, part in zip(islands, drawn)
            for x, name in zip(part.columns, island.columns) if name == net]


def tie_up(cell, islands, drawn, net, ring):
    """li1 from every column of net straight up to the ring's top edge."""
    half = R["licon.size"] // 2
    top = ring.centre("top")
    for x, part in columns_of(islands, drawn, net):
        middle = (part.diff[1] + part.diff[3]) // 2
        cell.rect("li1", x - half, middle, x + half, top, net)


def jumper(cell, islands, drawn, net):
    """A met1 bar across the straps of every column of net."""
    found = columns_of(islands, drawn, net)
    if len(found) < 2:
        return None
    low = min(part.diff[3] - part.diff[1] for _, part in found)
    y = found[0][1].diff[1] + snap_down(low // 2)
    return cell.rect("met1", found[0][0] - STRAP_HALF, y - STRAP_HALF, found[-1][0] + STRAP_HALF,
                     y + STRAP_HALF, net)


def pads_of(islands, drawn, net):
    return [pad for island, part in zip(islands, drawn)
            for pad, gate in zip(part.pads, island.gates) if gate.net == net]


def via_on_strap(cell, x, y, net):
    """A via where a met1 strap meets a met2 track, with the met1 end rule kept."""
    via(cell, x, y)
    cell.rect("met1", x - VIA_PAD, y - STRAP_HALF, x + VIA_PAD, y + STRAP_HALF, net)


def track(cell, net, y, x0, x1, layer="met2"):
    return cell.rect(layer, x0, y - TRACK_HALF, x1, y + TRACK_HALF, net)


def gate_track(cell, islands, drawn, net):
    """Vias on every pad of net and a met2 track across them."""
    pads = pads_of(islands, drawn, net)
    for x, y in pads:
        via_on_strap(cell, x, y, net)
    return track(cell, net, pads[0][1], pads[0][0] - VIA_PAD, pads[-1][0] + VIA_PAD)


def strap(cell, net, x, y0, y1):
    return cell.rect("met1", x - STRAP_HALF, y0, x + STRAP_HALF, y1, net)


# ---------------------------------------------------------------------------
# Density
# ---------------------------------------------------------------------------
def stage_gate_area(plan):
    """Gate area of one stage (both inverters and its varactor) in um2."""
    islands = plan.csin[0] + plan.csin[1] + plan.csip[0] + plan.csip[1]
    area = sum(island.w * gate.l for island in islands for gate in island.gates)
    return area + plan.sizes["var_w"] * plan.sizes["var_l"]


def gate_area(cell):
    """Gate area of every device in the cell and below it, in um2."""
    own = sum(device.w * device.l for device in cell.devices) / 1e6
    return own + sum(gate_area(ref.cell) for ref in cell.refs)


def box_area(cell):
    x0, y0, x1, y1 = cell.bbox()
    return (x1 - x0) * (y1 - y0) / 1e6


def reach_pad(cell, net, pad, x):
    """met1 from a gate pad across to a vertical at x, where the two differ."""
    if pad[0] != x:
        low, high = sorted((pad[0], x))
        cell.rect("met1", low - STRAP_HALF, pad[1] - STRAP_HALF, high + STRAP_HALF, pad[1] + STRAP_HALF, net)
