# ---------------------------------------------------------------------------
# rows.py   Two-row cells with a met2 routing channel
# ---------------------------------------------------------------------------
"""nMOS row in a p-tap ring below, pMOS row in an n-well ring above.

Every device terminal leaves its row on a met1 strap and drops a via onto
the met2 track of its net in the channel between the rings.
"""
from dataclasses import dataclass

from .devices import LEFT_MARGIN, STRAP_HALF, mos
from .layout import Cell
from .rings import nwell_ring, ptap_ring
from .tech import RULES as R, ParameterError

# ---------------------------------------------------------------------------
# Spacing
# ---------------------------------------------------------------------------
DEVICE_GAP = 450
RING_CLEARANCE = 300
TRACK_PITCH = 440
TRACK_HALF = R["via.size"] // 2 + R["via.enclose"] + 20
VIA_REACH = R["via.size"] // 2 + R["via.enclose.end"]
CHANNEL_MARGIN = 400
SHIFT_STEP = 50
SHIFT_LIMIT = 400


@dataclass
class Spec:
    """One device of a row: name, kind, W and L in um, and its nets."""
    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str
    nf: int = 1
    x: int = None


@dataclass
class Stub:
    net: str
    x: int
    y0: int
    y1: int


def draw_row(cell, specs, body, flip, x0=0, y0=0):
    devices = []
    x = x0 + LEFT_MARGIN
    for spec in specs:
        if spec.x is not None:
            if spec.x + x0 < x:
                raise ParameterError(f"{spec.name} placed at {spec.x} nm overlaps the device before it")
            x = spec.x + x0
        device = mos(cell, spec.name, spec.kind, spec.w, spec.l,
                     {"d": spec.d, "g": spec.g, "s": spec.s, "b": body}, x=x, y=y0, nf=spec.nf, flip=flip)
        devices.append(device)
        x = device.extent[2] + DEVICE_GAP + LEFT_MARGIN
    return devices


def row_extent(devices):
    return (min(d.extent[0] for d in devices), min(d.extent[1] for d in devices),
            max(d.extent[2] for d in devices), max(d.extent[3] for d in devices))


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def clashes(lower, upper):
    """Pairs of stubs of different nets that would come too close in met1."""
    found = []
    for a in lower:
        for b in upper:
            if a.net == b.net:
                continue
            if abs(a.x - b.x) - 2 * STRAP_HALF >= R["met1.space"]:
                continue
            if a.y1 + R["met1.space"] > b.y0 and b.y1 + R["met1.space"] > a.y0:
                found.append((a.net, b.net, a.x, b.x))
    return found


def ring_tap_x(ring_inner):
    return ring_inner[0] - R["tap.width"] // 2


