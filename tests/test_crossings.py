import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"
CONFIG = Path(__file__).parent / "crossings" / "kisrail_crossings.toml"
FIGURES = crossings.row_figures(CONFIG)


def record(name, bench):
    parsed = crossings.parse_sim((CASES / name).read_text(), bench)
    return {line["row"] or line["figure"] or "(run)": line for line in crossings.entries(bench, parsed, FIGURES)}


# READING SIGNOFF SIM
def test_met_rows_and_other_figures():
    lines = record("testmode_met.log", "testmode")
    assert lines["inject"]["value"] == pytest.approx(0.06751835)
    assert lines["inject"]["figure"] == "inject_error_pct"
    assert lines["inject"]["limit"] == "at most 1"
    assert lines["inject"]["result"] == "pass"
    assert lines["short"]["unit"] == "uV"
    assert lines["drop_now"]["value"] == pytest.approx(0.025793)
    assert lines["drop_now"]["result"] == "no row"
    assert lines["out_now"]["value"] == "0.30073..0.81693"


def test_missed_row_fails_and_met_row_passes():
    lines = record("loop_missed.log", "loop")
    assert lines["pm_ota"]["result"] == "FAIL"
    assert lines["pm_ota"]["value"] == pytest.approx(48.8)
    assert lines["pm_ota"]["limit"] == "at least 55"
    assert lines["pm_edge"]["result"] == "pass"
    assert crossings.failed(lines["pm_ota"]) and not crossings.failed(lines["pm_edge"])


def test_stopped_run_is_a_failure():
    lines = record("startup_stopped.log", "startup")
    assert lines["startup"]["result"] == "no figure"
    assert lines["startup_edge"]["result"] == "no figure"
    assert "Timestep too small" in lines["(run)"]["note"]
    assert all(crossings.failed(line) for line in lines.values())


@pytest.mark.parametrize("name", ["garbled_row.log", "cut_short.log", "stray_line.log"])
def test_garbled_output_is_refused(name):
    with pytest.raises(crossings.RecordError):
        crossings.parse_sim((CASES / name).read_text(), "cin")


def test_empty_output_is_refused():
    with pytest.raises(crossings.RecordError):
        crossings.parse_sim("", "cin")


def test_row_of_another_bench_is_refused():
    parsed = crossings.parse_sim((CASES / "loop_missed.log").read_text(), "loop")
    with pytest.raises(crossings.RecordError):
        crossings.entries("buffer", parsed, FIGURES)


def test_unreadable_log_is_recorded_as_failure(tmp_path):
    run = {"bench": "cin", "log": str(tmp_path / "missing.log"), "folder": str(tmp_path)}
    lines = crossings.read_run(run, FIGURES)["lines"]
    assert [line["result"] for line in lines] == ["unreadable"]
    assert crossings.failed(lines[0])


# CORE VIEW
def test_core_view(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(crossings.RecordError):
        crossings.core_view(tmp_path)
    (netlists / "kisrail_core.spice").write_text("* kisrail_core, extracted by Magic\n")
    assert crossings.core_view(tmp_path) == "extracted"
    (netlists / "kisrail_core.schematic.spice").write_text(".subckt kisrail_core\n")
    assert crossings.core_view(tmp_path) == "schematic"


# CROSSINGS
def test_crossings_within_the_specification_ranges():
    found = crossings.read_crossings(CONFIG)
    for crossing in found:
        assert 3.0 <= crossing["vdd"] <= 3.6
        assert -20 <= crossing["temp"] <= 110
        assert 1.0 <= crossing["vrail"] <= 1.32
        assert 1.08 <= crossing["vddd"] <= 1.32
    points = {(c["process"], c["temp"], c["vdd"], c["passives"]) for c in found}
    assert ("ff", 110, 3.0, "bcs") in points
    assert ("sf", -20, 3.6, "typ") in points
    assert ("fs", 110, 3.0, "typ") in points
    assert any(c["process"] == "ss" and c["passives"] == "bcs" for c in found)
    assert any(c["process"] == "ff" and c["passives"] == "wcs" for c in found)
    sf = next(c for c in found if c["process"] == "sf")
    assert sf["vddd"] == 1.08


def test_crossing_without_rail_is_refused():
    with pytest.raises(crossings.RecordError):
        crossings.read_crossings(CASES / "no_rail.toml")


# RECORD
def test_record_names_each_failing_crossing(tmp_path):
    runs = []
    for crossing, case in (("sf_cold", "loop_missed.log"), ("fs_hot", "loop_missed.log")):
        log = tmp_path / f"{crossing}.log"
        log.write_text((CASES / case).read_text())
        runs.append({"crossing": crossing, "bench": "loop", "log": str(log), "folder": str(tmp_path), "cpu_s": 60.0})
    stopped = tmp_path / "stopped.log"
    stopped.write_text((CASES / "startup_stopped.log").read_text())
    runs.append({"crossing": "fs_hot", "bench": "startup", "log": str(stopped), "folder": str(tmp_path), "cpu_s": 30.0})
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "kisrail_core.spice").write_text("* kisrail_core, extracted by Magic\n")
    record = {"date": "run date", "made_by": "make crossings", "cpu_s": 150.0,
              "crossings": [c for c in crossings.read_crossings(CONFIG) if c["name"] in ("sf_cold", "fs_hot")],
              "runs": [crossings.read_run(run, FIGURES) for run in runs]}
    text = crossings.write_record(record, tmp_path)
    pm_ota = next(line for line in text.splitlines() if line.startswith("loop") and " pm_ota " in line)
    assert "FAIL at sf_cold, fs_hot" in pm_ota
    pm_edge = next(line for line in text.splitlines() if line.startswith("loop") and " pm_edge " in line)
    assert pm_edge.rstrip().endswith("pass")
    startup = next(line for line in text.splitlines() if line.startswith("startup") and " startup " in line)
    assert "FAIL at sf_cold, fs_hot" in startup
    assert "2.5 CPU-minutes" in text


def test_exit_without_printed_failure_is_refused(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "kisrail_core.spice").write_text("* kisrail_core, extracted by Magic\n")
    run = {"bench": "testmode", "log": str(CASES / "testmode_met.log"), "folder": str(tmp_path), "exit": 1}
    lines = crossings.read_run(run, FIGURES)["lines"]
    assert [line["result"] for line in lines] == ["unreadable"]
    run["exit"] = 0
    assert not any(crossings.failed(line) for line in crossings.read_run(run, FIGURES)["lines"])
