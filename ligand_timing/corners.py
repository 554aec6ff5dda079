# ---------------------------------------------------------------------------
# corners.py   Corners and model library of the specification
# ---------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "octd_comparator.limits.toml"


def corners(path=LIMITS):
    """Corner name to (process, vdd, temp), as the locked limits give them."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])}
    if not found:
        raise ValueError(f"{path} names no corner")
    return found


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    return library
