# ---------------------------------------------------------------------------
# cells   Cell generators, one module each
# ---------------------------------------------------------------------------
from . import delay_line, starved_inverter_n, starved_inverter_p, varactor_bank

GENERATORS = {
    "starved_inverter_n": starved_inverter_n.build,
    "starved_inverter_p": starved_inverter_p.build,
    "varactor_bank":      varactor_bank.build,
    "delay_line":         delay_line.build,
}
