# ---------------------------------------------------------------------------
# delay.py   Delay line model and varactor sizing
# ---------------------------------------------------------------------------
"""Delay model of the VCDL pair, after "Offset-calibrated time-domain
comparator for a 10-bit SAR ADC", sections III and IV (eqs. 1 to 8).

Quantities are SI (s, V, A, F) inside. Figures for people are in ns and mV.
"""
import argparse
import json
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

from ..corners import corners

BOLTZMANN = 1.380649e-23
PFET = "sky130_fd_pr__pfet_01v8_lvt"
CHARACTERISATION = Path(__file__).with_name("characterisation.json")

# ---------------------------------------------------------------------------
# Budgets of the sizing
# ---------------------------------------------------------------------------
VRES        = 2.0e-3     # eq. 7 resolution, the step row's limit
ZETA        = 3.0
STEP_LIMIT  = 1.8e-3     # step plus 3 sigma of its own spread, at ff
RANGE_FLOOR = 6.5e-3     # eq. 8 with 3 sigma of offset, every corner
GRID        = 5e-9
WIDTH_MIN   = 0.42e-6
WIDTH_MAX   = 10e-6


# ---------------------------------------------------------------------------
# Stage parameters
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    """One CSIn and CSIp stage at one corner."""
    vdd: float
    idn: float           # M0n at vcn = vdd/2, CSIn output still at vdd
    idp: float           # M0p at vcp = vdd/2, CSIp output still at vss
    gm_id_n: float
    gm_id_p: float
    cl1: float
    cl2: float           # CSIp load without the varactor
    cvar_on: float       # varactor node at vdd (bit 1)
    cvar_off: float      # varactor node at vss (bit 0)
    nu_n: float
    nu_p: float
    eta_n: float
    eta_p: float
    sigma_tdn: float     # relative
    sigma_tdp: float     # relative, bit 1, varactor spread included
    N: int = 7
    sigma_cvar: float = 0.05
    var_w: float = None  # width and length at which cvar was taken
    var_l: float = None
    temp: float = 27.0
    alpha_n: float = None
    alpha_p: float = None
    eta_v: float = None  # shape factor of the varactor's share; None takes eta_p
    kappa_n: float = None  # stage delay set by Idn, over tdn; None takes 1
    kappa_p: float = None  # stage delay set by Idp, over tdp at bit 1
    kappa_v: float = None  # share of a cleared varactor's delay set by Idp

    def cvar(self, bit):
        return self.cvar_on if bit else self.cvar_off

    @property
    def has_noise(self):
        return self.alpha_n is not None and self.alpha_p is not None


OPTIONAL = ("var_w", "var_l", "alpha_n", "alpha_p", "eta_v", "kappa_n", "kappa_p", "kappa_v")
SHARES = ("kappa_n", "kappa_p", "kappa_v")
POSITIVE = ("vdd", "idn", "idp", "gm_id_n", "gm_id_p", "cl1", "cl2", "cvar_on", "cvar_off", "nu_n", "nu_p")


def checked(stage):
    """Returns the stage, or raises ValueError on a value the model can't use."""
    for item in fields(stage):
        value = getattr(stage, item.name)
        if value is None and item.name in OPTIONAL:
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{item.name} = {value!r} is not a finite number")
    for name in POSITIVE:
        if getattr(stage, name) <= 0:
            raise ValueError(f"{name} must be positive, not {getattr(stage, name)}")
    if stage.eta_n <= -1 or stage.eta_p <= -1 or (stage.eta_v is not None and stage.eta_v <= -1):
        raise ValueError("eta must stay above -1")
    for name in SHARES:
        if getattr(stage, name) is not None and getattr(stage, name) <= 0:
            raise ValueError(f"{name} must be positive, not {getattr(stage, name)}")
    if min(stage.sigma_tdn, stage.sigma_tdp, stage.sigma_cvar) < 0:
        raise ValueError("a sigma is negative")
    if stage.cvar_on <= stage.cvar_off:
        raise ValueError(f"cvar_on ({stage.cvar_on}) must exceed cvar_off ({stage.cvar_off})")
    if stage.N < 1:
        raise ValueError("N must be at least 1")
    return stage


def thermometer(x, n=7):
    """The word with x bits cleared from bit 0 upward (bit i is word[i])."""
    if not 0 <= x <= n:
        raise ValueError(f"x = {x} is outside 0 to {n}")
    return tuple(0 if index < x else 1 for index in range(n))


