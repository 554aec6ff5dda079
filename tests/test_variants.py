# ---------------------------------------------------------------------------
# test_variants.py   Off pfet variant netlists and their tables
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ligand_timing import leakage, variants
from ligand_timing.variants import Resize, Stack, VariantError

ROOT  = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "netlist"


def devices(path):
    """Instance name to its words, for every device line of a netlist."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0]] = words[1:]
    return found


def nodes(path):
    return {word for words in devices(path).values() for word in words if "=" not in word}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Netlist rewriting
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", [name for name, changes in variants.VARIANTS.items()
                                  if all(isinstance(change, Resize) for change in changes)])
def test_a_resize_changes_exactly_the_named_devices(tmp_path, name):
    changes = variants.VARIANTS[name]
    variants.write_netlists(name, changes, target=tmp_path)
    for cell in leakage.CELLS:
        drawn, written = devices(DRAWN / f"{cell}.spice"), devices(tmp_path / f"{cell}.spice")
        assert set(drawn) == set(written)
        changed = {device for device in drawn if drawn[device] != written[device]}
        named = {change.device: change for change in changes if change.cell == cell}
        assert changed == set(named)
        for device, change in named.items():
            assert written[device][:5] == drawn[device][:5]
            assert written[device][5:] == [f"W={change.width:g}", f"L={change.length:g}"]


def test_the_detector_variant_takes_every_detector_pfet():
    pfets = {device for device, words in devices(DRAWN / "phase_detector.spice").items()
             if words[4] == "sky130_fd_pr__pfet_01v8_lvt"}
    assert pfets == set(variants.DETECTOR_PFETS)


def test_the_stack_adds_one_node_and_one_device(tmp_path):
    variants.write_netlists("m1p_stacked", variants.VARIANTS["m1p_stacked"], target=tmp_path)
    cell = "starved_inverter_p.spice"
    drawn, written = devices(DRAWN / cell), devices(tmp_path / cell)
    assert set(written) == set(drawn) - {"XM1p"} | {"XM1p_0", "XM1p_1"}
    assert nodes(tmp_path / cell) == nodes(DRAWN / cell) | {"stack"}
    assert "stack" not in nodes(DRAWN / cell)

    out, gate, head, body = drawn["XM1p"][:4]
    assert written["XM1p_0"][:4] == [out, gate, "stack", body]
    assert written["XM1p_1"][:4] == ["stack", gate, head, body]
    assert written["XM1p_0"][4:] == written["XM1p_1"][4:] == drawn["XM1p"][4:]
    for device in drawn.keys() - {"XM1p"}:
        assert written[device] == drawn[device]

    flat = leakage.schematic_devices(netlist=tmp_path)
    assert leakage.counts(flat)["M1p"] == 2 * leakage.counts(leakage.schematic_devices())["M1p"]


def test_the_base_is_the_drawn_netlist(tmp_path):
    variants.write_netlists("base", (), target=tmp_path)
    for cell in leakage.CELLS:
        assert (tmp_path / f"{cell}.spice").read_text() == (DRAWN / f"{cell}.spice").read_text()


@pytest.mark.parametrize("change, message", [
    (Resize("starved_inverter_n", "XM9p", 2, 2), "no device XM9p"),
    (Resize("starved_inverter_p", "XM2p", 2, 2), "no device XM2p"),
    (Stack("starved_inverter_p", "XM3p", "stack"), "no device XM3p"),
    (Stack("starved_inverter_p", "XM1p", "head"), "node head is already in use"),
])
def test_a_missing_device_or_a_taken_node_fails(tmp_path, change, message):
    with pytest.raises(VariantError, match=message):
        variants.write_netlists("broken", (change,), target=tmp_path)


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(VariantError, match="no cell"):
        variants.write_netlists("broken", (Resize("comparator", "XM1p", 2, 2),), target=tmp_path)


def test_a_repeated_device_fails():
    text = "XM1p out in head vdd pfet W=2 L=1\nXM1p out in head vdd pfet W=2 L=1\n"
    with pytest.raises(VariantError, match="on 2 lines"):
        variants.rewrite(text, Resize("starved_inverter_p", "XM1p", 2, 2))


# ---------------------------------------------------------------------------
# Values table
# ---------------------------------------------------------------------------
VALUES = ("row,where,value,unit,netlist\n"
          "power,fs_70c_1v05,266.69,nW,schematic\n"
          "power,ff_70c_1v05,140.44,nW,schematic\n"
          "step,sf_70c_1v05,3.3116,mV,schematic\n")


def test_values_are_read(tmp_path):
    found = variants.bench_values(write(tmp_path, "values.csv", VALUES))
    assert found[("power", "fs_70c_1v05")] == 266.69
    assert found[("step", "sf_70c_1v05")] == 3.3116


@pytest.mark.parametrize("text, message", [
    ("", "not a values table"),
    ("corner,value\nfs_70c_1v05,266.69\n", "not a values table"),
    (VALUES.replace("266.69", "2x6.69"), "not a number"),
    (VALUES.replace("140.44", "nan"), "not finite"),
    (VALUES.replace(",nW,schematic\n", ",nW\n", 1), "fields"),
    (VALUES.replace("step,sf_70c_1v05", "step,sf_70c_1v00"), "no step at sf_70c_1v05"),
    (VALUES + "power,fs_70c_1v05,266.69,nW,schematic\n", "twice"),
])
def test_a_garbled_values_table_fails(tmp_path, text, message):
    with pytest.raises(VariantError, match=message):
        variants.bench_values(write(tmp_path, "values.csv", text))


def test_a_missing_values_table_fails(tmp_path):
    with pytest.raises(VariantError, match="no values table"):
        variants.bench_values(tmp_path / "values.csv")


# ---------------------------------------------------------------------------
# Trim and step logs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("detector_offset_mv = 0.03x\n", "not a number"),
    ("detector_offset_mv 0.03\n", "unparsed line"),
    ("step_mv = 1.4\nstep_mv = 1.5\n", "twice"),
])
def test_garbled_trim_figures_fail(tmp_path, text, message):
    with pytest.raises(VariantError, match=message):
        variants.post_figures(write(tmp_path, "post.log", text))


def test_trim_notes_are_passed_over(tmp_path):
    path = write(tmp_path, "post.log", "trim_post: staircase conversion 3 had not decided\nstep_mv = 1.4\n")
    assert variants.post_figures(path) == {"step_mv": 1.4}


def test_a_missing_trim_sample_fails(tmp_path):
    with pytest.raises(VariantError, match="no trim figures"):
        variants.trim_spread(tmp_path)


def test_a_step_log_without_a_line_fails(tmp_path):
    with pytest.raises(VariantError, match="no line delay"):
        variants.line_delay(write(tmp_path, "run.log", "gain_x0_ns_mv = 12.4\n"))


def test_ranges_that_disagree_with_signoff_fail(tmp_path):
    spread = {"samples": 10, "range_mv_3sigma": 8.3344, "range_plus_mv_3sigma": 7.0221,
              "range_minus_mv_3sigma": 9.2976}
    where = '"ss, 3sigma of 10 samples"'
    rows = [f"{row},{where},{low},mV,schematic\n{row},{where},16.0,mV,schematic\n"
            for row, low in (("range", 8.3344), ("range_plus", 7.0221), ("range_minus", 9.2976))]
    path = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n" + "".join(rows))
    variants.check_ranges(spread, path)
    with pytest.raises(VariantError, match="range_plus less 3 sigma"):
        variants.check_ranges(spread | {"range_plus_mv_3sigma": 7.5}, path)

    short = write(tmp_path, "short.csv", "row,where,value,unit,netlist\n" + rows[0].splitlines()[0] + "\n")
    with pytest.raises(VariantError, match="1 bounds of range"):
        variants.check_ranges(spread, short)
