import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim  # noqa: E402


def linear_offsets(pretrim_uv, step_uv=250.0):
    return {code: pretrim_uv + (code - trim.MIDSCALE) * step_uv for code in trim.CODES}


def test_offset_from_output():
    assert trim.offset_uv(0.3) == pytest.approx(0.0)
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
    table = {(t, v, r): 0.0 for t in trim.TEMPERATURES for v in trim.SUPPLIES for r in trim.RAILS}
    table[(27.0, 3.3, 1.2)] = 10.0
    table[(27.0, 3.6, 1.2)] = 40.0      # supply alone: +30
    table[(27.0, 3.3, 1.0)] = -5.0      # rail alone: -15 and +10
    table[(27.0, 3.3, 1.32)] = 20.0
    table[(110.0, 3.3, 1.2)] = -140.0   # temperature alone: -150
    table[(110.0, 3.6, 1.0)] = 900.0    # two conditions at once, not an excursion
    moved = trim.excursions(table)
    assert moved == {"supply": 30.0, "rail": 15.0, "temperature": 150.0}


def test_parse_values_reads_plot_prefixes():
    values = trim.parse_values("out_code3 = 3.1e-01\nop1.out_code4 = 2.9e-01\nnothing here\n")
    assert values == {"out_code3": pytest.approx(0.31), "out_code4": pytest.approx(0.29)}


def test_parse_values_refuses_errors_and_garbage():
    with pytest.raises(trim.TrimError):
        trim.parse_values("Error: no such vector out\nout_code3 = 0.3\n")
    with pytest.raises(trim.TrimError):
        trim.parse_values("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(trim.TrimError):
        trim.parse_values("out_code3 = 0.3x\n")


def test_missing_values_fail():
    with pytest.raises(trim.TrimError):
        trim.expect({"out_code0": 0.3}, ["out_code0", "out_code1"])
    with pytest.raises(trim.TrimError):
        trim.choose_code({})
    with pytest.raises(trim.TrimError):
        trim.worst([])


def test_trim_lines_set_each_bit():
    lines = trim.trim_lines(21, 1.2)
    assert lines == ["alter vtrim0 dc = 1.2", "alter vtrim1 dc = 0", "alter vtrim2 dc = 1.2",
                     "alter vtrim3 dc = 0", "alter vtrim4 dc = 1.2"]