def two_row_cell(name, ports, nmos, pmos, tracks, vss="vss", vdd="vdd", base=None, reach=None):
    """Builds the cell. tracks lists the channel's rows from bottom to top.

    A row holds one net, or a tuple of nets whose tracks must not overlap.
    reach says how far each net's track runs: "both" cell edges, "left",
    "right", or "local" (from its first via to its last). Supplies and ports
    run to both edges unless reach says otherwise. With no nMOS devices the
    cell holds the n-well row alone. base fixes the height of the first row,
    so that cells placed side by side share rows.
    """
    rows = [row if isinstance(row, tuple) else (row,) for row in tracks]
    nets = [net for row in rows for net in row]
    if len(set(nets)) != len(nets):
        raise ParameterError(f"{name}: a net has two tracks")
    reach = {**{net: "both" for net in (*ports, vss, vdd)}, **(reach or {})}
    cell = Cell(name, list(ports))

    # nMOS row and its p-tap ring
    ndevices, nring, floor = [], None, 0
    if nmos:
        ndevices = draw_row(cell, nmos, vss, flip=False)
        cell.rect("lvtn", *grown(row_extent(ndevices), R["lvtn.enclose.gate"]))
        nring = ptap_ring(cell, grown(row_extent(ndevices), RING_CLEARANCE), vss)
        floor = nring.outer[3]

    # channel
    natural = floor + CHANNEL_MARGIN
    if base is None:
        base = natural
    elif base < natural:
        raise ParameterError(f"{name}: the first track at {base} nm runs into the nMOS row, {natural} nm at least")
    track_y = {net: base + index * TRACK_PITCH for index, row in enumerate(rows) for net in row}
    ceiling = base + (len(rows) - 1) * TRACK_PITCH + CHANNEL_MARGIN

    def up(net, x, y):
        return Stub(net, x, y, track_y[net] + VIA_REACH)

    def down(net, x, y):
        return Stub(net, x, track_y[net] - VIA_REACH, y)

    def tracked(nets):
        for net in nets:
            if net not in track_y:
                raise ParameterError(f"{name}: net {net} has no track")

    tracked({t.net for d in ndevices for t in d.terminals} | {vdd} | ({vss} if nmos else set()))
    nstubs = [up(t.net, t.x, t.y) for d in ndevices for t in d.terminals]
    if nring:
        nstubs.append(up(vss, ring_tap_x(nring.inner), nring.outer[3] - R["tap.width"] // 2))

    # pMOS row, moved right until no strap comes near an nMOS strap
    trial = draw_row(Cell(name, []), pmos, vdd, flip=True)
    tracked({t.net for d in trial for t in d.terminals})
    trial_inner = grown(row_extent(trial), RING_CLEARANCE)
    lift = ceiling + R["nwell.enclose.ntap"] + R["tap.width"] - trial_inner[1]
    for step in range(SHIFT_LIMIT):
        shift = step * SHIFT_STEP
        pstubs = [down(t.net, t.x + shift, t.y + lift) for d in trial for t in d.terminals]
        pstubs.append(down(vdd, ring_tap_x(trial_inner) + shift, trial_inner[1] + lift - R["tap.width"] // 2))
        if not clashes(nstubs, pstubs):
            break
    else:
        raise ParameterError(f"{name}: no pMOS row offset clears the nMOS straps; reorder the tracks")

    pdevices = draw_row(cell, pmos, vdd, flip=True, x0=shift, y0=lift)
    cell.rect("lvtn", *grown(row_extent(pdevices), R["lvtn.enclose.gate"]))
    pring = nwell_ring(cell, grown(row_extent(pdevices), RING_CLEARANCE), vdd)

    # straps down to the tracks
    half = R["via.size"] // 2
    for stub in nstubs + pstubs:
        cell.rect("met1", stub.x - STRAP_HALF, stub.y0, stub.x + STRAP_HALF, stub.y1, stub.net)
        y = track_y[stub.net]
        cell.rect("via", stub.x - half, y - half, stub.x + half, y + half)
    if nring:
        nring.tap_off(cell, ring_tap_x(nring.inner), "top")
    pring.tap_off(cell, ring_tap_x(pring.inner), "bottom")

    # tracks, each as far as its reach
    left = min([pring.well[0]] + ([nring.outer[0]] if nring else []))
    right = max([pring.well[2]] + ([nring.outer[2]] if nring else []))
    spans = {}
    for stub in nstubs + pstubs:
        low, high = spans.get(stub.net, (stub.x, stub.x))
        spans[stub.net] = (min(low, stub.x), max(high, stub.x))
    for net in nets:
        if net not in spans:
            raise ParameterError(f"{name}: track {net} has no connection")
        low, high = spans[net]
        side = reach.get(net, "local")
        if side not in ("both", "left", "right", "local"):
            raise ParameterError(f"{name}: reach {side!r} of {net} is not both, left, right or local")
        x0 = left if side in ("both", "left") else low - VIA_REACH
        x1 = right if side in ("both", "right") else high + VIA_REACH
        spans[net] = (x0, x1)
    for row in rows:
        ordered = sorted(row, key=lambda net: spans[net][0])
        for before, after in zip(ordered, ordered[1:]):
            if spans[after][0] - spans[before][1] < R["met2.space"]:
                raise ParameterError(f"{name}: tracks {before} and {after} overlap in one row")
    for net in nets:
        y = track_y[net]
        shape = cell.rect("met2", spans[net][0], y - TRACK_HALF, spans[net][1], y + TRACK_HALF, net)
        if net in ports:
            cell.pin(net, shape)
    for port in ports:
        if port not in cell.pins:
            raise ParameterError(f"{name}: port {port} has no track")
    cell.params["tracks"] = dict(track_y)
    cell.params["spans"] = spans
    cell.params["stubs"] = nstubs + pstubs
    cell.params["span"] = (left, right)
    cell.params["floor"] = (nring.outer[1] if nring else base - CHANNEL_MARGIN)
    return cell
