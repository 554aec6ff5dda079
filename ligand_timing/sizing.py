# ---------------------------------------------------------------------------
# sizing.py   Device sizes that the cell generators draw
# ---------------------------------------------------------------------------
import json
from pathlib import Path

from .tech import ParameterError

SIZING = Path(__file__).with_name("sizing.json")
KEYS = ("starve_nw", "starve_nl", "starve_pw", "starve_pl",
        "switch_nw", "switch_nl", "switch_pw", "switch_pl", "var_w", "var_l")


def load(path=SIZING):
    """The chosen sizes in um; raises on a missing, garbled or incomplete file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"the sizing file {path} can't be read: {error}") from None
    sizes = data.get("sizes") if isinstance(data, dict) else None
    if not isinstance(sizes, dict) or set(sizes) != set(KEYS):
        raise ParameterError(f"the sizing file {path} must give exactly {', '.join(KEYS)}")
    for key, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ParameterError(f"{key} = {value!r} in {path} is not a positive size")
    return {key: float(sizes[key]) for key in KEYS}


def write(sizes, origin, command, path=SIZING):
    missing = set(KEYS) - set(sizes)
    if missing:
        raise ParameterError(f"sizes missing: {', '.join(sorted(missing))}")
    data = {"generated": f"by {command}; rerun it, do not edit",
            "origin": origin,
            "sizes": {key: sizes[key] for key in KEYS}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return path
