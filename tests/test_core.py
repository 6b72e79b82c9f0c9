import math
import re

import pytest

from bench_run import run_bench

CONFIG = "signoff/kisrail_core.toml"
NAMES = ("cin_pf", "rin_kohm", "tau_a_ns", "c_refin_pf", "rref_sw_kohm", "tau_refin_ns", "tau_error_ns")
ADDED_PF = 0.5
TOLERANCE = 0.05


def figures(output):
    """Return the core bench's figures, each printed exactly once, from signoff's or ngspice's output."""
    found = {}
    for name in NAMES:
        values = re.findall(rf"\b{name}\s*=\s*([^\s,;]+)", output)
        if len(values) != 1:
            raise ValueError(f"expected one {name} figure, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {values[0]!r}")
        found[name] = value
    return found


# PARSER
SAMPLE = ("core tt: cin_pf=0.47598, rin_kohm=2.0065, tau_a_ns=0.95505, c_refin_pf=0.39723, "
          "rref_sw_kohm=2.2889, tau_refin_ns=0.90923, tau_error_ns=-0.045828\n")


def test_parser_known_answer():
    read = figures(SAMPLE)
    assert read["cin_pf"] == pytest.approx(0.47598)
    assert read["c_refin_pf"] == pytest.approx(0.39723)
    assert read["tau_error_ns"] == pytest.approx(-0.045828)


def test_parser_rejects_garbled_figure():
    for bad in ("0.4x7", "none", "nan", ""):
        with pytest.raises(ValueError):
            figures(SAMPLE.replace("c_refin_pf=0.39723", f"c_refin_pf={bad}"))


def test_parser_rejects_missing_figure():
    for output in ("", SAMPLE.replace("tau_refin_ns=0.90923, ", ""), "core tt: no line 'name = number' was printed"):
        with pytest.raises(ValueError):
            figures(output)


def test_parser_rejects_two_figures():
    with pytest.raises(ValueError):
        figures(SAMPLE + "cin_pf = 0.97\n")


# KNOWN ANSWER
def simulate(*extra):
    return run_bench(CONFIG, "core", figures, *extra)


@pytest.fixture(scope="module")
def plain():
    return simulate()


def test_capacitance_added_at_a_is_read_at_a_only(plain):
    loaded = simulate("--at", f"cextra_a={ADDED_PF}p")
    assert loaded["cin_pf"] - plain["cin_pf"] == pytest.approx(ADDED_PF, rel=TOLERANCE)
    assert loaded["c_refin_pf"] == pytest.approx(plain["c_refin_pf"], abs=0.01)
    added_ns = plain["rin_kohm"] * ADDED_PF
    assert loaded["tau_a_ns"] - plain["tau_a_ns"] == pytest.approx(added_ns, rel=TOLERANCE)
    assert loaded["tau_error_ns"] - plain["tau_error_ns"] == pytest.approx(added_ns, rel=TOLERANCE)


def test_capacitance_added_at_refin_is_read_at_refin_only(plain):
    loaded = simulate("--at", f"cextra_refin={ADDED_PF}p")
    assert loaded["c_refin_pf"] - plain["c_refin_pf"] == pytest.approx(ADDED_PF, rel=TOLERANCE)
    assert loaded["cin_pf"] == pytest.approx(plain["cin_pf"], abs=0.01)
    added_ns = plain["rref_sw_kohm"] * ADDED_PF
    assert loaded["tau_refin_ns"] - plain["tau_refin_ns"] == pytest.approx(added_ns, rel=TOLERANCE)
    assert plain["tau_error_ns"] - loaded["tau_error_ns"] == pytest.approx(added_ns, rel=TOLERANCE)


def test_resistances_are_the_drawn_strings(plain):
    # Rin is two 1 kOhm units; Rref is two more behind the closed switch of a few hundred Ohm.
    assert plain["rin_kohm"] == pytest.approx(2.0, rel=0.15)
    assert 2.0 < plain["rref_sw_kohm"] < 3.0
