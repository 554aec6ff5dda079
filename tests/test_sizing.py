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
    for cell in build_set().values():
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