def as_word(stage, word):
    bits = thermometer(word, stage.N) if isinstance(word, int) else tuple(word)
    if len(bits) != stage.N or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a word holds {stage.N} bits of 0 or 1, not {word!r}")
    return bits


# ---------------------------------------------------------------------------
# Delays (eqs. 1 and 2)
# ---------------------------------------------------------------------------
def tsn(stage):
    return stage.nu_n * stage.cl1 / stage.idn


def tsp(stage, bit):
    return stage.nu_p * (stage.cl2 + stage.cvar(bit)) / stage.idp


def tdn(stage):
    return (1 + stage.eta_n) * tsn(stage)


def tdp(stage, bit):
    """(1 + eta_p) tsp at bit 1. A cleared bit takes its varactor's share off
    with its own factor eta_v, because the input edge sets part of the CSIp
    delay and that part does not scale with the load."""
    eta_v = stage.eta_p if stage.eta_v is None else stage.eta_v
    cleared = stage.nu_p * (stage.cvar(1) - stage.cvar(bit)) / stage.idp
    return (1 + stage.eta_p) * tsp(stage, 1) - (1 + eta_v) * cleared


def dummy_delay(stage):
    return 2 * (tdn(stage) + tdp(stage, 1))


def line_delay(stage, word):
    """Td of one line. word is the bit list or the number of cleared bits."""
    bits = as_word(stage, word)
    return sum(tdp(stage, bit) for bit in bits) + stage.N * tdn(stage) + dummy_delay(stage)


# ---------------------------------------------------------------------------
# Delay set by the starving currents
# ---------------------------------------------------------------------------
def fraction(value):
    return 1.0 if value is None else value


def set_by_idn(stage):
    """Stage delay that scales with 1/Idn (s). It can exceed tdn, because the
    mid edge that Idn sets also paces the following CSIp."""
    return fraction(stage.kappa_n) * tdn(stage)


def set_by_idp(stage, bit):
    """Stage delay that scales with 1/Idp (s). The series switch and the input
    edge set the rest of tdp, so a cleared bit takes off only kappa_v of its
    own delay."""
    cleared = tdp(stage, 1) - tdp(stage, bit)
    return fraction(stage.kappa_p) * tdp(stage, 1) - fraction(stage.kappa_v) * cleared


# ---------------------------------------------------------------------------
# Gain and step (eq. 3)
# ---------------------------------------------------------------------------
def gain(stage, x):
    """d(Td+ - Td-)/dV with x bits cleared on the slower line, the other at all ones.

    Each starving device weighs only the delay it sets. Without kappa this is
    eq. 3, with tdp of each trimmable stage the mean over both lines.
    """
    slow = as_word(stage, x)
    mean_p = sum(set_by_idp(stage, bit) + set_by_idp(stage, 1) for bit in slow) / 2
    return (stage.gm_id_p * (mean_p + 2 * set_by_idp(stage, 1))
            + stage.gm_id_n * (stage.N + 2) * set_by_idn(stage))


def step(stage, x):
    """Input-referred step from x to x + 1 cleared bits (V)."""
    if not 0 <= x < stage.N:
        raise ValueError(f"a step is taken from x = 0 to {stage.N - 1}, not {x}")
    return (line_delay(stage, x) - line_delay(stage, x + 1)) / gain(stage, x)


# ---------------------------------------------------------------------------
# Mismatch and noise (eqs. 4 to 6)
# ---------------------------------------------------------------------------
def varactor_sigma_p(stage):
    """The varactor part of sigma_tdp, its spread times its share of the load."""
    return stage.sigma_cvar * (stage.cvar_on / (stage.cl2 + stage.cvar_on))


def current_sigma_p(stage):
    """The M0p current part of sigma_tdp, with the varactor part taken out."""
    rest = stage.sigma_tdp ** 2 - varactor_sigma_p(stage) ** 2
    if rest < -1e-12:
        raise ValueError("sigma_tdp is smaller than its own varactor part")
    return math.sqrt(max(rest, 0.0))


def spread_n(stage):
    """Delay spread (s) of one stage from its M0n current."""
    return stage.sigma_tdn * set_by_idn(stage)


def spread_p(stage, bit):
    """Delay spread (s) of one CSIp. The current part follows the delay set
    by Idp, the varactor part the whole delay."""
    return math.hypot(current_sigma_p(stage) * set_by_idp(stage, bit), varactor_sigma_p(stage) * tdp(stage, bit))


