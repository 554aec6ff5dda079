# ---------------------------------------------------------------------------
# octd_comparator.py   Line pair and phase detector in one ring
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF, via
from ..floorplan import TAP, VIA_PAD, strap, track, via_on_strap
from ..layout import Cell
from ..rings import ptap_ring
from . import delay_line, line_pair, phase_detector

WORD = len(delay_line.NODES)
PORTS = ("vdd", "vss", "clk", "inp", "inn", *(f"ap{i}" for i in range(WORD)), *(f"an{i}" for i in range(WORD)),
         "out", "outb")

# jog from each line output to its detector input, then the detector
# itself, a well space clear of the last stage's n-well
JOG = 200
DETECTOR = 1550
RING_MARGIN = 640


def build(line=None, pair=None, detector=None):
    line = line or delay_line.build()
    pair = pair or line_pair.build(line)
    detector = detector or phase_detector.build()
    plan = line.params["plan"]
    block = Cell("octd_comparator", list(PORTS))
    block.params.update(pair.params)

    nets = {port: port for port in pair.ports}
    block.place(pair, "pair", 0, 0, nets)
    right = pair.pins["outp"].x1
    dx = right + DETECTOR
    block.place(detector, "detector", dx, 0,
                {"vdd": "vdd", "vss": "vss", "clk": "clk", "a": "outp", "b": "outn", "out": "out", "outb": "outb"})
    row = detector.params["row"]

    # line outputs down to the detector inputs, mirrored
    x = right + JOG
    for sign, net, port in ((1, "outp", "a"), (-1, "outn", "b")):
        out = pair.pins[net]
        level = (out.y0 + out.y1) // 2
        track(block, net, level, out.x0, x + VIA_PAD)
        via_on_strap(block, x, level, net)
        inner = detector.pins[port].moved(dx, 0)
        target = (inner.y0 + inner.y1) // 2
        strap(block, net, x, min(level, target) - STRAP_HALF, max(level, target) + STRAP_HALF)
        via_on_strap(block, x, target, net)
        block.label(net, track(block, net, target, x - VIA_PAD, inner.x0 + VIA_PAD))

    # clock along the axis
    clock = pair.pins["clk"]
    track(block, "clk", 0, clock.x1 - VIA_PAD, detector.pins["clk"].moved(dx, 0).x0 + VIA_PAD)

    # vdd across from the pair's right end; vss from both outer rails
    supply = pair.pins["vdd"]
    tie = detector.pins["vdd"].moved(dx, 0)
    block.rect("met1", supply.x0, -STRAP_HALF, tie.x1, STRAP_HALF, "vdd")
    rail = line_pair.OFFSET + plan.bank_top + plan.n_top + TAP // 2
    ground = detector.pins["vss"].moved(dx, 0)
    middle = (ground.x0 + ground.x1) // 2
    end = delay_line.STAGES * plan.pitch
    for sign in (1, -1):
        block.rect("met1", end, sign * rail - STRAP_HALF, ground.x1, sign * rail + STRAP_HALF, "vss")
    strap(block, "vss", middle, -rail - STRAP_HALF, rail + STRAP_HALF)

    # outer ring, tied to both rails
    x0, y0, x1, y1 = block.bbox()
    ring = ptap_ring(block, (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN), "vss")
    for side, sign in (("top", 1), ("bottom", -1)):
        ring.tap_off(block, end, side)
        strap(block, "vss", end, min(sign * rail, ring.centre(side)) - STRAP_HALF,
              max(sign * rail, ring.centre(side)) + STRAP_HALF)

    # ports
    for port in pair.ports:
        if port in PORTS:
            block.pin(port, pair.pins[port])
    for port in ("out", "outb"):
        block.pin(port, detector.pins[port].moved(dx, 0))
    block.params["ring"] = ring
    return block
