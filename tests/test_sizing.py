# ---------------------------------------------------------------------------
# test_sizing.py   Sizing file that the cell generators read
# ---------------------------------------------------------------------------
import json

import pytest

from ligand_timing import sizing
from ligand_timing.cells import build_set
from ligand_timing.model import sets
from ligand_timing.tech import ParameterError


def test_cells_draw_the_chosen_sizes():
    chosen = sizing.load()
    for name, cell in build_set().items():
        # the phase detector draws its own fixed sizes
        if name == "phase_detector":
            assert not set(sizing.KEYS) & set(cell.params)
            continue
        assert {key: cell.params[key] for key in sizing.KEYS} == chosen
    assert set(sets.SETS) >= {"start"}


def test_round_trip(tmp_path):
    path = tmp_path / "sizing.json"
    sizing.write(sets.sizes_of("large"), "set large", "test", path)
    assert sizing.load(path)["var_w"] == sets.SETS["large"]["var_w"]


@pytest.mark.parametrize("text", ["", "{", "[]", '{"sizes": {"var_w": 1.0}}'])
def test_bad_file_refused(tmp_path, text):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(ParameterError):
        sizing.load(path)


def test_non_positive_size_refused(tmp_path):
    path = tmp_path / "sizing.json"
    sizes = dict(sets.sizes_of("start"), var_w=0)
    path.write_text(json.dumps({"sizes": sizes}))
    with pytest.raises(ParameterError, match="var_w"):
        sizing.load(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(ParameterError, match="can't be read"):
        sizing.load(tmp_path / "none.json")


def test_unknown_set_refused():
    with pytest.raises(SystemExit):
        sets.main(["huge"])


# ---------------------------------------------------------------------------
# Drawn set against the budgets, from the pair round table
# ---------------------------------------------------------------------------
def drawn_rows():
    import csv
    import re
    from pathlib import Path

    origin = json.loads(sizing.SIZING.read_text())["origin"]
    name = re.match(r"set (\S+) of the offset sizing study", origin).group(1)
    table = Path(__file__).resolve().parent.parent / "doc" / "sizing_pair_round.csv"
    lines = [line for line in table.read_text().splitlines() if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        if row["set"] != name:
            continue
        for key, value in row.items():
            try:
                row[key] = float(value)
            except ValueError:
                pass
        rows.append(row)
    return name, rows


def test_drawn_set_is_in_the_table():
    name, rows = drawn_rows()
    assert [row["corner"] for row in rows] == ["tt", "ss", "ff"], f"set {name} is not in the table"


# Only a missed budget may fail here; a table without the set raises
# something else, which fails the test outright.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="on the pair tuned38 has a worst ff step of 1.82 mV over 40 samples against 1.8 mV, and "
                          "draws 78.25 nW at tt and 131.2 nW at ff against 28 and 100 nW "
                          "(doc/sizing_pair_round.csv), listed as misses:sizing_power_step_budgets in signoff/pending")
def test_drawn_set_meets_every_budget():
    from ligand_timing.model import study
    name, rows = drawn_rows()
    if [row["corner"] for row in rows] != ["tt", "ss", "ff"]:
        raise LookupError(f"set {name} is not in the table")
    assert study.verdict(rows) == []
