import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/cdl"
sys.path.insert(0, str(ROOT / "layout"))
import cdl  # noqa: E402
import klayout_lvs  # noqa: E402

BODY_NETS = {"VDD", "VSS", "INP"}


# SMALL SCHEMATIC
def case(tmp_path, edits=(), tie_edits=()):
    """A copy of the small schematic and its ties, each edit a (file, old, new) replacement."""
    for source in CASES.iterdir():
        shutil.copy(source, tmp_path / source.name)
    for name, old, new in [*edits, *tie_edits]:
        path = tmp_path / name
        text = path.read_text()
        assert old in text, f"{old!r} not in {name}"
        path.write_text(text.replace(old, new))
    return tmp_path / "top.spice", tmp_path / "top.ties"


def cdl_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_cdl_known_answer(tmp_path):
    text, devices, ties, left_out = cdl.cdl_text(*case(tmp_path))
    assert cdl_lines(text) == [
        ".SUBCKT amp VDD VSS IN OUT substrate vdd_well",
        "Min OUT IN VSS substrate sg13_hv_nmos w=4u l=1u ng=2 as=1p ad=1p ps=6u pd=6u",
        "Mload OUT OUT VDD vdd_well sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=4u pd=4u",
        ".ENDS amp",
        ".SUBCKT top VDD VSS INP IN OUT BODY",
        "xamp VDD VSS IN mid substrate vdd_well amp",
        "Rr1 mid OUT BODY rppd w=2u l=7.5u",
        "Rr2 INP mid inp_well rppd w=2u l=7.5u",
        "Rdummy INP INP inp_well rppd w=2u l=7.5u",
        "Cc OUT VSS cap_cmim w=18u l=18u",
        "Rtie1 VSS substrate ptap1 w=1u l=10u",
        "Rtie2 VSS substrate ptap1 w=1u l=10u",
        "Rtie3 VDD vdd_well ntap1 w=2u l=1.5u",
        "Rtie4 INP inp_well ntap1 w=1u l=5u",
        ".ENDS top",
    ]
    assert (devices, ties, left_out) == (7, 4, 1)


def test_cdl_without_ties_keeps_bodies(tmp_path):
    schematic, ties = case(tmp_path)
    ties.write_text("* no ties drawn\n")
    text, _, tie_count, _ = cdl.cdl_text(schematic, ties)
    lines = cdl_lines(text)
    assert tie_count == 0
    assert "Min OUT IN VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1p ad=1p ps=6u pd=6u" in lines
    assert "Rr2 INP mid INP rppd w=2u l=7.5u" in lines
    assert "xamp VDD VSS IN mid amp" in lines


@pytest.mark.parametrize("edit, message", [
    (("top.spice", "cap_cmim", "cap_mystery"), "cap_mystery"),
    (("top.spice", "xr1 mid OUT BODY", "xr1 mid OUT"), "not 3"),
    (("top.spice", "xamp VDD VSS IN mid amp", "xamp VDD VSS IN amp"), "not 4"),
    (("top.spice", ".include amp.spice", ".include absent.spice"), "absent.spice"),
    (("top.spice", "* AMPLIFIER", ".param gain=2"), "cannot read"),
    (("top.spice", ".ends top", ""), "without .ends"),
    (("top.spice", "xamp VDD VSS IN mid amp", "xamp VDD VSS IN mid amp\nxempty"), "has no model"),
    (("amp.spice", ".ends amp", ".ends amp\n.subckt spare A\n.ends spare"), "nothing calls"),
    (("top.spice", "xamp VDD VSS IN mid amp", "xamp VDD VSS IN mid amp\nxswap VSS VDD IN mid amp"),
     "amp is called with other tied nets elsewhere"),
])
def test_cdl_refuses_what_it_cannot_write(tmp_path, edit, message):
    with pytest.raises(cdl.NetlistError, match=re.escape(message)):
        cdl.cdl_text(*case(tmp_path, [edit]))


