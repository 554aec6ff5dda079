# ---------------------------------------------------------------------------
# test_crossings.py   Crossing tables and the worst-crossing pick
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ligand_timing import crossings

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "fs_0c_1v00":  ("fs", 1.0, 0.0),
    "fs_0c_0v95":  ("fs", 0.95, 0.0),
    "fs_70c_1v00": ("fs", 1.0, 70.0),
    "sf_70c_1v00": ("sf", 1.0, 70.0),
    "sf_70c_1v05": ("sf", 1.05, 70.0),
    "tt_0c_1v00":  ("tt", 1.0, 0.0),
    "ff_70c_1v00": ("ff", 1.0, 70.0),
    "ss_0c_1v00":  ("ss", 1.0, 0.0),
}
BOUNDS = crossings.limits(ROOT / "signoff" / "octd_comparator.limits.toml")


def table(steps):
    return {name: {"power": 80.0, "decision_time": 0.3, "step": step} for name, step in steps.items()}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def test_the_configuration_holds_the_32_crossings():
    corners = crossings.crossing_corners(ROOT / "signoff" / "crossings.toml")
    assert len(corners) == 32
    assert corners["fs_0c_1v00"] == ("fs", 1.0, 0.0)
    assert corners["sf_70c_1v05"] == ("sf", 1.05, 70.0)
    assert {process for process, _, _ in corners.values()} == {"tt", "ss", "ff", "sf", "fs"}


def test_a_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="names no corner"):
        crossings.crossing_corners(path)


# ---------------------------------------------------------------------------
# Values table
# ---------------------------------------------------------------------------
def test_values_are_read_by_row_and_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\npower,fs_0c_1v00,91.9,nW,layout\n")
    assert crossings.read_values(path) == [("power", "fs_0c_1v00", 91.9)]


@pytest.mark.parametrize("text, message", [
    ("", "not a values table"),
    ("corner,value\nfs_0c_1v00,1\n", "not a values table"),
    ("row,where,value,unit,netlist\n", "holds no value"),
    ("row,where,value,unit,netlist\npower,fs_0c_1v00,9x,nW,layout\n", "not a number"),
    ("row,where,value,unit,netlist\npower,fs_0c_1v00,nan,nW,layout\n", "not finite"),
    ("row,where,value,unit,netlist\npower,fs_0c_1v00,91.9\n", "fields"),
])
def test_a_garbled_values_table_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        crossings.read_values(write(tmp_path, text))


def test_a_missing_values_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_values(tmp_path / "values.csv")


def test_a_crossing_without_a_figure_fails():
    corners = {"fs_0c_1v00": CORNERS["fs_0c_1v00"], "sf_70c_1v00": CORNERS["sf_70c_1v00"]}
    rows = [(row, name, 1.0) for row in crossings.BENCH_ROWS for name in corners]
    rows.remove(("step", "sf_70c_1v00", 1.0))
    with pytest.raises(ValueError, match="no step at sf_70c_1v00"):
        crossings.bench_figures(rows, corners)


def test_a_void_decision_is_missed_only_where_voids_are_allowed():
    corners = {"fs_0c_1v00": CORNERS["fs_0c_1v00"]}
    rows = [("power", "fs_0c_1v00", 80.0), ("step", "fs_0c_1v00", 1.0)]
    with pytest.raises(ValueError, match="no decision_time at fs_0c_1v00"):
        crossings.bench_figures(rows, corners)
    figures = crossings.bench_figures(rows, corners, ("power", "decision_time"))["fs_0c_1v00"]
    assert figures["decision_time"] is None
    assert crossings.missed(figures, crossings.BENCH_NAMES, BOUNDS) == ["decision_time"]


def test_a_void_step_fails_even_where_voids_are_allowed():
    corners = {"fs_0c_1v00": CORNERS["fs_0c_1v00"]}
    rows = [("power", "fs_0c_1v00", 80.0), ("decision_time", "fs_0c_1v00", 0.3)]
    with pytest.raises(ValueError, match="no step at fs_0c_1v00"):
        crossings.bench_figures(rows, corners, ("power", "decision_time"))


def test_a_figure_given_twice_fails():
    corners = {"fs_0c_1v00": CORNERS["fs_0c_1v00"]}
    rows = [(row, "fs_0c_1v00", 1.0) for row in crossings.BENCH_ROWS] + [("power", "fs_0c_1v00", 2.0)]
    with pytest.raises(ValueError, match="twice"):
        crossings.bench_figures(rows, corners)


