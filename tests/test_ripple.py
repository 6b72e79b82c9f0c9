import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import ripple  # noqa: E402

TIME = np.linspace(0, 200e-6, 20001)


def record(wobble_uv=10.0, spike_at=None, gain=20.0):
    drop = np.where(TIME < 100e-6, 0.005, 0.045)
    out = 0.3 + gain * (drop + wobble_uv * 1e-6 * np.sin(2 * np.pi * 1e6 * TIME))
    if spike_at is not None:
        out[np.argmin(np.abs(TIME - spike_at))] += 0.01
    return drop, out


def test_known_ripple_and_gain():
    drop, out = record()
    error, slope = ripple.settled_error(TIME, drop, out, [100e-6])
    assert slope == pytest.approx(20.0, rel=1e-4)
    assert np.max(np.abs(error)) * 1e6 == pytest.approx(10.0, rel=0.02)


def test_ripple_tells_a_factor_of_two():
    drop, out = record(wobble_uv=20.0)
    error, _ = ripple.settled_error(TIME, drop, out, [100e-6])
    assert 19.0 < np.max(np.abs(error)) * 1e6 < 21.0


def test_gain_keeps_its_sign():
    drop, out = record(gain=20.0)
    _, slope = ripple.settled_error(TIME, drop, out, [100e-6])
    assert slope > 0
    with pytest.raises(model.ModelError):
        ripple.settled_error(TIME, drop, 0.6 - (out - 0.3), [100e-6])


def test_tail_after_an_edge_is_left_out_and_later_kept():
    drop, out = record(wobble_uv=0.0, spike_at=100.5e-6)
    error, _ = ripple.settled_error(TIME, drop, out, [100e-6])
    assert np.max(np.abs(error)) * 1e6 < 1.0
    drop, out = record(wobble_uv=0.0, spike_at=150e-6)
    error, _ = ripple.settled_error(TIME, drop, out, [100e-6])
    assert np.max(np.abs(error)) * 1e6 > 100.0


def test_short_or_ragged_records_fail():
    drop, out = record()
    with pytest.raises(model.ModelError):
        ripple.settled_error(TIME[:5], drop[:5], out[:5], [])
    with pytest.raises(model.ModelError):
        ripple.settled_error(TIME, drop[:-1], out, [])
    with pytest.raises(model.ModelError):
        ripple.settled_error(TIME, drop, out, list(np.arange(0, 200e-6, 1e-6)))


def test_load_pattern_alternates_inside_the_record():
    times, levels, edges = ripple.load_pattern()
    assert times == sorted(times) and times[-1] < ripple.DURATION
    assert len(times) == len(levels) == 1 + 2 * len(edges)
    assert set(levels) == set(ripple.LOAD_LEVELS)
    assert all(levels[1 + 2 * index] != levels[2 + 2 * index] for index in range(len(edges)))
    assert ripple.load_pattern() == (times, levels, edges)
