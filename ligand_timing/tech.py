# ---------------------------------------------------------------------------
# tech.py   SKY130 layers, drawing rules and device table
# ---------------------------------------------------------------------------
"""Every rule number the generators use lives here, in nanometres."""

GRID = 5

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li1":       (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "via":       (68, 44),
    "met2":      (69, 20),
    "npc":       (95, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "lvtn":      (125, 44),
    "li1.pin":   (67, 16),
    "li1.label": (67, 5),
    "met1.pin":  (68, 16),
    "met1.label": (68, 5),
    "met2.pin":  (69, 16),
    "met2.label": (69, 5),
}

# ---------------------------------------------------------------------------
# Drawing rules kept by the generators (nm)
# ---------------------------------------------------------------------------
RULES = {
    # diffusion and tap
    "diff.width":            150,
    "diff.space":            270,
    "diff.tap.space":        270,
    "tap.width":             410,
    "sdm.enclose.diff":      125,
    "nwell.enclose.pdiff":   180,
    "nwell.enclose.ntap":    180,
    "nwell.space.ndiff":     340,
    "nwell.space.ptap":      130,
    "nwell.width":           840,
    "nwell.space":          1270,
    # poly
    "poly.width":            150,
    "poly.space":            210,
    "poly.endcap":           130,
    "poly.space.diff":        75,
    # local interconnect contacts
    "licon.size":            170,
    "licon.space":           170,
    "licon.enclose.diff":     60,
    "licon.space.gate":       70,
    "licon.enclose.poly":     50,
    "licon.enclose.poly.end": 80,
    "licon.enclose.tap":     120,
    "polycon.space.diff":    190,
    "npc.enclose.licon":     100,
    # li1 and first metal
    "li1.width":             170,
    "li1.space":             170,
    "li1.enclose.licon.end":  80,
    "li1.area":            56100,
    "mcon.size":             170,
    "mcon.space":            190,
    "met1.width":            140,
    "met1.space":            140,
    "met1.enclose.mcon":      30,
    "met1.enclose.mcon.end":  60,
    "met1.area":           83000,
    # via and second metal
    "via.size":              150,
    "via.space":             170,
    "via.enclose":            55,
    "via.enclose.end":        85,
    "met2.width":            140,
    "met2.space":            140,
    "met2.area":           67600,
    # threshold implant
    "lvtn.enclose.gate":     180,
    "lvtn.width":            380,
    "lvtn.space":            380,
}


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
DEVICES = {
    "nfet_01v8_lvt": {
        "model": "sky130_fd_pr__nfet_01v8_lvt",
        "well": "p",
        "wmin": 420,
        "lmin": 350,
    },
    "pfet_01v8_lvt": {
        "model": "sky130_fd_pr__pfet_01v8_lvt",
        "well": "n",
        "wmin": 420,
        "lmin": 350,
    },
}

KITS = ("sky130",)


class ParameterError(ValueError):
    """A generator parameter the kit or the rules refuse."""


def check_kit(kit):
    if kit not in KITS:
        raise ParameterError(f"unknown kit {kit!r}: the generators draw for {', '.join(KITS)} only")


def to_nm(value_um, name="value"):
    """Micrometres to whole nanometres on the drawing grid."""
    try:
        value = float(value_um)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} = {value_um!r} is not a number") from None
    nm = value * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID:
        raise ParameterError(f"{name} = {value_um} um is off the {GRID} nm grid")
    return whole


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ParameterError(f"unknown device {name!r}: the generators draw {known}")
    return DEVICES[name]


def snap_up(value):
    return -(-value // GRID) * GRID


def snap_down(value):
    return (value // GRID) * GRID