def test_the_step_log_gives_line_and_gain():
    text = ("step bench at 0 C: line 2.65124E-07 s, high 5.3E-07 s, low 1.3E-07 s, largest step 4E-09 s\n"
            "gain_x0_ns_mv = 5.0620000000e+00\n")
    line, gain = crossings.step_log(text, "run.log")
    assert line == pytest.approx(265.124)
    assert gain == pytest.approx(5.062)


def test_a_step_log_without_the_gain_fails():
    with pytest.raises(ValueError, match="no line delay or gain"):
        crossings.step_log("step bench at 0 C: line 2.6E-07 s, high 5E-07 s\n", "run.log")


# ---------------------------------------------------------------------------
# Worst crossings
# ---------------------------------------------------------------------------
def test_the_smallest_and_largest_steps_are_picked_in_either_order():
    steps = {"fs_0c_1v00": 0.61, "tt_0c_1v00": 1.44, "sf_70c_1v00": 2.48, "ss_0c_1v00": 1.47}
    picked = crossings.worst(table(steps), CORNERS, smallest=1, largest=1)
    assert picked == ["fs_0c_1v00", "sf_70c_1v00"]

    steps["fs_0c_1v00"], steps["sf_70c_1v00"] = 2.48, 0.61
    picked = crossings.worst(table(steps), CORNERS, smallest=1, largest=1)
    assert picked == ["sf_70c_1v00", "fs_0c_1v00"]


def test_one_crossing_a_process_and_temperature_at_each_end():
    # fs at 0 C holds both smallest steps; the second pick moves on to fs at 70 C
    steps = {"fs_0c_0v95": 0.45, "fs_0c_1v00": 0.61, "fs_70c_1v00": 0.97, "tt_0c_1v00": 1.44,
             "sf_70c_1v00": 2.48, "sf_70c_1v05": 2.77, "ff_70c_1v00": 1.73}
    picked = crossings.worst(table(steps), CORNERS, smallest=2, largest=2)
    assert picked == ["fs_0c_0v95", "fs_70c_1v00", "sf_70c_1v05", "ff_70c_1v00"]


def test_too_few_crossings_to_pick_fails():
    # both crossings are fs at 0 C, so the smallest end holds one of the two asked for
    steps = {"fs_0c_0v95": 0.45, "fs_0c_1v00": 0.61}
    with pytest.raises(ValueError, match="only 1 of 2"):
        crossings.worst(table(steps), CORNERS, smallest=2, largest=0)


def test_the_spread_is_largest_over_smallest_in_either_order():
    ratio, largest, smallest = crossings.spread(table({"fs_0c_1v00": 0.5, "sf_70c_1v00": 2.0}))
    assert (ratio, largest, smallest) == (4.0, "sf_70c_1v00", "fs_0c_1v00")
    ratio, largest, smallest = crossings.spread(table({"fs_0c_1v00": 2.0, "sf_70c_1v00": 0.5}))
    assert (ratio, largest, smallest) == (4.0, "fs_0c_1v00", "sf_70c_1v00")


def test_a_zero_step_has_no_spread():
    with pytest.raises(ValueError, match="step of 0"):
        crossings.spread(table({"fs_0c_1v00": 0.0, "sf_70c_1v00": 2.0}))


# ---------------------------------------------------------------------------
# Rows missed
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("power, step, expected", [
    (150.0, 2.0, []),
    (150.01, 2.0, ["power"]),
    (150.0, 2.001, ["step"]),
    (150.01, 2.001, ["power", "step"]),
])
def test_a_figure_just_past_its_maximum_is_missed(power, step, expected):
    figures = {"power": power, "decision_time": 0.3, "step": step}
    assert crossings.missed(figures, crossings.BENCH_NAMES, BOUNDS) == expected


@pytest.mark.parametrize("range_mv, expected", [(6.0, []), (5.99, ["range"])])
def test_a_range_just_under_its_minimum_is_missed(range_mv, expected):
    figures = {"step_mv": 1.5, "range_mv": range_mv, "range_plus_mv": 7.0, "range_minus_mv": 7.0,
               "residual_steps": 0.5}
    assert crossings.missed(figures, crossings.TRIM_NAMES, BOUNDS) == expected


def test_a_row_without_a_limit_fails():
    with pytest.raises(ValueError, match="no limit for row power"):
        crossings.missed({"power": 1.0}, (("power", "power"),), {})


