import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

PARAMETERS = {"gain": 20.0, "offset": 100e-6, "pole": 3e6, "test_voltage": 25e-3, "rail_error": 1e-4,
              "rail_zero": 1e3, "supply_error": -2e-4, "supply_zero": 3e3, "rail_fit": 1.2, "supply_fit": 3.3,
              "input_conductance": 0.5e-3, "input_current": 0.0, "return_conductance": 25e-6,
              "return_current": 0.0, "supply_current": 190e-6}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run(folder, osdi, control, selects=(1, 0, 0, 0), parameters=PARAMETERS, drop="dc 0.025", sense=None):
    levels = [1.2 * level for level in selects]
    sense = sense or f"dc {levels[0]}"
    lines = ["Kisrail model known answers", ".control", f"pre_osdi {osdi}", ".endc",
             model.model_card(parameters, "kfit"),
             "vsupply VDD 0 dc 3.3", "vrail INP 0 dc 1.2", f"vsense INP INN {drop}",
             "vreference reference 0 dc 0.3", "rreference reference VREF 100",
             f"vsel_sense sel_sense 0 {sense}", f"vsel_short sel_short 0 dc {levels[1]}",
             f"vsel_inject sel_inject 0 dc {levels[2]}", f"vinj_en inj_en 0 dc {levels[3]}", "cadc OUT 0 2p",
             "nmodel VDD 0 INP INN VREF OUT sel_sense sel_short sel_inject inj_en kfit",
             ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    deck = folder / "known.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def value(text, name):
    return float(re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)[1])


def output_change(inner_change):
    """OUT - VREF moves by the inner change less the drop on the 1 Ohm output, and VREF follows by
    100 Ohm x the divider current."""
    conductance = PARAMETERS["return_conductance"]
    moved = inner_change / (1 + 1.0 * conductance)
    return moved * (1 + 100 * conductance)


def test_no_event_functions():
    source = (ROOT / "model" / "kisrail.va").read_text()
    code = re.sub(r"//.*", "", source)
    for name in ("cross", "timer", "transition", "idtmod", "absdelay"):
        assert not re.search(rf"\b{name}\s*\(", code), name


def test_gain_with_the_returned_current(tmp_path, osdi):
    text = run(tmp_path, osdi, ["dc vsense 0.005 0.045 0.04",
                                "let g = (v(out)[1] - v(out)[0]) / 0.04", "print g"])
    # VREF rises by 100 Ohm x (input current + divider current), and OUT follows VREF. The divider
    # current also drops across the 1 Ohm output.
    inner = 20.0 / (1 + 1.0 * PARAMETERS["return_conductance"])
    expected = inner + 100 * (PARAMETERS["input_conductance"] + PARAMETERS["return_conductance"] * inner)
    assert value(text, "g") == pytest.approx(expected, rel=1e-4)
    assert value(text, "g") > 20.0 * 1.002


def test_gain_without_the_returned_current(tmp_path, osdi):
    quiet = dict(PARAMETERS, input_conductance=0.0, return_conductance=0.0)
    text = run(tmp_path, osdi, ["dc vsense 0.005 0.045 0.04",
                                "let g = (v(out)[1] - v(out)[0]) / 0.04", "print g"], parameters=quiet)
    assert value(text, "g") == pytest.approx(20.0, rel=1e-6)


def test_short_reads_the_offset_only(tmp_path, osdi):
    text = run(tmp_path, osdi, ["op", "let e = v(out) - v(vref)", "print e"], selects=(0, 1, 0, 0))
    assert value(text, "e") == pytest.approx(20.0 * 100e-6, rel=1e-4)


def test_inject_reads_the_test_voltage_with_the_current_on(tmp_path, osdi):
    text = run(tmp_path, osdi, ["op", "let e = v(out) - v(vref)", "print e"], selects=(0, 0, 1, 1))
    assert value(text, "e") == pytest.approx(20.0 * (25e-3 + 100e-6), rel=1e-4)
    text = run(tmp_path, osdi, ["op", "let e = v(out) - v(vref)", "print e"], selects=(0, 0, 1, 0))
    assert value(text, "e") == pytest.approx(20.0 * 100e-6, rel=1e-4)


def test_rail_term_at_dc(tmp_path, osdi):
    text = run(tmp_path, osdi, ["dc vrail 1.2 1.3 0.1", "let e = v(out)[1] - v(out)[0]", "print e"],
               selects=(0, 1, 0, 0))
    assert value(text, "e") == pytest.approx(output_change(20.0 * 1e-4 * 0.1), rel=1e-4)


def test_supply_term_keeps_its_sign(tmp_path, osdi):
    text = run(tmp_path, osdi, ["dc vsupply 3.3 3.4 0.1", "let e = v(out)[1] - v(out)[0]", "print e"],
               selects=(0, 1, 0, 0))
    assert value(text, "e") == pytest.approx(output_change(-20.0 * 2e-4 * 0.1), rel=1e-4)


def test_pole_and_break(tmp_path, osdi):
    # The drop steps from 25 to 30 mV at 0.1 us in sense. Every select falls at 2 us and the drop
    # moves to 45 mV at 2.5 us, which the held reference must not pass on.
    control = ["tran 1n 3.5u 100n",
               "wrdata step.txt v(out)",
               "meas tran held find v(out) at=3.4u",
               "meas tran before find v(out) at=1.99u"]
    text = run(tmp_path, osdi, control, drop="dc 0.025 pwl(0 0.025 100n 0.025 101n 0.030 2.5u 0.030 2.501u 0.045)",
               sense="dc 1.2 pwl(0 1.2 2u 1.2 2.001u 0)")
    time, out = model.read_columns(tmp_path / "step.txt", 1)
    window = (time > 101e-9) & (time < 1.9e-6)
    _, _, tau = model.fit_step(time[window], out[window])
    assert tau == pytest.approx(1 / (2 * np.pi * 3e6), rel=0.03)
    assert value(text, "held") == pytest.approx(value(text, "before"), abs=1e-4)


def test_break_at_an_operating_point_stays_near_the_last_reference(tmp_path, osdi):
    # The solver's shunt to ground (rshunt) must not pull the held reference away.
    text = run(tmp_path, osdi, ["option rshunt=1e12", "op", "let e = v(out) - v(vref)", "print e"],
               selects=(0, 0, 0, 0))
    assert value(text, "e") == pytest.approx(20.0 * (0.025 + 100e-6), abs=3e-3)
