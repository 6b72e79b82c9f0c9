#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GAIN = 20.0            # V/V, the specification's transfer
REFERENCE = 0.3        # V at zero current
CODES = range(32)
MIDSCALE = 16
TRIM_POINT = {"temp": 27.0, "vdd": 3.3, "vrail": 1.2}
TEMPERATURES = (-20.0, 27.0, 110.0)
SUPPLIES = (3.0, 3.3, 3.6)
RAILS = (1.0, 1.2, 1.32)
VALUE = re.compile(r"^\s*(?:[a-z]+\d*\.)?([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no convergence", re.I | re.M)


class TrimError(Exception):
    pass


# OFFSET ARITHMETIC

def offset_uv(out_volts):
    return (out_volts - REFERENCE) / GAIN * 1e6


def choose_code(offsets):
    """The code whose offset is smallest in size; a tie goes to the code nearer mid-scale."""
    if not offsets:
        raise TrimError("no trim code was measured")
    return min(offsets, key=lambda code: (abs(offsets[code]), abs(code - MIDSCALE), code))


def worst(values):
    values = list(values)
    if not values:
        raise TrimError("nothing to take the worst of")
    return max(values, key=abs)


def excursions(table):
    """Largest change of offset when one condition alone leaves the trim point, in uV."""
    base = table[(TRIM_POINT["temp"], TRIM_POINT["vdd"], TRIM_POINT["vrail"])]
    moved = {"supply": [], "rail": [], "temperature": []}
    for (temp, vdd, vrail), value in table.items():
        apart = [temp != TRIM_POINT["temp"], vdd != TRIM_POINT["vdd"], vrail != TRIM_POINT["vrail"]]
        if sum(apart) == 1:
            moved[("temperature", "supply", "rail")[apart.index(True)]].append(value - base)
    return {name: abs(worst(values)) for name, values in moved.items()}


# NGSPICE

def parse_values(text):
    if ERROR.search(text):
        raise TrimError(f"ngspice reported: {ERROR.search(text)[0].strip()}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise TrimError(f"unreadable value in line: {line.strip()}") from None
    return values


def expect(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError(f"ngspice printed no value for {', '.join(missing[:3])}")
    return [values[name] for name in names]


def trim_lines(code, vddd):
    return [f"alter vtrim{bit} dc = {vddd if code >> bit & 1 else 0}" for bit in range(5)]


def deck(title, control):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join([
        title, f".include {header}", f".include {netlist}", f".include {cells}", f".include {ROOT}/benches/env.spice",
        "vcm rail_stim rail_source dc 0", "vps vdd_stim vdd_source dc 0", "vpsd vddd_stim vddd_source dc 0",
        "iload shunt_lo 0 dc 0", "vclk clk_drive 0 dc 0", "vrst rst_drive 0 dc 0", "vtm1 tm1_drive 0 dc 0",
        "vtm0 tm0_drive 0 dc 0", ".control", *control, ".endc", ".end", ""])


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {name}")
    return parse_values(done.stdout + done.stderr)


def condition(temp, vdd, vrail):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}_{vdd:g}_{vrail:g}".replace(".", "p")


# SEARCH

def search(folder, vddd):
    control = [f"option temp = {TRIM_POINT['temp']:g}", f"alter vsupply dc = {TRIM_POINT['vdd']:g}",
               f"alter vrail dc = {TRIM_POINT['vrail']:g}"]
    for code in CODES:
        control += trim_lines(code, vddd) + ["op", f"let out_code{code} = v(out)", f"print out_code{code}"]
    values = simulate("codes", deck("Kisrail trim search over every code", control), folder)
    outputs = expect(values, [f"out_code{code}" for code in CODES])
    return {code: offset_uv(out) for code, out in zip(CODES, outputs)}


def sweep(folder, vddd, code):
    control, names = trim_lines(code, vddd), {}
    for temp in TEMPERATURES:
        control.append(f"option temp = {temp:g}")
        for vdd in SUPPLIES:
            for vrail in RAILS:
                name = f"out_{condition(temp, vdd, vrail)}"
                names[(temp, vdd, vrail)] = name
                control += [f"alter vsupply dc = {vdd:g}", f"alter vrail dc = {vrail:g}", "op", f"let {name} = v(out)", f"print {name}"]
    values = simulate("sweep", deck("Kisrail trimmed offset over supply, rail and temperature", control), folder)
    outputs = expect(values, list(names.values()))
    return {key: offset_uv(out) for key, out in zip(names, outputs)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    try:
        offsets = search(folder, vddd)
        code = choose_code(offsets)
        table = sweep(folder, vddd, code)
        moved = excursions(table)
    except (TrimError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"pretrim_uv = {abs(offsets[MIDSCALE]):.3f}")
    print(f"trim_code = {code}")
    print(f"trimmed_uv = {abs(offsets[code]):.3f}")
    print(f"offset_uv = {abs(worst(table.values())):.3f}")
    for name, value in moved.items():
        print(f"{name}_excursion_uv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
