# ---------------------------------------------------------------------------
# test_datasheet.py   Datasheet readers and the floorplan's imports
# ---------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

import ligand_timing
from ligand_timing import datasheet

PACKAGE = Path(ligand_timing.__file__).parent


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
def imported_modules(source, module):
    """Absolute names of every module and name that the source of a module imports."""
    modules = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            modules += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = module.split(".")[:-node.level]
                base = ".".join(parent + ([base] if base else []))
            modules += [base] + [f"{base}.{alias.name}" for alias in node.names]
    return modules


def cells_imports(modules):
    return [name for name in modules if name == "ligand_timing.cells" or name.startswith("ligand_timing.cells.")]


def test_floorplan_does_not_import_the_cells():
    modules = imported_modules((PACKAGE / "floorplan.py").read_text(), "ligand_timing.floorplan")
    assert modules, "no import found in floorplan.py"
    assert not cells_imports(modules), f"floorplan.py imports {cells_imports(modules)}"


def test_import_check_sees_an_import_inside_a_function():
    source = "from . import tech\n\ndef main():\n    from .cells import build_set\n"
    assert cells_imports(imported_modules(source, "ligand_timing.floorplan")) == [
        "ligand_timing.cells", "ligand_timing.cells.build_set"]
    assert cells_imports(imported_modules("import ligand_timing.cells.delay_line\n", "ligand_timing.floorplan"))


# ---------------------------------------------------------------------------
# Datasheet readers
# ---------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"


def test_trim_trace_replays_the_search():
    conversions, calibrated = datasheet.parse_trim((CASES / "datasheet_trim.txt").read_text(), "case")
    assert calibrated == (0, 2)
    assert datasheet.calibration_trace(conversions, calibrated, "case") == [
        (0, 0, 0, 0), (1, 0, 4, 1), (2, 0, 2, 0), (3, 0, 3, 1), (4, 0, 2, None)]


def test_trim_trace_refuses_words_the_search_does_not_give():
    text = (CASES / "datasheet_trim.txt").read_text().replace("trim calibrated 0 2", "trim calibrated 0 3")
    conversions, calibrated = datasheet.parse_trim(text, "case")
    with pytest.raises(datasheet.DatasheetError, match="calibrated words 0 3"):
        datasheet.calibration_trace(conversions, calibrated, "case")


@pytest.mark.parametrize("garbled", ["trim conversion 2 0 2 0 1.42E-07 1.37E-07 5E-09 0.0001",
                                     "trim conversion 2 0 2 0 1.42E-07 nan 5E-09 0.0001 1.0",
                                     "trim conversion 2 0 2.5 0 1.42E-07 1.37E-07 5E-09 0.0001 1.0"])
def test_garbled_trim_line_fails(garbled):
    lines = (CASES / "datasheet_trim.txt").read_text().splitlines()
    lines[3] = garbled
    with pytest.raises(datasheet.DatasheetError, match="case"):
        datasheet.parse_trim("\n".join(lines), "case")


def test_step_of_each_bit_from_a_step_log():
    step = datasheet.parse_step((CASES / "datasheet_step.txt").read_text(), "case")
    assert step["plus"][0] == pytest.approx(150.0) and step["minus"][7] == pytest.approx(132.5)
    steps = datasheet.bit_steps(step, "case")
    assert steps["plus"] == pytest.approx([1.0] * 7)
    assert steps["minus"] == pytest.approx([1.25] * 7)


def test_step_log_with_a_printed_step_that_the_delays_do_not_give_fails():
    text = (CASES / "datasheet_step.txt").read_text().replace("step_minus_mv = 1.25", "step_minus_mv = 1.35")
    with pytest.raises(datasheet.DatasheetError, match="largest minus step"):
        datasheet.bit_steps(datasheet.parse_step(text, "case"), "case")


def test_step_log_without_a_delay_fails():
    text = "\n".join(line for line in (CASES / "datasheet_step.txt").read_text().splitlines()
                     if not line.startswith("minus_delay4"))
    with pytest.raises(datasheet.DatasheetError, match="no minus_delay4"):
        datasheet.parse_step(text, "case")


