import functools
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))
import logic  # noqa: E402
import model  # noqa: E402
import record_trace  # noqa: E402

SLOTS = logic.schedule(record_trace.STEPS)
INTO_INJECT, OUT_OF_INJECT = SLOTS
HIGH = record_trace.VDDD


@functools.lru_cache(maxsize=1)
def trace_file():
    """One co-simulation into inject and out of it, recorded once for every test that edits it."""
    folder = Path(tempfile.mkdtemp(prefix="kisrail_logic_"))
    record_trace.record(folder)
    return folder / "trace.txt"


def recorded():
    return logic.read_trace(trace_file())


def failures(trace, parameters=record_trace.PARAMETERS):
    return logic.check(trace, SLOTS, parameters, record_trace.VDDD)


def with_level(trace, name, start, stop, value):
    """The trace with one column forced to a value from start to stop, both ends kept as points."""
    time = trace["time"]
    for instant in (start, stop):
        if not np.any(time == instant):
            index = int(np.searchsorted(time, instant))
            trace = {key: np.insert(column, index, instant if key == "time" else np.interp(instant, time, column))
                     for key, column in trace.items()}
            time = trace["time"]
    edited = dict(trace)
    edited[name] = np.where((time >= start) & (time <= stop), value, trace[name])
    return edited


def apply_patch(patch, folder):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, folder / "rtl")
    done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rtl" / logic.RTL.name


