# ---------------------------------------------------------------------------
# starved_inverter_p.py   Inverter starved from above by a pfet
# ---------------------------------------------------------------------------
from ..devices import fingers
from ..rows import Spec, two_row_cell
from .. import sizing

PORTS = ("vdd", "vss", "in", "out", "bias")

SIZES = sizing.load()
DEFAULTS = {
    "starve_w":  SIZES["starve_pw"], "starve_l":  SIZES["starve_pl"],
    "switch_nw": SIZES["switch_nw"], "switch_nl": SIZES["switch_nl"],
    "switch_pw": SIZES["switch_pw"], "switch_pl": SIZES["switch_pl"],
}


def build(base=None, **params):
    p = {**DEFAULTS, **params}
    nmos = [
        Spec("M2n", "nfet_01v8_lvt", p["switch_nw"], p["switch_nl"], d="out", g="in", s="vss"),
    ]
    pmos = [
        Spec("M0p", "pfet_01v8_lvt", p["starve_w"], p["starve_l"], d="head", g="bias", s="vdd",
             nf=fingers(p["starve_w"])),
        Spec("M1p", "pfet_01v8_lvt", p["switch_pw"], p["switch_pl"], d="out", g="in", s="head"),
    ]
    tracks = ["vss", "in", "head", "bias", "out", "vdd"]
    reach = {"in": "left", "bias": "left", "out": "right"}
    cell = two_row_cell("starved_inverter_p", PORTS, nmos, pmos, tracks, base=base, reach=reach)
    cell.params.update(p)
    return cell
