import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
FREQ = np.logspace(0, 9, 91)


# ONE POLE

def test_pole_of_a_known_response():
    magnitude = 5.0 / np.sqrt(1 + (FREQ / 6e6) ** 2)
    dc, pole = model.fit_pole(FREQ, magnitude)
    assert dc == pytest.approx(5.0, rel=1e-6)
    assert pole == pytest.approx(6e6, rel=1e-6)


def test_pole_reads_complex_values_by_magnitude():
    response = 5.0 / (1 + 1j * FREQ / 6e6)
    assert model.fit_pole(FREQ, response)[1] == pytest.approx(6e6, rel=1e-6)


def test_pole_tells_a_factor_of_two():
    dc, pole = model.fit_pole(FREQ, 1e4 / np.sqrt(1 + (FREQ / 500.0) ** 2))
    assert 450 < pole < 550
    assert 9e3 < dc < 1.1e4


def test_pole_refuses_a_flat_response():
    with pytest.raises(model.ModelError):
        model.fit_pole(FREQ[:30], np.full(30, 5.0))


def test_pole_refuses_a_rising_response():
    with pytest.raises(model.ModelError):
        model.fit_pole(FREQ, 1e-5 * np.sqrt(1 + (FREQ / 1e3) ** 2))


def test_pole_refuses_garbled_input():
    with pytest.raises(model.ModelError):
        model.fit_pole(FREQ, np.full(FREQ.size, np.nan))
    with pytest.raises(model.ModelError):
        model.fit_pole(FREQ[:5], np.ones(4))
    with pytest.raises(model.ModelError):
        model.fit_pole(FREQ[::-1], 5.0 / np.sqrt(1 + (FREQ[::-1] / 6e6) ** 2))


# ONE ZERO

def test_zero_of_a_known_response():
    magnitude = 1e-5 * np.sqrt(1 + (FREQ / 3e3) ** 2)
    size, zero = model.fit_zero(FREQ, magnitude)
    assert size == pytest.approx(1e-5, rel=1e-6)
    assert zero == pytest.approx(3e3, rel=1e-6)


def test_zero_tells_a_factor_of_two():
    size, zero = model.fit_zero(FREQ, 2e-6 * np.sqrt(1 + (FREQ / 1.5e3) ** 2))
    assert 1.35e3 < zero < 1.65e3
    assert 1.8e-6 < size < 2.2e-6


def test_zero_refuses_a_falling_response():
    with pytest.raises(model.ModelError):
        model.fit_zero(FREQ, 5.0 / np.sqrt(1 + (FREQ / 6e6) ** 2))


def test_zero_from_a_recorded_file():
    freq, response = model.read_columns(CASES / "rising.txt", 1)
    size, zero = model.fit_zero(freq, response)
    assert size == pytest.approx(1e-5, rel=1e-3)
    assert zero == pytest.approx(1e3, rel=1e-3)


# FIRST-ORDER STEP

def step(start, final, tau, t0=100e-9, span=2e-6, points=2000):
    time = np.linspace(t0, t0 + span, points)
    return time, final + (start - final) * np.exp(-(time - t0) / tau)


def test_rising_step():
    time, value = step(0.125, 0.150, 22e-9)
    start, final, tau = model.fit_step(time, value)
    assert start == pytest.approx(0.125)
    assert final == pytest.approx(0.150, rel=1e-6)
    assert tau == pytest.approx(22e-9, rel=1e-3)


def test_falling_step_keeps_its_sign():
    time, value = step(0.150, 0.125, 44e-9)
    start, final, tau = model.fit_step(time, value)
    assert final < start
    assert tau == pytest.approx(44e-9, rel=1e-3)


def test_step_tells_a_factor_of_two():
    time, value = step(0.0, 1.0, 40e-9)
    assert 36e-9 < model.fit_step(time, value)[2] < 44e-9


def test_step_refuses_an_unsettled_record():
    time, value = step(0.0, 1.0, 1e-6)
    with pytest.raises(model.ModelError):
        model.fit_step(time, value)


def test_step_refuses_a_flat_or_garbled_record():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(model.ModelError):
        model.fit_step(time, np.ones(100))
    with pytest.raises(model.ModelError):
        model.fit_step(time, np.full(100, np.nan))
    with pytest.raises(model.ModelError):
        model.fit_step(time[:5], np.ones(5))


# NGSPICE OUTPUT

def test_printed_figures():
    text = (CASES / "core_log.txt").read_text()
    found = model.figures(text, ["rout_ohm", "transconductance_s"])
    assert found == {"rout_ohm": 10042.0, "transconductance_s": 4.9745e-4}


def test_printed_figures_must_all_be_there():
    text = (CASES / "core_log.txt").read_text()
    with pytest.raises(model.ModelError):
        model.figures(text, ["rout_ohm", "rtest_ohm"])
    with pytest.raises(model.ModelError):
        model.figures(text + "rout_ohm = 1.0e+04\n", ["rout_ohm"])
    with pytest.raises(model.ModelError):
        model.figures("rout_ohm = nan\n", ["rout_ohm"])
    with pytest.raises(model.ModelError):
        model.figures("rout_ohm = 1.0e+04x\n", ["rout_ohm"])


def test_columns_refuse_ragged_garbled_or_missing_files():
    for name in ("ragged.txt", "garbled.txt", "absent.txt"):
        with pytest.raises(model.ModelError):
            model.read_columns(CASES / name, 1)


def test_bench_sources_stop_before_the_channel():
    lines = model.bench_sources()
    assert any(line.startswith("rvref vref_source VREF 100") for line in lines)
    assert any(line.startswith("cadc OUT 0 2p") for line in lines)
    assert not any(line.startswith("xdut") for line in lines)


def test_bench_sources_refuse_a_channel_or_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.ModelError):
        model.bench_sources()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "sources.spice").write_text("vvref vref_source 0 dc 0.3\nxdut VDD 0 kisrail\n")
    with pytest.raises(model.ModelError):
        model.bench_sources()


def test_model_card():
    card = model.model_card({"gain": 20.035, "pole": 3.4e6}, "kisrail_fitted")
    assert card == ".model kisrail_fitted kisrail_model gain=20.035 pole=3400000"
