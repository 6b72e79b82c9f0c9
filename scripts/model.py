#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "kisrail.va"
MODULE = "kisrail_model"
LOW, HIGH = 0.005, 0.045         # V across the shunt, 10% and 90% of full scale
LOADS = (0.5, 4.5)               # A in the 10 mOhm shunt, the same points
MID_LOW, MID_HIGH = 0.025, 0.225 # V of MID above VREF at those points
STEP = (0.025, 0.030)            # V, small step of the shunt drop for the core's pole
TEST_CURRENT_HOLD = 0.025        # V below the rail at which T is held in the bias run
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no convergence|"
                   r"iteration limit reached|argument out of range", re.I | re.M)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
QUIET_SOURCES = ("vcm rail_stim rail_source dc 0", "vps vdd_stim vdd_source dc 0", "vpsd vddd_stim vddd_source dc 0",
                 "vclk clk_drive 0 dc 0", "vrst rst_drive 0 dc 0", "vtm1 tm1_drive 0 dc 0", "vtm0 tm0_drive 0 dc 0")


class ModelError(Exception):
    pass


# FITTING

def _response(freq, magnitude):
    freq, magnitude = np.asarray(freq, dtype=float), np.abs(np.asarray(magnitude)).astype(float)
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise ModelError("a frequency response needs three or more points of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ModelError("a frequency response holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(magnitude <= 0):
        raise ModelError("a frequency response needs rising positive frequencies and nonzero magnitudes")
    return freq, magnitude


def fit_pole(freq, magnitude):
    """DC value and pole of |H| = H0 / sqrt(1 + (f / fp)^2), fitted down to half the DC value.
    1 / |H|^2 is a straight line in f^2."""
    freq, magnitude = _response(freq, magnitude)
    keep = magnitude >= 0.5 * magnitude[0]
    if keep.sum() < 3 or magnitude[keep][-1] > 0.95 * magnitude[0]:
        raise ModelError("the response does not fall far enough to place its pole")
    rise, base = np.polyfit(freq[keep] ** 2, magnitude[keep] ** -2.0, 1)
    if base <= 0 or rise <= 0:
        raise ModelError("the response is not that of one pole")
    return float(base ** -0.5), float(np.sqrt(base / rise))


def fit_zero(freq, magnitude):
    """DC value and zero of |H| = H0 sqrt(1 + (f / fz)^2), fitted up to four times the DC value.
    |H|^2 is a straight line in f^2."""
    freq, magnitude = _response(freq, magnitude)
    keep = magnitude <= 4.0 * magnitude[0]
    if keep.sum() < 3 or magnitude[keep][-1] < 1.2 * magnitude[0]:
        raise ModelError("the response does not rise far enough to place its zero")
    rise, base = np.polyfit(freq[keep] ** 2, magnitude[keep] ** 2.0, 1)
    if base <= 0 or rise <= 0:
        raise ModelError("the response is not that of one zero")
    return float(np.sqrt(base)), float(np.sqrt(base / rise))


def fit_step(time, value):
    """Start, final value and time constant of a first-order step that begins at time[0].
    The log of the remaining error is a straight line between 90% and 5% of the step."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise ModelError("a step needs ten or more points of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ModelError("a step needs rising times and finite values")
    start, final = value[0], value[-1]
    if final == start:
        raise ModelError("the step does not move")
    remaining = (value - final) / (start - final)
    tail = remaining[time >= time[0] + 0.8 * (time[-1] - time[0])]
    if np.max(np.abs(tail)) > 0.02:
        raise ModelError("the step has not settled within the record")
    keep = (remaining < 0.9) & (remaining > 0.05)
    if keep.sum() < 5:
        raise ModelError("too few points between 90% and 5% of the step")
    rate, _ = np.polyfit(time[keep] - time[0], np.log(remaining[keep]), 1)
    if rate >= 0:
        raise ModelError("the step does not decay")
    return float(start), float(final), float(-1.0 / rate)


# NGSPICE

def figures(text, names):
    """Values printed as 'name = number'; every name must be there once, and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise ModelError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ModelError(f"{name} is not a number: {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(found[name])]
    if bad:
        raise ModelError(f"not finite: {', '.join(bad)}")
    return found


def read_columns(path, count):
    """Rows of a wrdata file written with wr_singlescale, the scale first."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"no data: {error}") from None
    if len(rows) < 2 or any(len(row) != count + 1 for row in rows[1:]):
        raise ModelError(f"{Path(path).name} has too few or ragged rows")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ModelError(f"{Path(path).name} holds an unreadable number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{Path(path).name} holds a value that is not finite")
    return data.T


def simulate(folder, name, lines):
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {name}")
    match = ERROR.search(log)
    if match:
        raise ModelError(f"ngspice reported on {name}: {match[0].strip()}")
    return log


def circuit_header(title):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from None
    return [title, f".include {header}", f".include {netlist}"]


def channel_lines(title):
    """The channel with the controller held in reset, as it sits through every channel run here."""
    return [*circuit_header(title), f".include {ROOT}/benches/env_held.spice",
            "vcm rail_stim rail_source dc 0", "vpsd vddd_stim vddd_source dc 0", "vclk clk_drive 0 dc 0",
            "vrst rst_drive 0 dc 0", "vtm1 tm1_drive 0 dc 0", "vtm0 tm0_drive 0 dc 0"]


def bench_sources():
    """benches/sources.spice, so the model sees the same sources as the channel."""
    path = ROOT / "benches" / "sources.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"no bench sources: {error}") from None
    if not lines or any(line.startswith("xdut") for line in lines):
        raise ModelError("benches/sources.spice must hold the sources alone, without the channel")
    return lines


# BLOCK RUNS

def run_core(folder):
    """The drawn core alone with bench bias currents, VREF ideal, and MID loaded as in the channel."""
    lines = circuit_header("Kisrail model fit, core") + [
        "vsupply VDD 0 dc {vdd}",
        "vreference reference 0 dc 0.3",
        "vreturn VREF reference dc 0",
        "vrail INP 0 dc {vrail}",
        f"vsense INP INN dc {STEP[0]} pulse({STEP[0]} {STEP[1]} 100n 1n 1n 10 20)",
        "xswsense REFSW VDD INN 0 sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u",
        "iota_p IREFP_OTA 0 dc 5u", "iota_n VDD IREFN_OTA dc 5u",
        "iped_p IREFP_PED 0 dc 3u", "iped_n VDD IREFN_PED dc 3u",
        "itest T 0 dc 0",
        "cmid MID 0 0.2p",
        "xdut VDD 0 INP REFSW T MID VREF IREFP_OTA IREFN_OTA IREFP_PED IREFN_PED kisrail_core",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(mid) v(vref) v(inp) v(inn) v(t) v(xdut.a) v(xdut.refin) v(xdut.g) i(vreturn) i(vrail)",
        f"alter vsense dc = 0",
        "op",
        "let core_zero_v = v(mid) - v(vref)",
        "let return_zero_a = i(vreturn)",
        "let input_zero_a = -i(vrail)",
        "print core_zero_v return_zero_a input_zero_a",
        f"dc vsense {LOW} {HIGH} {HIGH - LOW}",
        "let drop = v(inp) - v(inn)",
        "let transconductance_s = (i(vreturn)[1] - i(vreturn)[0]) / (drop[1] - drop[0])",
        "let input_s = -(i(vrail)[1] - i(vrail)[0]) / (drop[1] - drop[0])",
        "let rout_ohm = ((v(mid)[1] - v(vref)[1]) - (v(mid)[0] - v(vref)[0])) / (i(vreturn)[1] - i(vreturn)[0])",
        "print transconductance_s input_s rout_ohm",
        f"alter vsense dc = {STEP[0]}",
        "alter itest dc = 2.5u",
        "op",
        "let rtest_ohm = (v(inp) - v(t)) / 2.5u",
        "print rtest_ohm",
        "alter itest dc = 0",
        "let rail_low = v(inp)",
        "let rail_top = v(inp) + 0.1",
        "dc vrail $&rail_low $&rail_top 0.1",
        "let rail_output_v = (v(mid)[1] - v(vref)[1]) - (v(mid)[0] - v(vref)[0])",
        "print rail_output_v",
        "alter vsense ac = 1",
        "ac dec 10 1 1g",
        "let ota_error = v(xdut.a) - v(xdut.refin)",
        "let ota_open = mag(v(xdut.g) / ota_error)",
        "let core_closed = mag(v(mid) - v(vref))",
        "wrdata core_ac.txt ota_open core_closed",
        "alter vsense ac = 0",
        "alter vrail ac = 1",
        "ac dec 10 100 100meg",
        "let rail_output = mag(v(mid) - v(vref))",
        "wrdata core_rail.txt rail_output",
        "alter vrail ac = 0",
        "tran 0.5n 2.1u 99n",
        "let core_step = v(mid) - v(vref)",
        "wrdata core_step.txt core_step",
        ".endc", ".end"]
    log = simulate(folder, "core", lines)
    found = figures(log, ["core_zero_v", "return_zero_a", "input_zero_a", "transconductance_s", "input_s",
                          "rout_ohm", "rtest_ohm", "rail_output_v"])
    freq, ota_open, core_closed = read_columns(Path(folder) / "core_ac.txt", 2)
    rail_freq, rail_output = read_columns(Path(folder) / "core_rail.txt", 1)
    time, step = read_columns(Path(folder) / "core_step.txt", 1)
    return found, (freq, ota_open, core_closed), (rail_freq, rail_output), (time, step)


def run_buffer(folder):
    """The buffer alone with bench bias currents, VREF ideal, into the 2 pF ADC input."""
    lines = circuit_header("Kisrail model fit, buffer") + [
        "vsupply VDD 0 dc {vdd}",
        "vreference reference 0 dc 0.3",
        "vreturn VREF reference dc 0",
        "vin IN reference dc 0",
        "ibuf_p IREFP 0 dc 5u", "ibuf_n VDD IREFN dc 5u",
        "cadc OUT 0 2p",
        "xdut VDD 0 IN VREF OUT IREFP IREFN 0 kisrail_buf",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "op",
        "let buffer_zero_v = v(out) - v(vref)",
        "let buffer_return_zero_a = i(vreturn)",
        "print buffer_zero_v buffer_return_zero_a",
        f"dc vin {MID_LOW} {MID_HIGH} {MID_HIGH - MID_LOW}",
        "let buffer_gain_vv = ((v(out)[1] - v(vref)[1]) - (v(out)[0] - v(vref)[0])) / (v(in)[1] - v(in)[0])",
        "let divider_s = (i(vreturn)[1] - i(vreturn)[0]) / ((v(out)[1] - v(vref)[1]) - (v(out)[0] - v(vref)[0]))",
        "print buffer_gain_vv divider_s",
        f"alter vin dc = {(MID_LOW + MID_HIGH) / 2}",
        "alter vin ac = 1",
        "ac dec 10 1k 1g",
        "let buffer_closed = mag(v(out) - v(vref))",
        "wrdata buffer_ac.txt buffer_closed",
        ".endc", ".end"]
    log = simulate(folder, "buffer", lines)
    found = figures(log, ["buffer_zero_v", "buffer_return_zero_a", "buffer_gain_vv", "divider_s"])
    freq, closed = read_columns(Path(folder) / "buffer_ac.txt", 1)
    return found, (freq, closed)


def run_bias(folder):
    """The bias block alone, its test sink on into T held near the rail."""
    lines = circuit_header("Kisrail model fit, test current") + [
        "vsupply VDD 0 dc {vdd}",
        "ibias VDD IBIAS dc 10u", "ribias VDD IBIAS 10meg",
        "vreference VREF 0 dc 0.3",
        "vmid MID 0 dc 0.425",
        f"vtest T 0 dc {{vrail - {TEST_CURRENT_HOLD}}}",
        "venable INJ_EN 0 dc {vdd}", "venableb INJ_ENB 0 dc 0",
        "vloadp1 IREFP_OTA 0 dc {vdd - 0.8}", "vloadp2 IREFP_PED 0 dc {vdd - 0.8}",
        "vloadp3 IREFP_BUF 0 dc {vdd - 0.8}", "vloadp4 IREFP_DAC 0 dc {vdd - 0.8}",
        "vloadn1 IREFN_OTA 0 dc 0.8", "vloadn2 IREFN_PED 0 dc 0.8",
        "vloadn3 IREFN_BUF 0 dc 0.8", "vloadn4 IREFN_DAC 0 dc 0.8",
        "xdut VDD 0 IBIAS INJ_EN INJ_ENB T MID VREF IREFP_OTA IREFP_PED IREFP_BUF IREFP_DAC IREFN_OTA IREFN_PED"
        " IREFN_BUF IREFN_DAC kisrail_bias",
        ".control",
        "op",
        "let test_current_a = -i(vtest)",
        "print test_current_a",
        ".endc", ".end"]
    return figures(simulate(folder, "bias", lines), ["test_current_a"])


def run_supply(folder):
    """The channel at zero current: its offset, supply current and supply rejection. None of these
    runs is the gain run that the model is compared with."""
    lines = channel_lines("Kisrail model fit, supply") + [
        "vps vdd_stim vdd_source dc 0",
        "iload shunt_lo 0 dc 0",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(out) v(vref) v(inp) v(vdd) i(vsupply) i(vsupplyd)",
        "op",
        "let zero_output_v = v(out) - v(vref)",
        "let supply_current_a = -i(vsupply) - i(vsupplyd)",
        "let rail_point_v = v(inp)",
        "let supply_point_v = v(vdd)",
        "print zero_output_v supply_current_a rail_point_v supply_point_v",
        "dc vps -0.05 0.05 0.1",
        "let supply_output_v = (v(out)[1] - v(vref)[1]) - (v(out)[0] - v(vref)[0])",
        "print supply_output_v",
        "alter vps ac = 1",
        "ac dec 10 100 100meg",
        "let supply_output = mag(v(out) - v(vref))",
        "wrdata supply_ac.txt supply_output",
        ".endc", ".end"]
    found = figures(simulate(folder, "supply", lines), ["zero_output_v", "supply_current_a", "supply_output_v",
                                                             "rail_point_v", "supply_point_v"])
    return found, read_columns(Path(folder) / "supply_ac.txt", 1)


def run_channel_gain(folder):
    """The transistors' gain between 10% and 90%, as the dc bench takes it."""
    lines = channel_lines("Kisrail model check, transistor gain") + [
        "vps vdd_stim vdd_source dc 0",
        f"iload shunt_lo 0 dc {LOADS[0]}",
        ".control",
        f"dc iload {LOADS[0]} {LOADS[1]} {LOADS[1] - LOADS[0]}",
        "let drop = v(rail) - v(shunt_lo)",
        "let transistor_gain_vv = (v(out)[1] - v(out)[0]) / (drop[1] - drop[0])",
        "print transistor_gain_vv",
        ".endc", ".end"]
    return figures(simulate(folder, "transistors", lines), ["transistor_gain_vv"])["transistor_gain_vv"]


# PARAMETERS

def rejection(output_dc, freq, output_ac, gain):
    """Signed input-referred error per volt at DC, and the zero where it rises."""
    _, zero = fit_zero(freq, np.abs(output_ac) / gain)
    return output_dc / gain, zero


def fit(folder):
    """Model parameters at the run's corner, from block runs only."""
    return fit_with_figures(folder)[0]


def fit_with_figures(folder):
    """The parameters, and the block figures that they come from."""
    folder = Path(folder)
    core, (freq, ota_open, core_closed), (rail_freq, rail_output), (time, step) = run_core(folder)
    buffer, (buffer_freq, buffer_closed) = run_buffer(folder)
    bias = run_bias(folder)
    supply, (supply_freq, supply_output) = run_supply(folder)

    core_gain = core["transconductance_s"] * core["rout_ohm"]
    gain = core_gain * buffer["buffer_gain_vv"]
    ota_gain, ota_pole = fit_pole(freq, ota_open)
    _, core_pole = fit_pole(freq, core_closed)
    moving = time >= 100e-9 + 2e-9
    _, _, core_tau = fit_step(time[moving], step[moving])
    _, buffer_pole = fit_pole(buffer_freq, buffer_closed)
    rail_error, rail_zero = rejection(core["rail_output_v"] / 0.1, rail_freq, rail_output, core_gain)
    supply_error, supply_zero = rejection(supply["supply_output_v"] / 0.1, supply_freq, supply_output, gain)
    # One pole with the summed time constants of the two loops.
    tau = core_tau + 1.0 / (2 * np.pi * buffer_pole)
    parameters = {
        "gain": gain,
        "offset": supply["zero_output_v"] / gain,
        "pole": 1.0 / (2 * np.pi * tau),
        "test_voltage": bias["test_current_a"] * core["rtest_ohm"],
        "rail_error": rail_error,
        "rail_zero": rail_zero,
        "supply_error": supply_error,
        "supply_zero": supply_zero,
        "rail_fit": supply["rail_point_v"],
        "supply_fit": supply["supply_point_v"],
        "input_conductance": core["transconductance_s"],
        "input_current": core["input_zero_a"],
        "return_conductance": buffer["divider_s"],
        "return_current": core["return_zero_a"] + buffer["buffer_return_zero_a"],
        "supply_current": supply["supply_current_a"],
    }
    bad = [name for name, value in parameters.items() if not np.isfinite(value)]
    if bad:
        raise ModelError(f"no value fitted for {', '.join(bad)}")
    figures_fitted = {
        "core_gain_vv": core_gain,
        "core_transconductance_us": core["transconductance_s"] * 1e6,
        "rout_kohm": core["rout_ohm"] / 1e3,
        "buffer_gain_vv": buffer["buffer_gain_vv"],
        "ota_gain_db": 20 * np.log10(ota_gain),
        "ota_pole_hz": ota_pole,
        "core_pole_mhz": core_pole / 1e6,
        "core_tau_ns": core_tau * 1e9,
        "buffer_pole_mhz": buffer_pole / 1e6,
        "model_pole_mhz": parameters["pole"] / 1e6,
        "offset_uv": parameters["offset"] * 1e6,
        "test_voltage_mv": parameters["test_voltage"] * 1e3,
        "rail_dc_db": -20 * np.log10(abs(rail_error)),
        "rail_zero_khz": rail_zero / 1e3,
        "supply_dc_db": -20 * np.log10(abs(supply_error)),
        "supply_zero_khz": supply_zero / 1e3,
        "return_us": (core["transconductance_s"] / gain + buffer["divider_s"]) * 1e6,
    }
    return parameters, figures_fitted


def model_card(parameters, name):
    return f".model {name} {MODULE} " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items())


def compile_model(folder):
    target = Path(folder) / "kisrail.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return target


def model_head(osdi, parameters, title):
    """A deck head with the fitted model in the bench's sources, before any stimulus."""
    return [title, ".control", f"pre_osdi {Path(osdi).resolve()}", ".endc", *header_only(), *bench_sources(),
            model_card(parameters, "kisrail_fitted"),
            "nmodel VDD 0 INP INN VREF OUT sel_sense sel_short sel_inject inj_en kisrail_fitted"]


def quiet_sources(*driven):
    """The bench's stimulus sources at rest, less those that a deck drives itself."""
    return [line for line in QUIET_SOURCES if line.split()[0] not in driven]


def header_only():
    try:
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    except KeyError:
        raise ModelError("SIGNOFF_HEADER is not set") from None


def run_model_gain(folder, osdi, parameters):
    lines = model_head(osdi, parameters, "Kisrail model gain") + quiet_sources() + [
        "vsense sel_sense 0 dc {vddd}", "vshort sel_short 0 dc 0", "vinject sel_inject 0 dc 0",
        "venable inj_en 0 dc 0",
        f"iload shunt_lo 0 dc {LOADS[0]}",
        ".control",
        f"dc iload {LOADS[0]} {LOADS[1]} {LOADS[1] - LOADS[0]}",
        "let drop = v(rail) - v(shunt_lo)",
        "let model_gain_vv = (v(out)[1] - v(out)[0]) / (drop[1] - drop[0])",
        "print model_gain_vv",
        ".endc", ".end"]
    return figures(simulate(folder, "model", lines), ["model_gain_vv"])["model_gain_vv"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, fitted = fit_with_figures(folder)
        osdi = compile_model(folder)
        model_gain = run_model_gain(folder, osdi, parameters)
        transistor_gain = run_channel_gain(folder)
    except (ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "kisrail_fitted.model").write_text(model_card(parameters, "kisrail_fitted") + "\n")
    print(f"gain_error_pct = {abs(model_gain / transistor_gain - 1) * 100:.4f}")
    print(f"model_gain_vv = {model_gain:.5f}")
    print(f"transistor_gain_vv = {transistor_gain:.5f}")
    for name, value in fitted.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