def variance_mismatch(stage, word=0):
    """Eq. 4, with each CSIp taken at its own bit. Without kappa it reduces
    to the paper's (N + 2)(sigma_tdp^2 + sigma_tdn^2) when every bit is 1."""
    bits = as_word(stage, word)
    sp = [spread_p(stage, bit) for bit in bits] + [spread_p(stage, 1)] * 2
    return sum(value ** 2 for value in sp) + (stage.N + 2) * spread_n(stage) ** 2


def variance_noise(stage):
    """Eq. 5. The noise factors alpha are not characterised yet, so this
    raises rather than return a zero."""
    if not stage.has_noise:
        raise ValueError("alpha_n and alpha_p are not set, so eq. 5 can't be evaluated")
    kt = BOLTZMANN * (stage.temp + 273.15)
    return (stage.N + 2) * kt * (tsp(stage, 1) / (stage.nu_p * stage.idp) * stage.alpha_p
                                 + tsn(stage) / (stage.nu_n * stage.idn) * stage.alpha_n)


def variance_difference(stage, x=0, kmis=1.0, knoise=1.0):
    """Eq. 6 for the slower line at x cleared bits and the other at all ones.

    Noise enters only where the stage carries alpha_n and alpha_p. Without
    them the figure is mismatch alone.
    """
    mismatch = variance_mismatch(stage, x) + variance_mismatch(stage, 0)
    noise = 2 * variance_noise(stage) if stage.has_noise else 0.0
    return kmis * mismatch + knoise * noise


def offset_sigma(stage, x=0, kmis=1.0, knoise=1.0):
    return math.sqrt(variance_difference(stage, x, kmis, knoise)) / gain(stage, x)


def step_sigma(stage, x):
    """Spread of step(x) over mismatch samples (V).

    The step's delay is (1 + eta_v) nu_p dCvar / Idp of one stage, of which
    kappa_v scales with Idp, so it spreads with that share of the M0p current
    and with the whole varactor. The gain spreads with the delay each
    starving current sets in every stage of both lines, each line taking
    half of it.
    """
    kappa_v = fraction(stage.kappa_v)
    delta = (kappa_v * current_sigma_p(stage)) ** 2 + stage.sigma_cvar ** 2

    slow = as_word(stage, x)
    bits = list(slow) + [1] * (stage.N + 4)
    varactor = varactor_sigma_p(stage)
    spread_gain = sum((stage.gm_id_p / 2 * math.hypot(current_sigma_p(stage) * set_by_idp(stage, bit),
                                                     kappa_v * varactor * tdp(stage, bit))) ** 2 for bit in bits)
    spread_gain += 2 * (stage.N + 2) * (stage.gm_id_n / 2 * spread_n(stage)) ** 2

    relative = math.sqrt(delta + spread_gain / gain(stage, x) ** 2)
    return step(stage, x) * relative


# ---------------------------------------------------------------------------
# Sizing inequality and range (eqs. 7 and 8)
# ---------------------------------------------------------------------------
def margin_eq7(stage, vres=VRES, zeta=ZETA, kmis=1.0, knoise=1.0):
    """G_VT1 Vres less the one-varactor delay and zeta sigma(dTd), in seconds.

    Negative means eq. 7 as the paper writes it is not met.
    """
    one = tdp(stage, 1) - tdp(stage, 0)
    return gain(stage, 1) * vres - one - zeta * math.sqrt(variance_difference(stage, 1, kmis, knoise))


def range_eq8(stage, zeta=ZETA, kmis=1.0, knoise=1.0):
    """|Vos max| of eq. 8 (V): all N varactors of the slower line cleared."""
    n = stage.N
    shift = n * (tdp(stage, 1) - tdp(stage, 0))
    sigma = math.sqrt(variance_difference(stage, n, kmis, knoise))
    return (shift - zeta * sigma) / gain(stage, n)


def scaled(stage, width):
    """The stage with a varactor of the given width (m) at the same length.

    cvar scales with width. The varactor part of sigma_tdp follows its new
    share of the CSIp load.
    """
    if stage.var_w is None:
        raise ValueError("the stage does not record the varactor width it was taken at")
    ratio = width / stage.var_w
    current = current_sigma_p(stage)
    on, off = stage.cvar_on * ratio, stage.cvar_off * ratio
    share = on / (stage.cl2 + on)
    sigma = math.sqrt(current ** 2 + (stage.sigma_cvar * share) ** 2)
    return replace(stage, cvar_on=on, cvar_off=off, sigma_tdp=sigma, var_w=width)