def need(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on the PATH: {', '.join(missing)}")


# REFERENCE SEQUENCE

def high_names(levels):
    return sorted(name for name, high in levels.items() if high)


def test_entry_into_inject_edge_by_edge():
    seen = [high_names(logic.expected_controls(logic.SENSE, logic.INJECT, edges)) for edges in range(6)]
    assert seen == [["sel_sense"]] * 3 + [["inj_en"]] * 2 + [["inj_en", "sel_inject"]]


def test_exit_from_inject_keeps_the_test_current_through_the_break():
    seen = [high_names(logic.expected_controls(logic.INJECT, logic.SHORT, edges)) for edges in range(6)]
    assert seen == [["inj_en", "sel_inject"]] * 3 + [["inj_en"]] * 2 + [["sel_short"]]


def test_no_change_keeps_the_mode():
    for edges in range(6):
        assert high_names(logic.expected_controls(logic.SENSE, logic.SENSE, edges)) == ["sel_sense"]
    assert logic.REQUEST[3] == logic.SENSE


def test_schedule_edges_and_modes():
    slots = logic.schedule((("tm", 1), ("tm", 3), ("reset", 2), ("clock", 2)))
    assert [slot.before for slot in slots] == ["sense", "short", "sense", "sense"]
    assert [slot.after for slot in slots] == ["short", "sense", "sense", "inject"]
    first = slots[0]
    assert len(first.edges) == logic.EDGES == 5
    assert first.edges[0] - first.start == pytest.approx(logic.LEAD)
    assert np.diff(first.edges) == pytest.approx([logic.PERIOD] * 4)
    assert slots[2].edges == []
    assert slots[1].start - first.start == pytest.approx(logic.SLOT)
    assert all(slot.start < slot.end < slot.start + logic.SLOT for slot in slots)


def test_pwl_ramps_at_each_change_only():
    line = logic.pwl("vtm0", "tm0_drive", "0", [(0.0, False), (1e-6, True), (2e-6, True), (3e-6, False)], "vddd")
    assert line == ("vtm0 tm0_drive 0 pwl(0 {vddd * 0} 1e-06 {vddd * 0} 1.001e-06 {vddd * 1} "
                    "3e-06 {vddd * 1} 3.001e-06 {vddd * 0})")


# HELPERS

def test_runs_finds_each_stretch():
    assert logic.runs([False, True, True, False, True]) == [1, 4]
    assert logic.runs([True, False, True]) == [0, 2]
    assert logic.runs([False, False]) == []
    assert logic.runs([]) == []


def test_worst_in_both_orders():
    assert logic.worst([3e-3, -5e-3]) == -5e-3
    assert logic.worst([-5e-3, 3e-3]) == -5e-3
    assert logic.worst([2e-4, 1e-4]) == 2e-4
    assert logic.worst([1e-4, 2e-4]) == 2e-4
    with pytest.raises(logic.LogicError):
        logic.worst([])


def test_expected_output_per_mode():
    parameters = {"gain": 20.0, "offset": 1e-4, "test_voltage": 0.025}
    assert logic.expected_output(logic.INJECT, parameters, 0.015) == pytest.approx(0.502)
    assert logic.expected_output(logic.SHORT, parameters, 0.015) == pytest.approx(0.002)
    assert logic.expected_output(logic.SENSE, parameters, 0.015) == pytest.approx(0.302)


def test_printed_figures():
    assert model.figures("x_checks = 624\nx_outputs = 0\n", ["x_outputs", "x_checks"]) == \
        {"x_outputs": 0.0, "x_checks": 624.0}
    for text in ("x_checks = 624\n", "x_checks = 624\nx_outputs = none\n",
                 "x_checks = 624\nx_outputs = 0\nx_outputs = 0\n"):
        with pytest.raises(model.ModelError):
            model.figures(text, ["x_outputs", "x_checks"])


# RECORDED TRACE

def test_recorded_trace_passes():
    assert failures(recorded()) == []


def test_overlapping_selects_fail():
    start = INTO_INJECT.start - 1e-6
    found = failures(with_level(recorded(), "v(sel_short)", start, start + 50e-9, HIGH))
    assert any("two selects" in line for line in found)


def test_overlap_inside_the_reset_window_only_is_excused():
    slots = logic.schedule((("reset", 0),))
    trace = recorded()
    start = slots[0].start
    edited = with_level(trace, "v(sel_short)", start + 1e-9, start + 2e-9, HIGH)
    assert logic.check_overlap(edited, slots, HIGH / 2) == []
    edited = with_level(trace, "v(sel_short)", start + 5e-9, start + 6e-9, HIGH)
    assert len(logic.check_overlap(edited, slots, HIGH / 2)) == 1


def test_enable_falling_before_the_select_fails():
    edge = OUT_OF_INJECT.edges
    found = failures(with_level(recorded(), "v(inj_en)", edge[1] + 5e-9, edge[4] + 20e-9, 0.0))
    assert any("sel_inject high with inj_en low" in line for line in found)
    assert any("inj_en low after edge 3" in line for line in found)


def test_enable_falling_at_the_break_fails():
    edge = OUT_OF_INJECT.edges
    found = failures(with_level(recorded(), "v(inj_en)", edge[2] + 5e-9, edge[4] + 3e-9, 0.0))
    assert not any("sel_inject high with inj_en low" in line for line in found)
    assert any("inj_en low after edge 3" in line for line in found)


def test_select_without_break_fails():
    edge = INTO_INJECT.edges
    found = failures(with_level(recorded(), "v(sel_inject)", edge[2] + 3e-9, edge[4] + 3e-9, HIGH))
    assert any("sel_inject high after edge 3" in line for line in found)
    assert any("sel_inject high after edge 4" in line for line in found)


def test_select_one_edge_late_fails():
    edge = INTO_INJECT.edges
    found = failures(with_level(recorded(), "v(sel_inject)", edge[4] + 3e-9, edge[4] + 12e-9, 0.0))
    assert any("sel_inject low after edge 5" in line for line in found)


def test_inject_output_off_by_two_fails():
    for factor in (0.5, 2.0):
        trace = recorded()
        inside = (trace["time"] > INTO_INJECT.edges[-1]) & (trace["time"] < OUT_OF_INJECT.start)
        trace["v(out)"] = np.where(inside, trace["v(vref)"] + factor * (trace["v(out)"] - trace["v(vref)"]),
                                   trace["v(out)"])
        found = failures(trace)
        assert len(found) == 1 and "inject" in found[0]


def test_wrong_test_voltage_or_sign_fails():
    for test_voltage in (0.0125, 0.05, -0.025):
        parameters = dict(record_trace.PARAMETERS, test_voltage=test_voltage)
        assert len(failures(recorded(), parameters)) == 1


def test_output_within_tolerance_passes():
    trace = recorded()
    inside = (trace["time"] > INTO_INJECT.edges[-1]) & (trace["time"] < OUT_OF_INJECT.start)
    trace["v(out)"] = np.where(inside, trace["v(out)"] + 1e-3, trace["v(out)"])
    assert failures(trace) == []
    trace["v(out)"] = np.where(inside, trace["v(out)"] + 1e-3, trace["v(out)"])
    assert len(failures(trace)) == 1


def test_missing_clock_edge_voids_the_trace():
    edge = INTO_INJECT.edges[2]
    with pytest.raises(logic.LogicError):
        failures(with_level(recorded(), "v(clk)", edge - 1e-9, edge + 12e-9, 0.0))


def test_short_trace_voids_the_check():
    trace = recorded()
    keep = trace["time"] < OUT_OF_INJECT.start
    with pytest.raises(logic.LogicError):
        failures({name: column[keep] for name, column in trace.items()})


# TRACE FILES

def write(path, text):
    path.write_text(text)
    return path


def header():
    return " ".join(logic.TRACE)


def test_read_trace_known_answer(tmp_path):
    rows = "\n".join(" ".join(str(index * 10 + column) for column in range(len(logic.TRACE))) for index in range(3))
    trace = logic.read_trace(write(tmp_path / "trace.txt", f"{header()}\n{rows}\n"))
    assert trace["time"].tolist() == [0.0, 10.0, 20.0]
    assert trace["v(inn)"].tolist() == [9.0, 19.0, 29.0]


def test_read_trace_refuses_bad_files(tmp_path):
    good = " ".join(["1.0"] * len(logic.TRACE))
    later = " ".join(["2.0"] * len(logic.TRACE))
    bad = {
        "empty.txt": "",
        "no_column.txt": f"{header().replace('v(inj_en)', 'v(other)')}\n{good}\n{later}\n",
        "garbled.txt": f"{header()}\n{good}\n{later.replace('2.0', '2.O', 1)}\n",
        "not_finite.txt": f"{header()}\n{good}\n{later.replace('2.0', 'nan', 1)}\n",
        "ragged.txt": f"{header()}\n{good}\n{later} 3.0\n",
        "one_row.txt": f"{header()}\n{good}\n",
        "backwards.txt": f"{header()}\n{later}\n{good}\n",
    }
    for name, text in bad.items():
        with pytest.raises(logic.LogicError):
            logic.read_trace(write(tmp_path / name, text))
    with pytest.raises(logic.LogicError):
        logic.read_trace(tmp_path / "absent.txt")


def test_cut_recorded_file_is_refused(tmp_path):
    lines = trace_file().read_text().splitlines()
    cut = write(tmp_path / "cut.txt", "\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_trace(cut)


# ICARUS AND NGSPICE

def test_reset_testbench_passes_the_controller(tmp_path):
    need("iverilog", "vvp")
    assert logic.reset_test(tmp_path) == 0


def test_reset_testbench_catches_an_unreset_output(tmp_path):
    need("iverilog", "vvp", "patch")
    rtl = apply_patch(CASES / "ctrl_enable_not_reset.patch", tmp_path / "copy")
    (tmp_path / "run").mkdir()
    assert logic.reset_test(tmp_path / "run", rtl) > 0


def test_cosimulation_passes_the_controller(tmp_path):
    need("iverilog", "ngspice", "openvaf")
    assert failures(record_trace.record(tmp_path)) == []


def test_cosimulation_catches_the_planted_zero_break(tmp_path):
    need("iverilog", "ngspice", "openvaf", "patch")
    rtl = apply_patch(ROOT / "tests" / "faults" / "ctrl_zero_break.patch", tmp_path / "copy")
    (tmp_path / "run").mkdir()
    found = failures(record_trace.record(tmp_path / "run", rtl))
    assert any("sel_inject high after edge 3" in line for line in found)


# NGSPICE LOG

def test_log_of_a_loaded_controller_passes():
    logic.check_log((CASES / "controller_loaded.log").read_text())


def test_log_of_a_missing_controller_voids_the_run():
    lines = (CASES / "missing_controller.log").read_text().splitlines()
    with pytest.raises(logic.LogicError):
        logic.check_log("\n".join(lines))
    for line in lines:
        if "Unable" in line or "mismatched" in line:
            with pytest.raises(logic.LogicError):
                logic.check_log(line)


def test_unknown_output_level_fails():
    edge = INTO_INJECT.edges
    found = failures(with_level(recorded(), "v(sel_short)", edge[0] + 3e-9, edge[0] + 12e-9, HIGH / 2))
    assert any("sel_short at 0.600 V after edge 1" in line for line in found)


def test_glitch_between_samples_of_the_break_fails():
    edge = INTO_INJECT.edges
    found = failures(with_level(recorded(), "v(sel_short)", edge[2] + 12e-9, edge[2] + 14e-9, HIGH))
    assert any("sel_short high in the break" in line for line in found)
