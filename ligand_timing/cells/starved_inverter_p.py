# ---------------------------------------------------------------------------
# starved_inverter_p.py   Inverter starved from above by a pfet
# ---------------------------------------------------------------------------
from ..rows import Spec, two_row_cell

PORTS = ("vdd", "vss", "in", "out", "bias")

DEFAULTS = {
    "starve_w": 2.0,   "starve_l": 1.0,
    "switch_nw": 0.42, "switch_nl": 1.5,
    "switch_pw": 0.42, "switch_pl": 1.5,
}


def build(base=None, **params):
    p = {**DEFAULTS, **params}
    nmos = [
        Spec("M2n", "nfet_01v8_lvt", p["switch_nw"], p["switch_nl"], d="out", g="in", s="vss"),
    ]
    pmos = [
        Spec("M0p", "pfet_01v8_lvt", p["starve_w"], p["starve_l"], d="head", g="bias", s="vdd"),
        Spec("M1p", "pfet_01v8_lvt", p["switch_pw"], p["switch_pl"], d="out", g="in", s="head"),
    ]
    tracks = ["vss", "in", "head", "bias", "out", "vdd"]
    reach = {"in": "left", "bias": "left", "out": "right"}
    cell = two_row_cell("starved_inverter_p", PORTS, nmos, pmos, tracks, base=base, reach=reach)
    cell.params.update(p)
    return cell