# ---------------------------------------------------------------------------
# Trim figures
# ---------------------------------------------------------------------------
def trim_rows(corner, steps, residuals, ranges):
    rows = []
    for sample, value in enumerate(steps, start=1):
        rows.append(("step_mismatch", f"{corner} sample {sample}", value))
    for sample, value in enumerate(residuals, start=1):
        rows.append(("residual", f"{corner} sample {sample}", value))
    for row in ("range", "range_plus", "range_minus"):
        for value in ranges:
            rows.append((row, f"{corner}, 3sigma of {len(steps)} samples", value))
    return rows


def test_trim_takes_the_largest_step_and_residual_and_the_lower_range_bound():
    rows = trim_rows("fs_0c_1v00", [0.49, 0.78], [2.10, 0.40], [0.83, 9.5])
    summary = crossings.trim_figures(rows, CORNERS)["fs_0c_1v00"]
    assert summary == {"samples": 2, "step_mv": 0.78, "residual_steps": 2.10, "range_mv": 0.83,
                       "range_plus_mv": 0.83, "range_minus_mv": 0.83}

    rows = trim_rows("fs_0c_1v00", [0.78, 0.49], [0.40, 2.10], [9.5, 0.83])
    summary = crossings.trim_figures(rows, CORNERS)["fs_0c_1v00"]
    assert (summary["step_mv"], summary["residual_steps"], summary["range_mv"]) == (0.78, 2.10, 0.83)


def test_trim_without_a_residual_fails():
    rows = [row for row in trim_rows("fs_0c_1v00", [0.5, 0.6], [0.4, 0.5], [1.0, 9.0]) if row[0] != "residual"]
    with pytest.raises(ValueError, match="no residual_steps at fs_0c_1v00"):
        crossings.trim_figures(rows, CORNERS)


def test_trim_from_different_samples_fails():
    rows = trim_rows("fs_0c_1v00", [0.5, 0.6], [0.4], [1.0, 9.0])
    with pytest.raises(ValueError, match="different samples"):
        crossings.trim_figures(rows, CORNERS)


def test_trim_at_an_unknown_corner_fails():
    rows = trim_rows("nokit_0c_1v00", [0.5, 0.6], [0.4, 0.5], [1.0, 9.0])
    with pytest.raises(ValueError, match="not crossings"):
        crossings.trim_figures(rows + trim_rows("fs_0c_1v00", [0.5, 0.6], [0.4, 0.5], [1.0, 9.0]), CORNERS)


@pytest.mark.parametrize("where", ["fs_0c_1v00", "fs_0c_1v00 sample", "sample 3"])
def test_a_garbled_sample_name_fails(where):
    with pytest.raises(ValueError, match="names no corner and sample"):
        crossings.trim_figures([("step_mismatch", where, 0.5)], CORNERS)


def test_a_range_with_one_bound_fails():
    rows = [row for row in trim_rows("fs_0c_1v00", [0.5, 0.6], [0.4, 0.5], [1.0, 9.0])
            if not (row[0] == "range_plus" and row[2] == 9.0)]
    with pytest.raises(ValueError, match="1 bounds of range_plus_mv"):
        crossings.trim_figures(rows, CORNERS)


# ---------------------------------------------------------------------------
# Tables of a size set
# ---------------------------------------------------------------------------
LIMITS = ROOT / "signoff" / "octd_comparator.limits.toml"
PAIR = """[[corner]]
name    = "fs_0c_0v95"
process = "fs"
vdd     = 0.95
temp    = 0

[[corner]]
name    = "sf_70c_1v05"
process = "sf"
vdd     = 1.05
temp    = 70
"""


def bench_folder(tmp_path, corners):
    folder = tmp_path / "benches"
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(corners):
        lines += [f"power,{corner},{80 + index},nW,layout", f"decision_time,{corner},0.5,us,layout",
                  f"step,{corner},{1.0 + index / 10},mV,layout"]
        log = folder / "spec" / "step" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"step bench at 37 C: line 2.5e-07 s, step 1e-09 s\ngain_x0_ns_mv = 4.0\n")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def trim_folder(tmp_path, corners):
    folder = tmp_path / "trim"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for row, where, value in trim_rows(corner, [1.1, 1.2], [0.5, 0.6], [7.0, 12.0]):
            lines.append(f'{row},"{where}",{value},mV,layout')
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def run_table(tmp_path, benches, *extra):
    config = tmp_path / "pair.toml"
    config.write_text(PAIR)
    output = tmp_path / "benches.csv"
    crossings.main(["table", "--config", str(config), "--limits", str(LIMITS), "--benches", str(benches),
                    "--output", str(output), *extra])
    return output.read_text().splitlines()


