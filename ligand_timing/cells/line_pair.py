# ---------------------------------------------------------------------------
# line_pair.py   Two delay lines mirrored about the axis
# ---------------------------------------------------------------------------
from ..devices import STRAP_HALF
from ..floorplan import TAP, TRACK_PITCH, VIA_PAD, strap, track, via_on_strap
from ..layout import Cell
from ..tech import RULES as R
from . import delay_line

WORD = len(delay_line.NODES)
PORTS = ("vdd", "vss", "clk", "inp", "inn", *(f"ap{i}" for i in range(WORD)), *(f"an{i}" for i in range(WORD)),
         "outp", "outn")

# Each line's bottom edge stands this far from the axis.
OFFSET = 1100

# The pair crosses over once at the left end: VCDL- takes its vcn from inp,
# which runs above inn, so its riser steps left before it climbs.
JOG = 460
SUPPLY_X = -2340


def build(line=None):
    line = line or delay_line.build()
    plan = line.params["plan"]
    pair = Cell("line_pair", list(PORTS))
    pair.params.update({key: value for key, value in line.params.items() if key != "plan"})
    risers = delay_line.RISER
    edge = OFFSET + delay_line.BOTTOM

    # VCDL+ above the axis, VCDL- mirrored below it
    plus = {"vdd": "vdd", "vss": "vss", "in": "clk", "out": "outp", "vcp": "inp", "vcn": "inn",
            **{node: f"ap{i}" for i, node in enumerate(delay_line.NODES)}}
    minus = {"vdd": "vdd", "vss": "vss", "in": "clk", "out": "outn", "vcp": "inn", "vcn": "inp",
             **{node: f"an{i}" for i, node in enumerate(delay_line.NODES)}}
    pair.place(line, "plus", 0, OFFSET, plus)
    pair.place(line, "minus", 0, -OFFSET, minus, mirror=True)

    # axis: clock in the middle, inp above, inn below
    axis = {"clk": 0, "inp": TRACK_PITCH, "inn": -TRACK_PITCH}
    left = SUPPLY_X - STRAP_HALF
    pair.pin("clk", track(pair, "clk", 0, left, risers["in"] + VIA_PAD))
    pair.pin("inp", track(pair, "inp", axis["inp"], left, risers["vcp"] + VIA_PAD))
    pair.pin("inn", track(pair, "inn", axis["inn"], left, risers["vcp"] + VIA_PAD))

    # risers onto the axis
    def riser(net, x, start, level):
        strap(pair, net, x, min(start, level) - VIA_PAD, max(start, level) + VIA_PAD)
        via_on_strap(pair, x, level, net)

    riser("clk", risers["in"], edge, 0)
    riser("clk", risers["in"], -edge, 0)
    riser("inp", risers["vcp"], edge, axis["inp"])
    riser("inn", risers["vcp"], -edge, axis["inn"])
    riser("inn", risers["vcn"], edge, axis["inn"])
    jog = risers["vcn"] - JOG
    pair.rect("met1", jog - STRAP_HALF, -edge - STRAP_HALF, risers["vcn"] + STRAP_HALF, -edge + STRAP_HALF, "inp")
    riser("inp", jog, -edge, axis["inp"])

    # word bits out to the left edge
    for index, word in enumerate(plan.word_y):
        for name, sign in ((f"ap{index}", 1), (f"an{index}", -1)):
            level = sign * (OFFSET + word)
            pair.pin(name, track(pair, name, level, left, delay_line.LEFT + VIA_PAD))

    # vss: both outer rails joined at the left end
    rail = OFFSET + plan.bank_top + plan.n_top + TAP // 2
    for sign in (1, -1):
        pair.rect("met1", left, sign * rail - STRAP_HALF, delay_line.LEFT + VIA_PAD, sign * rail + STRAP_HALF, "vss")
    pair.pin("vss", strap(pair, "vss", SUPPLY_X, -rail - STRAP_HALF, rail + STRAP_HALF))

    # vdd: both bank rails joined at each end
    bank_rail = OFFSET + TAP // 2
    end = delay_line.STAGES * plan.pitch
    for x in (TAP // 2, end + TAP // 2):
        shape = strap(pair, "vdd", x, -bank_rail - STRAP_HALF, bank_rail + STRAP_HALF)
    pair.pin("vdd", shape)

    # outputs leave at the right end, one each side of the axis
    out = OFFSET + plan.bank_top + plan.in_y
    right = end + TAP + delay_line.RIGHT
    pair.pin("outp", track(pair, "outp", out, right - 400, right))
    pair.pin("outn", track(pair, "outn", -out, right - 400, right))
    return pair