@pytest.mark.parametrize("edit, message", [
    (("top.ties", "ptap1    VSS", "ptap9    VSS"), "ptap9 is not a tie"),
    (("top.ties", "1u  10u", "1e-6  10u"), "lengths in um"),
    (("top.ties", "1u  10u", "0u  10u"), "lengths in um"),
    (("top.ties", "10u   2", "10u   0"), "positive whole number"),
    (("top.ties", "10u   2", "10u"), "expected model"),
    (("top.ties", "INP  inp_well", "INQ  inp_well"), "INQ is not a net of top"),
    (("top.ties", "INP  inp_well", "VDD  inp_well"), "VDD is tied to both vdd_well and inp_well"),
    (("top.ties", "INP  inp_well", "INP  mid"), "already has a net named mid"),
    (("top.ties", "INP  inp_well", "INP  VDD"), "VDD is both a tied net and a body"),
    (("top.ties", "INP  inp_well", "INP  INP"), "ties INP to itself"),
])
def test_cdl_refuses_a_wrong_tie(tmp_path, edit, message):
    with pytest.raises(cdl.NetlistError, match=re.escape(message)):
        cdl.cdl_text(*case(tmp_path, tie_edits=[edit]))


def test_cdl_missing_ties_fail(tmp_path, capsys):
    schematic, ties = case(tmp_path)
    ties.unlink()
    output = tmp_path / "top.cdl"
    assert cdl.main(["cdl.py", str(schematic), str(output)]) == 1
    assert "top.ties: no such file" in capsys.readouterr().err
    assert not output.exists()


def test_cdl_missing_schematic_fails(tmp_path):
    assert cdl.main(["cdl.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.cdl")]) == 1


# THE CORE
def test_cdl_of_the_core_keeps_every_device_and_tie(tmp_path):
    source = ROOT / "spice/kisrail_core.spice"
    output = tmp_path / "kisrail_core.cdl"
    assert cdl.main(["cdl.py", str(source), str(output)]) == 0
    lines = output.read_text().splitlines()

    expected = {"M": 0, "R": 0, "C": 0}
    for path in (source, ROOT / "spice/kisrail_ota.spice"):
        for _, line in cdl.logical_lines(path):
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            model = [word for word in words if "=" not in word][-1]
            kind = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "rppd": "R", "rhigh": "R", "cap_cmim": "C"}.get(model)
            if kind:
                expected[kind] += 1
    ties = sum(int(line.split()[5]) for _, line in cdl.logical_lines(ROOT / "spice/kisrail_core.ties"))
    expected["R"] += ties
    found = {kind: sum(1 for line in lines if line.startswith(kind)) for kind in expected}
    assert found == expected
    assert ties > 10 and expected["M"] > 20

    # every body sits on a well or the substrate, never on the tied net itself
    for line in lines:
        words = line.split()
        if line.startswith("M"):
            assert words[4] not in BODY_NETS, line
        elif line.startswith("R") and not line.startswith("Rtie"):
            assert words[3] not in BODY_NETS, line
    assert "cparasitic" not in output.read_text()
    assert any(line.startswith("xota ") and line.endswith("substrate vdd_well kisrail_ota") for line in lines)