def test_missing_report_fails(tmp_path, capsys):
    run = tmp_path / "octd_comparator"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,83.2,nW,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="no sign-off report"):
        datasheet.load_report(run)
    assert datasheet.main(["--run", str(run), "--output", str(tmp_path / "doc")]) == 1
    assert "no sign-off report" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


# ---------------------------------------------------------------------------
# Input capacitance, kickback and energy
# ---------------------------------------------------------------------------
def input_rows(drop=None):
    rows = [{"row": "power", "corner": "tt", "qualifier": "", "value": 83.2},
            {"row": "power", "corner": "ff", "qualifier": "", "value": 142.8}]
    for name, _ in datasheet.INPUT_ROWS:
        if name != drop:
            rows += [{"row": name, "corner": corner, "qualifier": "", "value": 840.0} for corner in ("tt", "ff")]
    return rows


def test_energy_per_decision_is_the_power_over_the_clock():
    text = "\n".join(datasheet.input_section(input_rows(), "run", "build/signoff/octd_comparator"))
    # 83.2 nW over 52 kHz is 1.600 pJ, 142.8 nW is 2.746 pJ
    energy = next(line for line in text.splitlines() if "Energy per decision" in line)
    assert energy
    assert "1.60" in text and "2.75" in text


def test_a_run_without_an_input_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="no kickback_inn"):
        datasheet.input_section(input_rows(drop="kickback_inn"), "run", "build/signoff/octd_comparator")


# ---------------------------------------------------------------------------
# Crossings where the range is missed
# ---------------------------------------------------------------------------
LOW_STEP = """# generated by make crossings-low-step
corner,samples,step_mv,range_mv,range_plus_mv,range_minus_mv,residual_steps,missed
tt_0c_1v00,40,1.400,6.00,6.30,6.10,0.900,
ff_0c_1v00,40,1.260,5.48,5.99,6.01,0.950,range range_plus
ff_0c_0v95,10,1.000,3.19,2.19,2.92,0.950,range range_plus range_minus
"""


def low_step_table(tmp_path, text):
    path = tmp_path / "crossings_trim_low_step.csv"
    path.write_text(text)
    return path


def test_the_missed_ranges_are_those_under_the_limit(tmp_path):
    misses = datasheet.range_misses(6, low_step_table(tmp_path, LOW_STEP))
    assert [miss["corner"] for miss in misses] == ["ff_0c_1v00", "ff_0c_0v95"]
    assert misses[0] == {"corner": "ff_0c_1v00", "process": "ff", "temp": 0.0, "vdd": 1.0, "samples": 40,
                         "range": 5.48, "range_plus": 5.99, "range_minus": 6.01}
    assert (misses[1]["vdd"], misses[1]["samples"], misses[1]["range_plus"]) == (0.95, 10, 2.19)


def test_a_range_just_under_the_limit_is_missed_and_one_at_it_is_not(tmp_path):
    text = LOW_STEP.replace("6.00,6.30,6.10,0.900,", "5.999,6.30,6.10,0.900,range")
    misses = datasheet.range_misses(6, low_step_table(tmp_path, text))
    assert misses[0]["corner"] == "tt_0c_1v00"
    assert [miss["corner"] for miss in datasheet.range_misses(6, low_step_table(tmp_path, LOW_STEP))] == [
        "ff_0c_1v00", "ff_0c_0v95"]


@pytest.mark.parametrize("old, new", [
    ("6.00,6.30,6.10,0.900,", "5.90,6.30,6.10,0.900,"),
    ("0.950,range range_plus\n", "0.950,range\n"),
    ("0.950,range range_plus\n", "0.950,range range_minus\n"),
])
def test_a_missed_column_that_disagrees_with_its_figures_fails(tmp_path, old, new):
    with pytest.raises(datasheet.DatasheetError, match="as missed"):
        datasheet.range_misses(6, low_step_table(tmp_path, LOW_STEP.replace(old, new, 1)))


def test_a_corner_that_is_no_crossing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not a crossing"):
        datasheet.range_misses(6, low_step_table(tmp_path, LOW_STEP.replace("tt_0c_1v00", "nokit_0c_1v00")))


def test_a_missing_or_garbled_low_step_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.range_misses(6, tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.range_misses(6, low_step_table(tmp_path, LOW_STEP.replace("5.48", "nan")))
