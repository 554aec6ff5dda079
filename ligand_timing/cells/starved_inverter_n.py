# ---------------------------------------------------------------------------
# starved_inverter_n.py   Inverter starved from below by an nfet
# ---------------------------------------------------------------------------
from ..devices import fingers
from ..rows import Spec, two_row_cell
from .. import sizing

PORTS = ("vdd", "vss", "in", "out", "bias")

SIZES = sizing.load()
DEFAULTS = {
    "starve_w":  SIZES["starve_nw"], "starve_l":  SIZES["starve_nl"],
    "switch_nw": SIZES["switch_nw"], "switch_nl": SIZES["switch_nl"],
    "switch_pw": SIZES["switch_pw"], "switch_pl": SIZES["switch_pl"],
}


def build(base=None, **params):
    p = {**DEFAULTS, **params}
    nmos = [
        Spec("M0n", "nfet_01v8_lvt", p["starve_w"], p["starve_l"], d="tail", g="bias", s="vss",
             nf=fingers(p["starve_w"])),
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