def with_varactor_sigma(stage, sigma_cvar):
    """The stage with another relative spread of the varactor, its current
    part of sigma_tdp kept."""
    if sigma_cvar < 0:
        raise ValueError(f"a spread can't be negative, not {sigma_cvar}")
    current = current_sigma_p(stage)
    sigma = math.hypot(current, sigma_cvar * (stage.cvar_on / (stage.cl2 + stage.cvar_on)))
    return replace(stage, sigma_cvar=sigma_cvar, sigma_tdp=sigma)


# ---------------------------------------------------------------------------
# Varactor sizing
# ---------------------------------------------------------------------------
@dataclass
class Sizing:
    width: float          # m, None where no width is chosen
    reason: str
    figures: dict         # corner to figures in mV at the width reported

    @property
    def width_um(self):
        return None if self.width is None else round(self.width * 1e6, 4)


def figures(stage, zeta=ZETA):
    """Step, spread, offset and range of one stage set (mV)."""
    steps = [step(stage, x) for x in range(stage.N)]
    largest = max(range(stage.N), key=lambda x: steps[x])
    worst = max(step(stage, x) + zeta * step_sigma(stage, x) for x in range(stage.N))
    return {
        "step_mv":        1e3 * max(steps),
        "step_sigma_mv":  1e3 * step_sigma(stage, largest),
        "step_min_mv":    1e3 * min(steps),
        "step_3sigma_mv": 1e3 * worst,
        "offset_mv":      1e3 * offset_sigma(stage, 0),
        "range_mv":       1e3 * range_eq8(stage, zeta),
        "eq7_margin_mv":  1e3 * margin_eq7(stage, zeta=zeta) / gain(stage, 1),
        "gain_ns_mv":     gain(stage, 0) * 1e9 / 1e3,
        "line_ns":        line_delay(stage, 0) * 1e9,
    }


_accepted = {}


def device_size_test(width, length):
    """True where the kit's pfet runs an operating point at every corner."""
    key = (round(width * 1e9), round(length * 1e9))
    if key not in _accepted:
        from ..checks import device_sizes
        _accepted[key] = device_sizes.check([(PFET, *key)]) == []
    return _accepted[key]


def sizing(stages, step_limit=STEP_LIMIT, range_floor=RANGE_FLOOR, step_corners=("ff",),
           width_min=WIDTH_MIN, width_max=WIDTH_MAX, accept=device_size_test, zeta=ZETA):
    """Chooses the varactor width (m) that keeps every budget, or says why none does.

    stages maps corner names to Stage sets taken at one varactor size. Every
    candidate is on the 5 nm grid. Among the widths that meet both budgets the
    one farthest in mV from the nearer budget is taken. accept() may still
    refuse it, after which the next is tried.
    """
    missing = [corner for corner in step_corners if corner not in stages]
    if missing:
        raise ValueError(f"no stage set for {', '.join(missing)}")
    lengths = {stage.var_l for stage in stages.values()}
    if len(lengths) != 1 or None in lengths:
        raise ValueError("every corner must record the same varactor length")
    length = lengths.pop()

    first = math.ceil(round(width_min / GRID, 6))
    last = math.floor(round(width_max / GRID, 6))
    if first > last:
        raise ValueError("the width window holds no grid point")

    rows = []
    for count in range(first, last + 1):
        width = count * GRID
        table = {corner: figures(scaled(stage, width), zeta) for corner, stage in stages.items()}
        worst_step = max(table[corner]["step_3sigma_mv"] for corner in step_corners)
        low_corner = min(table, key=lambda corner: table[corner]["range_mv"])
        rows.append((width, table, worst_step, low_corner, table[low_corner]["range_mv"]))
        # the step grows with width, so nothing wider can meet it again
        if worst_step > step_limit * 1e3:
            break

    limit_mv, floor_mv = step_limit * 1e3, range_floor * 1e3
    note = "" if all(stage.has_noise for stage in stages.values()) else "; noise left out of eq. 6 (no alpha)"
    step_ok = [row for row in rows if row[2] <= limit_mv]
    both = [row for row in step_ok if row[4] >= floor_mv]

    if not step_ok:
        width, table, worst, _, _ = rows[0]
        corner = max(step_corners, key=lambda name: table[name]["step_3sigma_mv"])
        return Sizing(None, f"the step budget fails at every width: at W = {width * 1e6:.3f} um the {corner} "
                            f"step with its 3 sigma spread is {worst:.3f} mV, {worst - limit_mv:.3f} mV over "
                            f"{limit_mv:.3g} mV{note}", table)
    if not both:
        width, table, _, corner, low = max(step_ok, key=lambda row: row[4])
        return Sizing(None, f"the range budget fails wherever the step budget holds: at W = {width * 1e6:.3f} um "
                            f"the range at {corner} is {low:.3f} mV, {floor_mv - low:.3f} mV short of "
                            f"{floor_mv:.3g} mV{note}", table)

    def slack(row):
        return min(limit_mv - row[2], row[4] - floor_mv)

    refused = []
    for width, table, worst, corner, low in sorted(both, key=lambda row: (-slack(row), row[0])):
        if accept is not None and not accept(width, length):
            refused.append(width)
            continue
        return Sizing(width, f"W = {width * 1e6:.3f} um: step with 3 sigma spread {worst:.3f} mV "
                             f"(at most {limit_mv:.3g} mV), smallest range {low:.3f} mV at {corner} "
                             f"(at least {floor_mv:.3g} mV){note}", table)
    span = f"{min(refused) * 1e6:.3f} to {max(refused) * 1e6:.3f} um"
    return Sizing(None, f"every width that meets both budgets ({span}) was refused by the device-size test{note}",
                  both[0][1])