def test_a_signed_table_puts_the_signed_corners_ahead_of_the_crossings(tmp_path):
    benches = bench_folder(tmp_path, ["tt", "ss", "ff", "fs_0c_0v95", "sf_70c_1v05"])
    lines = run_table(tmp_path, benches, "--signed", "--command", "make attempt SET=long_switch")
    assert lines[0] == "# generated by make attempt SET=long_switch"
    assert [line.split(",")[0] for line in lines[2:]] == ["tt", "ss", "ff", "fs_0c_0v95", "sf_70c_1v05"]


def test_a_plain_table_leaves_the_signed_corners_out(tmp_path):
    benches = bench_folder(tmp_path, ["tt", "ss", "ff", "fs_0c_0v95", "sf_70c_1v05"])
    lines = run_table(tmp_path, benches)
    assert [line.split(",")[0] for line in lines[2:]] == ["fs_0c_0v95", "sf_70c_1v05"]


def test_a_signed_table_without_a_signed_corner_fails(tmp_path):
    benches = bench_folder(tmp_path, ["tt", "ff", "fs_0c_0v95", "sf_70c_1v05"])
    with pytest.raises(ValueError, match="no power, decision_time, step at ss"):
        run_table(tmp_path, benches, "--signed")


def test_every_named_trim_corner_must_have_figures(tmp_path):
    benches = bench_folder(tmp_path, ["fs_0c_0v95", "sf_70c_1v05"])
    trim = trim_folder(tmp_path, ["fs_0c_0v95"])
    named = ["--trim", str(trim), "--trim-output", str(tmp_path / "trim.csv")]
    run_table(tmp_path, benches, *named, "--trim-corners", "fs_0c_0v95")
    assert (tmp_path / "trim.csv").read_text().splitlines()[2].startswith("fs_0c_0v95,2,1.200,")
    with pytest.raises(ValueError, match="no trim figures at sf_70c_1v05"):
        run_table(tmp_path, benches, *named, "--trim-corners", "fs_0c_0v95,sf_70c_1v05")


def void_folder(tmp_path, decisions):
    """Bench folder whose values table lost the decision row, as signoff leaves it after one void run."""
    folder = bench_folder(tmp_path, list(decisions))
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("decision_time,")))
    for corner, text in decisions.items():
        if text is not None:
            log = folder / "spec" / "decision" / corner / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(text)
    return folder


def test_a_void_decision_run_reads_the_other_corners_from_their_logs(tmp_path):
    folder = void_folder(tmp_path, {"fs_0c_0v95": "decision_us = 4.19e-01\n",
                                    "sf_70c_1v05": "decision_plus_us = 0.26\n"})
    corners = {name: CORNERS[name] for name in ("fs_0c_0v95", "sf_70c_1v05")}
    table = crossings.load_benches(folder, corners, ("power", "decision_time"))
    assert table["fs_0c_0v95"]["decision_time"] == 0.419
    assert table["sf_70c_1v05"]["decision_time"] is None
    with pytest.raises(ValueError, match="no decision_time at fs_0c_0v95"):
        crossings.load_benches(folder, corners)


def test_a_void_decision_without_its_log_fails(tmp_path):
    folder = void_folder(tmp_path, {"fs_0c_0v95": "decision_us = 4.19e-01\n", "sf_70c_1v05": None})
    corners = {name: CORNERS[name] for name in ("fs_0c_0v95", "sf_70c_1v05")}
    with pytest.raises(FileNotFoundError, match="no decision bench log"):
        crossings.load_benches(folder, corners, ("power", "decision_time"))


@pytest.mark.parametrize("text, error", [("decision_us = 0.4\ndecision_us = 0.5\n", "printed 2 times"),
                                         ("decision_us = 0.4x\n", "is not a number")])
def test_a_garbled_decision_log_fails(tmp_path, text, error):
    folder = void_folder(tmp_path, {"fs_0c_0v95": text, "sf_70c_1v05": "decision_us = 0.3\n"})
    corners = {name: CORNERS[name] for name in ("fs_0c_0v95", "sf_70c_1v05")}
    with pytest.raises(ValueError, match=error):
        crossings.load_benches(folder, corners, ("power", "decision_time"))


