import math
import re

import pytest

from bench_run import run_bench

CONFIG = "signoff/kisrail.toml"
ADDED_PF = 0.5
TOLERANCE = 0.05


def cin_pf(output):
    """Return the single cin_pf figure in signoff's or ngspice's output."""
    values = re.findall(r"\bcin_pf\s*=\s*([^\s,;]+)", output)
    if len(values) != 1:
        raise ValueError(f"expected one cin_pf figure, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"cin_pf is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"cin_pf is not finite: {values[0]!r}")
    return value


# PARSER

def test_parser_known_answer():
    assert cin_pf("cin tt: cin_pf=0.47461\n") == pytest.approx(0.47461)
    assert cin_pf("cin_pf = 9.7460513632e-01\n") == pytest.approx(0.97460513632)


def test_parser_rejects_garbled_figure():
    for line in ("cin_pf=0.4x7", "cin_pf=none", "cin_pf = nan", "cin_pf ="):
        with pytest.raises(ValueError):
            cin_pf(line)


def test_parser_rejects_missing_figure():
    for output in ("", "cin tt: no line 'name = number' was printed", "row cin, met on the schematic: 0.47 pF"):
        with pytest.raises(ValueError):
            cin_pf(output)


def test_parser_rejects_two_figures():
    with pytest.raises(ValueError):
        cin_pf("cin_pf = 0.47\ncin_pf = 0.97\n")


# KNOWN ANSWER

def simulate_cin(*extra):
    return run_bench(CONFIG, "cin", cin_pf, *extra)


def test_added_capacitance_is_read_back():
    plain = simulate_cin()
    loaded = simulate_cin("--at", f"cextra={ADDED_PF}p")
    assert loaded - plain == pytest.approx(ADDED_PF, rel=TOLERANCE)
