import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402

RULES = {rule.name: rule for rule in kit_rules.WIDE_RULES}
NEIGHBOUR_WIDTH = {"TM2.bR": 2.0}  # TM2.a


# LAYOUT BUILDERS
def write_gds(path, shapes, cell_name="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def block(**extra):
    """A tie with one Metal1 pad away from everything else, so a layout reads as a drawn block."""
    shapes = {
        kit_rules.ACTIV: [(-100, -100, -98, -98)],
        kit_rules.PSD: [(-100.3, -100.3, -97.7, -97.7)],
        kit_rules.METAL1: [(-100, -100, -98, -98)],
    }
    for layer, boxes in extra.items():
        shapes.setdefault(getattr(kit_rules, layer), []).extend(boxes)
    return shapes


def figures_of(path, cell=None):
    layout, top = kit_rules.read_cell(path, cell)
    return kit_rules.measure(layout, top)


def lub_layout(tmp_path, n_box, nwell=(), tie_in_nwell=False):
    """A 2 um square tie at the origin and one N+ box."""
    shapes = block(ACTIV=[(0, 0, 2, 2), n_box], PSD=[(-0.3, -0.3, 2.3, 2.3)], NWELL=list(nwell))
    if tie_in_nwell:
        shapes[kit_rules.NWELL].append((-1, -1, 3, 3))
    return write_gds(tmp_path / "lub.gds", shapes)


def wide_layout(tmp_path, rule, width=None, space=None, run=None):
    """A wide line and a narrow neighbour on the rule's layer, sized about the rule's limits."""
    width = rule.width_um + 0.01 if width is None else width
    space = rule.space_um - 0.01 if space is None else space
    run = rule.run_um + 0.01 if run is None else run
    neighbour = NEIGHBOUR_WIDTH.get(rule.name, 0.2)
    length = run + 4
    lines = [(0, 0, width, length), (width + space, 2, width + space + neighbour, 2 + run)]
    shapes = block()
    shapes.setdefault(rule.layer, []).extend(lines)
    return write_gds(tmp_path / "wide.gds", shapes)


# KIT LAYER NUMBERS
def test_layers_match_kit_layer_table():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = lyp.read_text()
    table = dict(re.findall(r"<name>([^<]*)</name>\s*<source>(\d+/\d+)", text))
    expected = {
        "Activ.drawing": kit_rules.ACTIV, "pSD.drawing": kit_rules.PSD, "nSD.block": kit_rules.NSD_BLOCK,
        "NWell.drawing": kit_rules.NWELL, "PWell.block": kit_rules.PWELL_BLOCK, "IND.drawing": kit_rules.IND,
        "Metal1.drawing": kit_rules.METAL1, "Metal2.drawing": kit_rules.METAL2,
        "Metal3.drawing": kit_rules.METAL3, "Metal4.drawing": kit_rules.METAL4,
        "Metal5.drawing": kit_rules.METAL5, "TopMetal2.drawing": kit_rules.TOPMETAL2,
    }
    for name, layer in expected.items():
        assert table[name] == f"{layer[0]}/{layer[1]}", name


# CLEAN BLOCK
def test_clean_block_passes(tmp_path):
    path = lub_layout(tmp_path, (5, 0, 7, 2))
    figures = figures_of(path)
    assert figures["lub_violations"] == 0
    assert figures["wide_metal_violations"] == 0
    assert set(figures) == {"lub_violations", "wide_metal_violations"} | {r.figure for r in RULES.values()}


def test_cli_prints_figures(tmp_path):
    path = lub_layout(tmp_path, (30, 0, 32, 2))
    result = subprocess.run([sys.executable, str(ROOT / "layout/kit_rules.py"), str(path), "block"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["lub_violations"] == "1"
    assert lines["m1_e_violations"] == "0"
    assert lines["tm2_br_violations"] == "0"


@pytest.mark.parametrize("subcircuit, code", [("block", 0), ("kisrail_core", 1)])
def test_cli_under_signoff_measures_only_the_run_circuit(tmp_path, subcircuit, code):
    path = lub_layout(tmp_path, (5, 0, 7, 2))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} A B\nR1 A B 1k\n.ends {subcircuit}\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout/kit_rules.py"), str(path), "block"],
                            capture_output=True, text=True, check=False,
                            env={**os.environ, "SIGNOFF_NETLIST": str(netlist)})
    assert result.returncode == code
    assert ("lub_violations = 0" in result.stdout) == (code == 0)


# LU.b
@pytest.mark.parametrize("far_edge, expected", [(21.9, 0), (22.1, 1)])
def test_lub_distance_along_axis(tmp_path, far_edge, expected):
    path = lub_layout(tmp_path, (far_edge - 1, 0, far_edge, 2))
    assert figures_of(path)["lub_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(14.1, 0), (14.2, 1)])
def test_lub_distance_is_euclidean(tmp_path, offset, expected):
    # far corner to tie corner, 14.1 * sqrt(2) = 19.94 um and 14.2 * sqrt(2) = 20.08 um
    corner = 2 + offset
    path = lub_layout(tmp_path, (corner - 1, corner - 1, corner, corner))
    assert figures_of(path)["lub_violations"] == expected


def test_lub_every_part_of_an_area(tmp_path):
    path = lub_layout(tmp_path, (5, 0, 30, 2))
    assert figures_of(path)["lub_violations"] == 1


def test_lub_counts_each_area(tmp_path):
    shapes = block(ACTIV=[(0, 0, 2, 2), (30, 0, 31, 2), (0, 30, 2, 31)], PSD=[(-0.3, -0.3, 2.3, 2.3)])
    path = write_gds(tmp_path / "two.gds", shapes)
    assert figures_of(path)["lub_violations"] == 2


def test_lub_block_without_tie(tmp_path):
    shapes = {kit_rules.ACTIV: [(0, 0, 2, 2)], kit_rules.METAL1: [(0, 0, 2, 2)]}
    assert figures_of(write_gds(tmp_path / "untied.gds", shapes))["lub_violations"] == 1


def test_lub_ignores_n_area_in_well(tmp_path):
    path = lub_layout(tmp_path, (40, 0, 42, 2), nwell=[(38, -2, 44, 4)])
    assert figures_of(path)["lub_violations"] == 0


def test_lub_tie_in_well_is_no_tie(tmp_path):
    path = lub_layout(tmp_path, (5, 0, 7, 2), tie_in_nwell=True)
    assert figures_of(path)["lub_violations"] == 1


# WIDE-METAL SPACING
@pytest.mark.parametrize("name", sorted(RULES))
def test_wide_violation_found_on_its_rule_only(tmp_path, name):
    rule = RULES[name]
    figures = figures_of(wide_layout(tmp_path, rule))
    assert figures[rule.figure] == 1
    assert figures["wide_metal_violations"] == 1
    assert figures["lub_violations"] == 0


@pytest.mark.parametrize("name", sorted(RULES))
@pytest.mark.parametrize("case, expected", [
    ("space_under", 1), ("space_at", 0), ("space_over", 0),
    ("width_under", 0), ("width_at", 0), ("width_over", 1),
    ("run_under", 0), ("run_at", 0), ("run_over", 1),
])
def test_wide_thresholds(tmp_path, name, case, expected):
    rule = RULES[name]
    quantity, side = case.split("_")
    limit = {"space": rule.space_um, "width": rule.width_um, "run": rule.run_um}[quantity]
    value = limit + {"under": -0.01, "at": 0.0, "over": 0.01}[side]
    path = wide_layout(tmp_path, rule, **{quantity: value})
    assert figures_of(path)[rule.figure] == expected


def test_wide_notch_in_one_polygon(tmp_path):
    # a wide bar with a narrow arm folded back beside it, 0.2 um away
    shapes = block(METAL1=[(0, 0, 1, 5), (1, 0, 1.4, 0.3), (1.2, 0.3, 1.4, 5)])
    figures = figures_of(write_gds(tmp_path / "notch.gds", shapes))
    assert figures["m1_e_violations"] == 1


def test_wide_narrow_pair_is_no_violation(tmp_path):
    shapes = block(METAL1=[(0, 0, 0.3, 20), (0.5, 0, 0.8, 20)])
    assert figures_of(write_gds(tmp_path / "narrow.gds", shapes))["wide_metal_violations"] == 0


def test_wide_counts_each_place(tmp_path):
    shapes = block(METAL2=[(0, 0, 1, 10), (1.2, 0, 1.4, 3), (-0.4, 5, -0.2, 8)])
    figures = figures_of(write_gds(tmp_path / "two.gds", shapes))
    assert figures["m2_e_violations"] == 2


def test_topmetal2_inductor_exempt(tmp_path):
    rule = RULES["TM2.bR"]
    path = wide_layout(tmp_path, rule)
    layout, top = kit_rules.read_cell(path)
    top.shapes(layout.layer(*kit_rules.IND)).insert(db.DBox(-10, -10, 20, 70))
    layout.write(str(path))
    assert figures_of(path)["tm2_br_violations"] == 0


# INPUTS THAT MUST FAIL
def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout/kit_rules.py"), *map(str, args)],
                          capture_output=True, text=True, check=False)


def test_missing_gds_fails(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(kit_rules.RuleError):
        kit_rules.read_cell(path)
    assert run_cli(path).returncode != 0


def test_truncated_gds_fails(tmp_path):
    path = lub_layout(tmp_path, (5, 0, 7, 2))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert run_cli(path).returncode != 0


def test_missing_cell_fails(tmp_path):
    path = lub_layout(tmp_path, (5, 0, 7, 2))
    with pytest.raises(kit_rules.RuleError):
        kit_rules.read_cell(path, "kisrail_core")


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", {kit_rules.METAL2: [(0, 0, 1, 1)]})
    result = run_cli(path, "block")
    assert result.returncode != 0
    assert "violations" not in result.stdout
