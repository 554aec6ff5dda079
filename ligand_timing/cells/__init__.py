# ---------------------------------------------------------------------------
# cells   Cell generators, one module each
# ---------------------------------------------------------------------------
from .. import sizing
from . import delay_line, starved_inverter_n, starved_inverter_p, varactor_bank


def build_set(sizes=None):
    """Every cell drawn at one size set, by name; the sizing file by default."""
    sizes = sizing.load() if sizes is None else sizes
    csin, csip = delay_line.inverters(sizes)
    return {
        "starved_inverter_n": csin,
        "starved_inverter_p": csip,
        "varactor_bank":      varactor_bank.build(var_w=sizes["var_w"], var_l=sizes["var_l"]),
        "delay_line":         delay_line.build(**sizes),
    }
