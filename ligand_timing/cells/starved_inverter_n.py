# ---------------------------------------------------------------------------
# starved_inverter_n.py   Inverter starved from below by an nfet
# ---------------------------------------------------------------------------
from ..rows import Spec, two_row_cell

PORTS = ("vdd", "vss", "in", "out", "bias")

DEFAULTS = {
    "starve_w": 1.0,   "starve_l": 1.0,
    "switch_nw": 0.42, "switch_nl": 1.5,
    "switch_pw": 0.42, "switch_pl": 1.5,
}


def build(base=None, **params):
    p = {**DEFAULTS, **params}
    nmos = [
        Spec("M0n", "nfet_01v8_lvt", p["starve_w"], p["starve_l"], d="tail", g="bias", s="vss"),
        Spec("M1n", "nfet_01v8_lvt", p["switch_nw"], p["switch_nl"], d="out", g="in", s="tail"),
    ]
    pmos = [
        Spec("M2p", "pfet_01v8_lvt", p["switch_pw"], p["switch_pl"], d="out", g="in", s="vdd"),
    ]
    tracks = ["vss", "in", "bias", "tail", "out", "vdd"]
    reach = {"in": "left", "bias": "left", "out": "right"}
    cell = two_row_cell("starved_inverter_n", PORTS, nmos, pmos, tracks, base=base, reach=reach)
    cell.params.update(p)
    return cell
