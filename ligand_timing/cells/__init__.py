# ---------------------------------------------------------------------------
# cells   Cell generators, one module each
# ---------------------------------------------------------------------------
from . import starved_inverter_n, starved_inverter_p

GENERATORS = {
    "starved_inverter_n": starved_inverter_n.build,
    "starved_inverter_p": starved_inverter_p.build,
}