# KLAYOUT LVS VERDICT
def lvs_report(path, schematic_line, labels=("A", "B")):
    """A report of KLayout's own format from a one-resistor layout, written without the kit."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    body, contact, text = (layout.layer(n, 0) for n in (1, 2, 3))
    top.shapes(body).insert(db.DBox(1, 0, 9, 1))
    for x, label in zip((0, 9), labels):
        top.shapes(contact).insert(db.DBox(x, 0, x + 1, 1))
        top.shapes(text).insert(db.DText(label, db.DTrans(x + 0.5, 0.5)))

    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
    body_layer = lvs.make_layer(body, "body")
    contact_layer = lvs.make_polygon_layer(contact, "contact")
    text_layer = lvs.make_text_layer(text, "text")
    lvs.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body_layer, "C": contact_layer})
    lvs.connect(contact_layer)
    lvs.connect(contact_layer, text_layer)
    lvs.extract_netlist()
    lvs.netlist().make_top_level_pins()

    schematic = path.with_suffix(".cir")
    schematic.write_text(f".SUBCKT core A B\n{schematic_line}\n.ENDS core\n")
    reference = db.Netlist()
    reference.read(str(schematic), db.NetlistSpiceReader())
    lvs.reference = reference
    lvs.compare(db.NetlistComparer())
    lvs.write(str(path))
    return path


def test_lvs_report_of_a_match_is_clean(tmp_path):
    assert klayout_lvs.unmatched_items(lvs_report(tmp_path / "core.lvsdb", "R1 A B 8"), "core") == []


def test_lvs_report_lists_a_wrong_device(tmp_path):
    problems = klayout_lvs.unmatched_items(lvs_report(tmp_path / "core.lvsdb", "R1 A B 16"), "core")
    assert "circuit core / CORE: NoMatch" in problems
    assert any("device" in line and "R=16" in line for line in problems)
    assert any("device" in line and "R=8" in line for line in problems)


def test_lvs_report_lists_a_missing_device(tmp_path):
    problems = klayout_lvs.unmatched_items(lvs_report(tmp_path / "core.lvsdb", "R1 A B 8\nR2 A B 8"), "core")
    assert "circuit core / CORE: NoMatch" in problems


def test_lvs_report_flags_an_unlabelled_port(tmp_path):
    problems = klayout_lvs.unmatched_items(lvs_report(tmp_path / "core.lvsdb", "R1 A B 8", ("X", "B")), "core")
    assert problems == ["port A: paired with layout net X, not with a net labelled A"]


def test_lvs_report_of_another_cell_fails(tmp_path):
    problems = klayout_lvs.unmatched_items(lvs_report(tmp_path / "core.lvsdb", "R1 A B 8"), "kisrail_core")
    assert problems == ["the schematic holds no circuit kisrail_core"]


def test_lvs_verdict_reads_log_and_report(tmp_path):
    lvs_report(tmp_path / "core.lvsdb", "R1 A B 16")
    (tmp_path / "core.log").write_text("ERROR : Netlists don't match\n")
    matched, problems = klayout_lvs.verdict(tmp_path, "core.gds", "core")
    assert not matched and problems
    (tmp_path / "core.log").write_text("INFO : Congratulations! Netlists match.\n")
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.verdict(tmp_path, "core.gds", "core")

    lvs_report(tmp_path / "core.lvsdb", "R1 A B 8")
    assert klayout_lvs.verdict(tmp_path, "core.gds", "core") == (True, [])
    (tmp_path / "core.log").write_text("ERROR : Netlists don't match\n")
    assert klayout_lvs.verdict(tmp_path, "core.gds", "core") == (False, [])


def test_lvs_log_match_and_mismatch(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("...\nINFO : Congratulations! Netlists match.\n")
    assert klayout_lvs.log_verdict(log) is True
    log.write_text("...\nERROR : Netlists don't match\n")
    assert klayout_lvs.log_verdict(log) is False


@pytest.mark.parametrize("text", ["", "LVS Total Run time 1.2 seconds\n",
                                  "Congratulations! Netlists match.\nERROR : Netlists don't match\n"])
def test_lvs_log_without_single_outcome_fails(tmp_path, text):
    log = tmp_path / "core.log"
    log.write_text(text)
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.log_verdict(log)


def test_lvs_missing_log_or_report_fails(tmp_path):
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.log_verdict(tmp_path / "core.log")
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.unmatched_items(tmp_path / "core.lvsdb")


def test_lvs_match_in_log_without_report_fails(tmp_path):
    (tmp_path / "core.log").write_text("INFO : Congratulations! Netlists match.\n")
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.verdict(tmp_path, "core.gds")


def test_lvs_garbled_report_fails(tmp_path):
    report = tmp_path / "core.lvsdb"
    report.write_text("#%lvsdb-klayout\nnot a database (\n")
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.unmatched_items(report)


def test_lvs_missing_layout_fails(tmp_path):
    netlist = tmp_path / "core.cdl"
    netlist.write_text(".SUBCKT core\n.ENDS core\n")
    assert klayout_lvs.main(["klayout_lvs.py", str(tmp_path / "absent.gds"), str(netlist), "core",
                             str(tmp_path / "run")]) != 0


def test_lvs_leaves_a_foreign_folder_alone(tmp_path):
    netlist = tmp_path / "core.cdl"
    netlist.write_text(".SUBCKT core\n.ENDS core\n")
    layout = tmp_path / "core.gds"
    db.Layout().write(str(layout))
    keep = tmp_path / "notes.txt"
    keep.write_text("kept")
    assert klayout_lvs.main(["klayout_lvs.py", str(layout), str(netlist), "core", str(tmp_path)]) != 0
    assert keep.read_text() == "kept"