# ---------------------------------------------------------------------------
# Characterisation results
# ---------------------------------------------------------------------------
def load(path=CHARACTERISATION):
    """Corner name to Stage, from the committed characterisation."""
    with open(path) as handle:
        data = json.load(handle)
    if not isinstance(data, dict) or next(iter(data), None) != "generated":
        raise ValueError(f"{path} does not start with its 'generated' key")
    table = data.get("corners")
    if not isinstance(table, dict) or not table:
        raise ValueError(f"{path} holds no corner")
    names = {item.name for item in fields(Stage)}
    stages = {}
    for corner, entry in table.items():
        values = entry.get("parameters") if isinstance(entry, dict) else None
        if not isinstance(values, dict):
            raise ValueError(f"{path}: corner {corner} has no parameters")
        unknown = set(values) - names
        if unknown:
            raise ValueError(f"{path}: corner {corner} has unknown parameters {sorted(unknown)}")
        try:
            stage = Stage(**values)
        except TypeError as error:
            raise ValueError(f"{path}: corner {corner}: {error}") from None
        try:
            stages[corner] = checked(stage)
        except ValueError as error:
            raise ValueError(f"{path}: corner {corner}: {error}") from None
    return stages


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures and varactor size from the characterisation.")
    parser.add_argument("--json", default=str(CHARACTERISATION))
    parser.add_argument("--no-size-test", action="store_true", help="skip the device-size test of the width")
    parser.add_argument("--varactor-sigma", type=float,
                        help="relative spread of the varactor in place of the characterised one")
    args = parser.parse_args(argv)
    stages = load(args.json)
    if args.varactor_sigma is not None:
        stages = {corner: with_varactor_sigma(stage, args.varactor_sigma) for corner, stage in stages.items()}
        print(f"varactor spread: {100 * args.varactor_sigma:g} % at every corner")

    print(f"{'corner':<12}{'Td ns':>9}{'G ns/mV':>10}{'step mV':>10}{'sigma mV':>10}{'step+3s':>10}"
          f"{'offset mV':>11}{'range mV':>10}{'eq7 mV':>9}")
    for corner, stage in stages.items():
        row = figures(stage)
        print(f"{corner:<12}{row['line_ns']:>9.1f}{row['gain_ns_mv']:>10.3f}{row['step_mv']:>10.3f}"
              f"{row['step_sigma_mv']:>10.4f}{row['step_3sigma_mv']:>10.3f}{row['offset_mv']:>11.3f}"
              f"{row['range_mv']:>10.3f}{row['eq7_margin_mv']:>9.3f}")
    if not all(stage.has_noise for stage in stages.values()):
        print("noise: left out of eq. 6, the stages carry no alpha")

    # The budgets are set at the locked corners, so the skewed crossings are
    # printed but not sized on.
    locked = {corner: stage for corner, stage in stages.items() if corner in corners()}
    result = sizing(locked, accept=None if args.no_size_test else device_size_test)
    print(f"sizing: {result.reason}")
    return 0 if result.width is not None else 1


if __name__ == "__main__":
    sys.exit(main())
