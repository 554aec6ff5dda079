# ---------------------------------------------------------------------------
# cells   Cell generators, one module each
# ---------------------------------------------------------------------------
from .. import sizing
from ..floorplan import Floorplan
from . import delay_line, line_pair, octd_comparator, phase_detector, starved_inverter_n, starved_inverter_p, varactor_bank


def build_set(sizes=None):
    """Every cell drawn at one size set, by name; the sizing file by default."""
    sizes = sizing.load() if sizes is None else sizes
    plan = Floorplan(sizes)
    line = delay_line.build(**sizes)
    pair = line_pair.build(line)
    detector = phase_detector.build()
    return {
        "starved_inverter_n": starved_inverter_n.build(plan=plan),
        "starved_inverter_p": starved_inverter_p.build(plan=plan),
        "varactor_bank":      varactor_bank.build(plan=plan),
        "delay_line":         line,
        "line_pair":          pair,
        "phase_detector":     detector,
        "octd_comparator":    octd_comparator.build(line, pair, detector),
    }
