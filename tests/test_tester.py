import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "tester.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# SOURCE-ONLY PART
# The bench's .control section runs on ideal sources that play a part with a known offset, DAC
# step, gain and test voltage, so every figure has an exact answer. The sources follow the
# bench's timeline: sense until 0.25 us, short from 0.3 us, inject from 2.6 us.
PART = """tester arithmetic on a source-only part
.param trim=16 vddd=1.2
.param level={{0.3 + 20 * ({offset} + (trim - 16) * {step})}}
vvddd vddd 0 dc 1.2
vout out 0 dc 0 pwl(0 {{level + 0.5 * {gain}}} 0.25u {{level + 0.5 * {gain}}} 0.3u {{level}} 2.6u {{level}} 2.7u {{level + 20 * {gain} * {test}}})
vinp inp 0 dc 1.2
vinn inn 0 dc 1.175
vt xdut.xana.t 0 dc {{1.2 - {test}}}
vsense xdut.sel_sense 0 pwl(0 1.2 0.25u 1.2 0.26u 0)
vshort xdut.sel_short 0 pwl(0 0 0.3u 0 0.31u {short_level} 2.55u {short_level} 2.56u 0)
vinject xdut.sel_inject 0 pwl(0 0 2.6u 0 2.61u 1.2)
venable xdut.inj_en 0 pwl(0 0 2.55u 0 2.56u 1.2)
"""


def control():
    text = BENCH.read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < 0:
        pytest.fail("benches/tester.sp has no .control section")
    body = text[start:end + len(".endc")]
    # Coarse steps are enough for sources, and keep the test short.
    return body.replace("tran 1n 1.5u 0 10n", "tran 10n 1.5u").replace("tran 1n 3.7u 0 10n", "tran 10n 3.7u")


def run(tmp_path, offset, step, gain=1.0, test=0.0258, short_level=1.2):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = PART.format(offset=offset, step=step, gain=gain, test=test, short_level=short_level)
    path = tmp_path / "tester_part.sp"
    path.write_text(deck + control() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(output)}, output


# KNOWN ANSWERS
@pytest.mark.parametrize("offset, step, first, code, trimmed_uv", [
    (1.2272e-3, 255.4e-6, 11, 11, 49.8),    # nominal step, no refinement
    (1.09e-3, 231e-6, 12, 11, 65.0),        # small step, refined
    (-2.0e-3, 275e-6, 24, 23, 75.0),        # large step and negative offset, refined
    (0.05e-3, 250e-6, 16, 16, 50.0),        # inside half a step, kept
    (-5.0e-3, 250e-6, 31, 31, 1250.0),      # beyond the range, held at 31
])
def test_trim_code(tmp_path, offset, step, first, code, trimmed_uv):
    figures, output = run(tmp_path, offset, step)
    assert figures.get("first_code") == first, output
    assert figures["trim_code"] == code
    assert figures["short_trimmed_uv"] == pytest.approx(trimmed_uv, abs=0.5)
    assert figures["short_pretrim_uv"] == pytest.approx(offset * 1e6, abs=0.5)


def test_gain_and_inject(tmp_path):
    figures, output = run(tmp_path, 1.2272e-3, 255.4e-6, gain=1.02, test=0.0258)
    assert figures["sense_gain_error_pct"] == pytest.approx(2.0, abs=0.01), output
    assert figures["inject_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["inject_step_v"] == pytest.approx(20 * 1.02 * 0.0258, abs=1e-5)
    assert figures["test_voltage_mv"] == pytest.approx(25.8, abs=0.001)


def test_gain_low_reads_same_error(tmp_path):
    figures, output = run(tmp_path, 1.2272e-3, 255.4e-6, gain=0.98)
    assert figures["sense_gain_error_pct"] == pytest.approx(2.0, abs=0.01), output
    assert figures["inject_error_pct"] == pytest.approx(2.0, abs=0.01)


# MODE NOT REACHED
def test_no_figure_without_short_mode(tmp_path):
    figures, output = run(tmp_path, 1.2272e-3, 255.4e-6, short_level=0.0)
    assert "no figure is printed" in output
    for name in ("short_trimmed_uv", "inject_error_pct", "sense_gain_error_pct", "short_load_shift_uv"):
        assert name not in figures
