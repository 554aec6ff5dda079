# ---------------------------------------------------------------------------
# test_datasheet.py   Datasheet readers and the floorplan's imports
# ---------------------------------------------------------------------------
import ast
from pathlib import Path

import ligand_timing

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
