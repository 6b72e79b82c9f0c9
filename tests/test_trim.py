import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim  # noqa: E402


def linear_offsets(pretrim_uv, step_uv=250.0):
    return {code: pretrim_uv + (code - trim.MIDSCALE) * step_uv for code in trim.CODES}


def test_offset_from_output():
    assert trim.offset_uv(0.3) == pytest.approx(0.0, abs=1e-9)
    assert trim.offset_uv(0.32) == pytest.approx(1000.0)
    assert trim.offset_uv(0.29) == pytest.approx(-500.0)


def test_choose_code_known_answer():
    assert trim.choose_code(linear_offsets(-1000.0)) == 20
    assert trim.choose_code(linear_offsets(1000.0)) == 12
    assert trim.choose_code(linear_offsets(-1100.0)) == 20


def test_choose_code_at_range_edges():
    assert trim.choose_code(linear_offsets(-9000.0)) == 31
    assert trim.choose_code(linear_offsets(9000.0)) == 0


def test_choose_code_tie_goes_to_midscale():
    assert trim.choose_code({14: 125.0, 16: 300.0, 17: -125.0, 18: -125.0}) == 17
    assert trim.choose_code({18: -125.0, 17: -125.0, 16: 300.0, 14: 125.0}) == 17
    assert trim.choose_code({15: -125.0, 17: 125.0}) == 15


def test_worst_in_both_orders():
    assert trim.worst([300.0, -450.0]) == -450.0
    assert trim.worst([-450.0, 300.0]) == -450.0
    assert trim.worst([120.0, 80.0]) == 120.0
    assert trim.worst([80.0, 120.0]) == 120.0


def test_excursions_separate_each_condition():
    table = {(t, v, r): 0.0 for t in trim.TEMPERATURES for v in (3.0, 3.3, 3.6) for r in (1.0, 1.2, 1.32)}
    table[(27.0, 3.3, 1.2)] = 10.0
    table[(27.0, 3.6, 1.2)] = 40.0      # supply alone: +30
    table[(27.0, 3.3, 1.0)] = -5.0      # rail alone: -15 and +10
    table[(27.0, 3.3, 1.32)] = 20.0
    table[(110.0, 3.3, 1.2)] = -140.0   # temperature alone: -150
    table[(110.0, 3.6, 1.0)] = 900.0    # two conditions at once, not an excursion
    moved = trim.excursions(table)
    assert moved == {"supply": 30.0, "rail": 15.0, "temperature": 150.0}


def test_predict_cancels_the_midscale_offset():
    assert trim.predict(1000.0) == 12
    assert trim.predict(-1000.0) == 20
    assert trim.predict(-130.0) == 17
    assert trim.predict(0.0) == 16


def test_predict_and_candidates_stay_in_range():
    assert trim.predict(9000.0) == 0
    assert trim.predict(-9000.0) == 31
    assert trim.candidates(0) == [0, 1]
    assert trim.candidates(31) == [30, 31]
    assert trim.candidates(12) == [11, 12, 13]


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns_known_answer(tmp_path):
    data = write(tmp_path / "codes.txt", " v-sweep v(code) v(out)\n 1.2e1 1.2e1 3.1e-01\n 1.3e1 1.3e1 2.9e-01\n")
    columns = trim.read_columns(data, ["v(code)", "v(out)"])
    offsets = trim.code_offsets(columns, [13, 12])
    assert offsets == {13: pytest.approx(-500.0), 12: pytest.approx(500.0)}


def test_read_columns_refuses_garbage(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_columns(write(tmp_path / "a.txt", " v(code) v(out)\n 12 0.3x\n"), ["v(out)"])
    with pytest.raises(trim.TrimError):
        trim.read_columns(write(tmp_path / "b.txt", " v(code) v(out)\n 12 nan\n"), ["v(out)"])
    with pytest.raises(trim.TrimError):
        trim.read_columns(write(tmp_path / "c.txt", " v(code) v(out)\n 12\n"), ["v(out)"])
    with pytest.raises(trim.TrimError):
        trim.read_columns(write(tmp_path / "d.txt", " v(code)\n 12\n"), ["v(out)"])
    with pytest.raises(trim.TrimError):
        trim.read_columns(write(tmp_path / "e.txt", ""), ["v(out)"])
    with pytest.raises(trim.TrimError):
        trim.read_columns(tmp_path / "missing.txt", ["v(out)"])


def test_a_missing_code_fails(tmp_path):
    columns = trim.read_columns(write(tmp_path / "codes.txt", " v(code) v(out)\n 12 0.3\n 14 0.3\n"),
                                ["v(code)", "v(out)"])
    with pytest.raises(trim.TrimError):
        trim.code_offsets(columns, [12, 13, 14])


def sweep_columns(skip=None):
    rows = []
    for vdd in trim.grid(*trim.SUPPLY_SWEEP):
        for vrail in trim.grid(*trim.RAIL_SWEEP):
            if (vdd, vrail) != skip:
                rows.append((vdd, vrail, 0.3 + 20e-6 * (vdd - 3.3) * 100 + 20e-6 * (vrail - 1.2) * 100))
    rows = np.array(rows)
    return {"v(vdd_source)": rows[:, 0], "v(rail_source)": rows[:, 1], "v(out)": rows[:, 2]}


def test_condition_offsets_known_answer():
    table = trim.condition_offsets(sweep_columns(), 27.0)
    assert len(table) == 27
    assert table[(27.0, 3.6, 1.2)] == pytest.approx(30.0)
    assert table[(27.0, 3.3, 1.0)] == pytest.approx(-20.0)
    assert table[(27.0, 3.3, 1.32)] == pytest.approx(12.0)


def test_condition_offsets_missing_point_fails():
    with pytest.raises(trim.TrimError):
        trim.condition_offsets(sweep_columns(skip=(3.6, 1.32)), 27.0)


def test_check_log_refuses_errors():
    trim.check_log("Warning: True gmin stepping failed\nNote: Source stepping completed\n")
    with pytest.raises(trim.TrimError):
        trim.check_log("Error: no such vector out\n")
    with pytest.raises(trim.TrimError):
        trim.check_log("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(trim.TrimError):
        trim.check_log("doAnalyses: iteration limit reached\n")


def test_missing_values_fail():
    with pytest.raises(trim.TrimError):
        trim.choose_code({})
    with pytest.raises(trim.TrimError):
        trim.worst([])
    with pytest.raises(trim.TrimError):
        trim.excursions({(110.0, 3.3, 1.2): 5.0})