# ---------------------------------------------------------------------------
# Corners of one row, and the trim table of several runs
# ---------------------------------------------------------------------------
ROWS = PAIR + """
[[spec]]
name    = "range_low_step"
figure  = "trim.range_mv"
min     = 6
corners = ["sf_70c_1v05", "fs_0c_0v95"]

[[spec]]
name    = "bare"
figure  = "trim.range_mv"
min     = 6
"""


def test_the_low_step_rows_name_the_crossings_under_1v4_of_step():
    config = ROOT / "signoff" / "crossings.toml"
    corners = crossings.row_corners(config, "range_low_step") + crossings.row_corners(config, "range_low_step_missed")
    assert len(corners) == len(set(corners)) == 15
    assert {"ff_0c_0v95", "ff_0c_1v00", "tt_0c_0v95", "tt_0c_1v00"} <= set(corners)
    assert "ff_0c_1v05" not in corners


def test_a_row_gives_its_corners_in_its_order(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(ROWS)
    assert crossings.row_corners(config, "range_low_step") == ["sf_70c_1v05", "fs_0c_0v95"]


@pytest.mark.parametrize("text, name, message", [
    (ROWS, "nokit", "0 rows named nokit"),
    (ROWS + '\n[[spec]]\nname = "bare"\nfigure = "trim.range_mv"\n', "bare", "2 rows named bare"),
    (ROWS, "bare", "names no corners"),
    (ROWS.replace('"fs_0c_0v95"]', '"nokit_0c_1v00"]'), "range_low_step", "nokit_0c_1v00"),
])
def test_a_row_without_its_corners_fails(tmp_path, text, name, message):
    config = tmp_path / "rows.toml"
    config.write_text(text)
    with pytest.raises(ValueError, match=message):
        crossings.row_corners(config, name)


def test_the_corners_of_several_rows_are_printed_once_in_their_order(tmp_path, capsys):
    config = tmp_path / "rows.toml"
    config.write_text(ROWS + '\n[[spec]]\nname = "other"\nfigure = "trim.range_mv"\ncorners = ["fs_0c_0v95"]\n')
    crossings.main(["corners", "--config", str(config), "--row", "other", "--row", "range_low_step"])
    assert capsys.readouterr().out.strip() == "fs_0c_0v95,sf_70c_1v05"


def run_trim(tmp_path, folders, corners):
    config = tmp_path / "pair.toml"
    config.write_text(PAIR)
    output = tmp_path / "trim.csv"
    crossings.main(["trim", "--config", str(config), "--limits", str(LIMITS), "--trim", *map(str, folders),
                    "--trim-corners", corners, "--trim-output", str(output), "--command", "make crossings-low-step"])
    return output.read_text().splitlines()


def test_the_trim_table_joins_runs_in_the_named_order(tmp_path):
    first = trim_folder(tmp_path / "first", ["fs_0c_0v95"])
    second = trim_folder(tmp_path / "second", ["sf_70c_1v05"])
    lines = run_trim(tmp_path, [first, second], "sf_70c_1v05,fs_0c_0v95")
    assert lines[0] == "# generated by make crossings-low-step"
    assert [line.split(",")[0] for line in lines[2:]] == ["sf_70c_1v05", "fs_0c_0v95"]
    assert lines[2] == "sf_70c_1v05,2,1.200,7.00,7.00,7.00,0.600,"


def test_the_trim_table_marks_a_range_under_6mv_as_missed(tmp_path):
    folder = tmp_path / "trim"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row, where, value in trim_rows("fs_0c_0v95", [1.1, 1.2], [0.5, 0.6], [5.99, 12.0]):
        lines.append(f'{row},"{where}",{value},mV,layout')
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    table = run_trim(tmp_path, [folder], "fs_0c_0v95")
    assert table[2].endswith(",5.99,5.99,5.99,0.600,range range_plus range_minus")


def test_a_corner_in_two_trim_runs_fails(tmp_path):
    first = trim_folder(tmp_path / "first", ["fs_0c_0v95"])
    second = trim_folder(tmp_path / "second", ["fs_0c_0v95"])
    with pytest.raises(ValueError, match="twice"):
        run_trim(tmp_path, [first, second], "fs_0c_0v95")


def test_a_named_corner_without_trim_figures_fails(tmp_path):
    folder = trim_folder(tmp_path, ["fs_0c_0v95"])
    with pytest.raises(ValueError, match="no trim figures at sf_70c_1v05"):
        run_trim(tmp_path, [folder], "fs_0c_0v95,sf_70c_1v05")


def test_a_missing_trim_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_trim(tmp_path, [tmp_path / "nothing"], "fs_0c_0v95")


def test_the_trim_action_needs_its_runs_and_corners(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["trim", "--trim-corners", "fs_0c_0v95"])
    with pytest.raises(SystemExit):
        crossings.main(["trim", "--trim", str(tmp_path)])


def test_the_table_action_takes_one_trim_run(tmp_path):
    benches = bench_folder(tmp_path, ["fs_0c_0v95", "sf_70c_1v05"])
    trim = trim_folder(tmp_path, ["fs_0c_0v95"])
    with pytest.raises(SystemExit):
        run_table(tmp_path, benches, "--trim", str(trim), str(trim), "--trim-corners", "fs_0c_0v95")


# ---------------------------------------------------------------------------
# Reading a trim table back
# ---------------------------------------------------------------------------
TRIM_TABLE = """# generated by make crossings-low-step
corner,samples,step_mv,range_mv,range_plus_mv,range_minus_mv,residual_steps,missed
ff_0c_1v00,40,1.260,5.48,5.10,5.09,0.950,range range_plus range_minus
tt_0c_1v00,40,1.400,6.20,6.30,6.10,0.900,
"""


def test_a_trim_table_reads_back_as_written(tmp_path):
    summary = {"ff_0c_1v00": {"samples": 40, "step_mv": 1.26, "range_mv": 5.48, "range_plus_mv": 5.10,
                              "range_minus_mv": 5.09, "residual_steps": 0.95}}
    path = tmp_path / "trim.csv"
    crossings.write_trim(summary, BOUNDS, path, "make crossings-low-step")
    table = crossings.read_trim(path)
    assert table["ff_0c_1v00"] == {**summary["ff_0c_1v00"], "missed": ("range", "range_plus", "range_minus")}


@pytest.mark.parametrize("text, message", [
    ("", "generated by"),
    (TRIM_TABLE.split("\n", 1)[1], "generated by"),
    (TRIM_TABLE.replace("range_plus_mv,range_minus_mv", "range_minus_mv,range_plus_mv"), "not a trim table"),
    (TRIM_TABLE.replace("5.48,5.10", "5.48"), "fields"),
    (TRIM_TABLE.replace("5.10", "nan"), "not finite"),
    (TRIM_TABLE.replace("5.10", "5.1x"), "not a number"),
    (TRIM_TABLE.replace("ff_0c_1v00,40", "ff_0c_1v00,4.5"), "count of samples"),
    (TRIM_TABLE.replace("range range_plus", "range nokit"), "unknown rows nokit"),
    (TRIM_TABLE + TRIM_TABLE.splitlines()[2] + "\n", "twice"),
    ("\n".join(TRIM_TABLE.splitlines()[:2]) + "\n", "holds no corner"),
])
def test_a_garbled_trim_table_fails(tmp_path, text, message):
    path = tmp_path / "trim.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        crossings.read_trim(path)


def test_a_missing_trim_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_trim(tmp_path / "trim.csv")


def test_the_low_step_rows_split_the_committed_table_by_its_misses():
    config = ROOT / "signoff" / "crossings.toml"
    table = crossings.read_trim(ROOT / "doc" / "crossings_trim_low_step.csv")
    for row in ("range", "range_plus", "range_minus"):
        met = crossings.row_corners(config, f"{row}_low_step")
        missed = crossings.row_corners(config, f"{row}_low_step_missed")
        assert sorted(met + missed) == sorted(table), row
        assert [name for name in met if row in table[name]["missed"]] == [], row
        assert [name for name in missed if row not in table[name]["missed"]] == [], row


def test_the_low_step_target_runs_every_low_step_crossing():
    line = re.search(r"^LOW_STEP = \$\$\(\$\(PYTHON\) (.*)\)$", (ROOT / "Makefile").read_text(), re.M)
    assert line, "no LOW_STEP line in the Makefile"
    printed = subprocess.run([sys.executable, *line.group(1).split()], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip().split(",")
    table = crossings.read_trim(ROOT / "doc" / "crossings_trim_low_step.csv")
    assert sorted(printed) == sorted(table)
    assert len(printed) == 15
