# ---------------------------------------------------------------------------
# test_phase_detector.py   Detector logic, symmetry and the assembled block
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from ligand_timing import netlist
from ligand_timing.cells import build_set, octd_comparator, phase_detector
from ligand_timing.corners import corners, model_library
from ligand_timing.floorplan import box_area

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@pytest.fixture(scope="module")
def cells():
    return build_set()


def wiring(cell, nets):
    """Metal area per layer of each net, over the flattened cell."""
    found = defaultdict(lambda: defaultdict(int))
    for shape in cell.flat_shapes():
        if shape.net in nets and shape.layer.startswith("met"):
            found[shape.net][shape.layer] += shape.width * shape.height
    return {net: dict(found[net]) for net in nets}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def test_every_pfet_is_long(cells):
    for device in phase_detector.build_row().devices:
        if "pfet" in device.model:
            assert device.l >= 1000, device.name


def test_ports_in_order(cells):
    assert tuple(cells["phase_detector"].ports) == phase_detector.PORTS
    assert tuple(cells["octd_comparator"].ports) == octd_comparator.PORTS


def test_cross_coupled_nets_carry_equal_wiring(cells):
    found = wiring(cells["phase_detector"], ("q", "qb", "h", "hb"))
    assert found["q"] == found["qb"]
    assert found["h"] == found["hb"]
    assert found["q"]["met2"] > 0


def test_line_outputs_carry_equal_wiring(cells):
    found = wiring(cells["octd_comparator"], ("outp", "outn"))
    assert found["outp"] == found["outn"]
    assert found["outp"]["met1"] > 0


def test_line_outputs_labelled_in_the_top_cell(cells):
    assert set(cells["octd_comparator"].labels) == {"outp", "outn"}


def test_block_under_its_area_budget(cells):
    assert box_area(cells["octd_comparator"]) <= 4000


# ---------------------------------------------------------------------------
# Logic, on the schematic at tt
# ---------------------------------------------------------------------------
# The winner's line resets first on the falling clock edge, so for a while
# only the loser's line is high and the arbiter holds the opposite decision.
CLOCK = "pulse(0 1 10n 1n 1n 189n 390n)"


def edges(first, second):
    """First line up at 50 ns, second at 60 ns; first down at 210 ns, second at 240 ns."""
    return {first: "pwl(0 0 50n 0 52n 1 210n 1 212n 0)", second: "pwl(0 0 60n 0 62n 1 240n 1 242n 0)"}


def simulate(sources, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # the generator's own netlist, so that a planted fault in it shows here
    schematic = netlist.write(phase_detector.build(), tmp_path / "phase_detector.spice")
    process, vdd, temp = corners()["tt"]
    deck = "\n".join([
        "* phase detector logic",
        f".lib {model_library()} {process}",
        f".temp {temp}",
        f".include {schematic}",
        f"vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vclk clk 0 {CLOCK}",
        f"va a 0 {sources['a']}",
        f"vb b 0 {sources['b']}",
        "xdut vdd vss clk a b out outb phase_detector",
        ".ic v(xdut.h)=0.5 v(xdut.hb)=0.5",
        ".control",
        "set num_threads=1",
        "tran 0.2n 395n",
        "meas tran held find v(out) at=120n",
        "meas tran kept find v(out) at=390n",
        "meas tran kept_b find v(outb) at=390n",
        "echo \"detector $&held $&kept $&kept_b\"",
        "quit",
        ".endc",
        ".end"]) + "\n"
    path = tmp_path / "detector.sp"
    path.write_text(deck)
    finished = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300,
                              cwd=tmp_path)
    match = re.search(rf"^detector ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", finished.stdout, re.MULTILINE)
    assert match, finished.stdout[-2000:] + finished.stderr[-2000:]
    return [float(value) for value in match.groups()]


def test_b_first_asserts_out_and_holds_past_the_reset(tmp_path):
    held, kept, kept_b = simulate(edges("b", "a"), tmp_path)
    assert held > 0.9 and kept > 0.9 and kept_b < 0.1


def test_a_first_clears_out_and_holds_past_the_reset(tmp_path):
    held, kept, kept_b = simulate(edges("a", "b"), tmp_path)
    assert held < 0.1 and kept < 0.1 and kept_b > 0.9
