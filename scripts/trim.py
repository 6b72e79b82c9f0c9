#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GAIN = 20.0            # V/V, the specification's transfer
REFERENCE = 0.3        # V at zero current
CODES = range(32)
MIDSCALE = 16
STEP_UV = 250.0       # nominal trim step, input-referred
TRIM_POINT = {"temp": 27.0, "vdd": 3.3, "vrail": 1.2}
TEMPERATURES = (-20.0, 27.0, 110.0)
SUPPLY_SWEEP = (3.0, 3.6, 0.3)
RAIL_SWEEP = (1.0, 1.32, 0.04)
AGREEMENT_UV = 2.0     # the trimmed point, run twice, must agree this closely
HOT = 60.0             # C, above which the decks take the hot starting values
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no convergence|"
                   r"iteration limit reached", re.I | re.M)


class TrimError(Exception):
    pass


# OFFSET ARITHMETIC

def offset_uv(out_volts):
    return (np.asarray(out_volts, dtype=float) - REFERENCE) / GAIN * 1e6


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
    key = (TRIM_POINT["temp"], TRIM_POINT["vdd"], TRIM_POINT["vrail"])
    if key not in table:
        raise TrimError("the sweep holds no value at the trim point")
    base = table[key]
    moved = {"supply": [], "rail": [], "temperature": []}
    for (temp, vdd, vrail), value in table.items():
        apart = [temp != TRIM_POINT["temp"], vdd != TRIM_POINT["vdd"], vrail != TRIM_POINT["vrail"]]
        if sum(apart) == 1:
            moved[("temperature", "supply", "rail")[apart.index(True)]].append(value - base)
    return {name: abs(worst(values)) for name, values in moved.items()}


# NGSPICE OUTPUT

def check_log(text):
    match = ERROR.search(text)
    if match:
        raise TrimError(f"ngspice reported: {match[0].strip()}")


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TrimError(f"no sweep data: {error}") from None
    if not lines:
        raise TrimError(f"{Path(path).name} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise TrimError(f"{Path(path).name} holds no column {', '.join(missing)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise TrimError(f"{Path(path).name} holds an unreadable number") from None
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != len(header):
        raise TrimError(f"{Path(path).name} has ragged or no rows")
    if not np.all(np.isfinite(rows)):
        raise TrimError(f"{Path(path).name} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def match_grid(measured, wanted, what):
    """Index of each wanted point in a swept column; every point must be there."""
    indices = []
    for value in wanted:
        found = np.flatnonzero(np.abs(measured - value) < 1e-6)
        if found.size != 1:
            raise TrimError(f"the {what} sweep has {found.size} points at {value:g}")
        indices.append(int(found[0]))
    return indices


def code_offsets(columns, codes):
    indices = match_grid(columns["v(code)"], codes, "code")
    return {code: float(offset_uv(columns["v(out)"][index])) for code, index in zip(codes, indices)}


def condition_offsets(columns, temp):
    supplies, rails = grid(*SUPPLY_SWEEP), grid(*RAIL_SWEEP)
    table = {}
    points = list(zip(np.round(columns["v(vdd_source)"], 6), np.round(columns["v(rail_source)"], 6)))
    for vdd in supplies:
        for vrail in rails:
            found = [index for index, point in enumerate(points) if point == (vdd, vrail)]
            if len(found) != 1:
                raise TrimError(f"the sweep at {temp:g} C has {len(found)} points at {vdd:g} V, rail {vrail:g} V")
            table[(temp, float(vdd), float(vrail))] = float(offset_uv(columns["v(out)"][found[0]]))
    return table


# DECKS

def deck(title, code, control, hot=False):
    """Both runs share every circuit line, so they draw the same mismatch. The code is a parameter,
    because the starting values of the trim latches follow it."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title, f".include {header}", f".include {netlist}", f".include {ROOT}/benches/env_held.spice",
        f".param trim={code}", f".param hot={int(hot)}",
        "vcm rail_stim rail_source dc 0", "vps vdd_stim vdd_source dc 0", "vpsd vddd_stim vddd_source dc 0",
        "iload shunt_lo 0 dc 0", "vclk clk_drive 0 dc 0", "vrst rst_drive 0 dc 0", "vtm1 tm1_drive 0 dc 0",
        "vtm0 tm0_drive 0 dc 0", ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {name}")
    check_log(log)


def trim_point_lines():
    return [f"option temp = {TRIM_POINT['temp']:g}", f"alter vsupply dc = {TRIM_POINT['vdd']:g}",
            f"alter vrail dc = {TRIM_POINT['vrail']:g}"]


def temperature_name(temp):
    return f"sweep_{'m' if temp < 0 else ''}{abs(temp):g}.txt"


# SEARCH AND SWEEP

def predict(offset_uv_at_midscale):
    """Code that cancels the mid-scale offset by the nominal step, held inside the range."""
    code = MIDSCALE - round(offset_uv_at_midscale / STEP_UV)
    return min(max(code, CODES[0]), CODES[-1])


def candidates(code):
    return [neighbour for neighbour in (code - 1, code, code + 1) if neighbour in CODES]


def measure_codes(folder, name, codes):
    """One operating point for each code, each from a reset circuit so its starting values follow the code."""
    control = []
    for index, code in enumerate(codes):
        if index:
            control += [f"alterparam trim = {code}", "reset"]
        control += [*trim_point_lines(), "op", f"wrdata {name}_{code}.txt v(code) v(out)"]
    simulate(name, deck("Kisrail trim search", codes[0], control, TRIM_POINT["temp"] > HOT), folder)
    offsets = {}
    for code in codes:
        offsets.update(code_offsets(read_columns(folder / f"{name}_{code}.txt", ["v(code)", "v(out)"]), [code]))
    return offsets


def search(folder):
    """Mid-scale first, then the predicted code and its two neighbours."""
    offsets = measure_codes(folder, "midscale", [MIDSCALE])
    offsets.update(measure_codes(folder, "neighbours", candidates(predict(offsets[MIDSCALE]))))
    return offsets


def sweep(folder, code):
    """Each temperature starts from the hints that suit it, through a reset circuit."""
    control = []
    for index, temp in enumerate(TEMPERATURES):
        if index:
            control += [f"alterparam hot = {int(temp > HOT)}", "reset"]
        control += [f"option temp = {temp:g}",
                    "dc vrail {:g} {:g} {:g} vsupply {:g} {:g} {:g}".format(*RAIL_SWEEP, *SUPPLY_SWEEP),
                    f"wrdata {temperature_name(temp)} v(vdd_source) v(rail_source) v(out)"]
    simulate("sweep", deck("Kisrail trimmed offset over supply, rail and temperature", code, control,
                           TEMPERATURES[0] > HOT), folder)
    table = {}
    for temp in TEMPERATURES:
        columns = read_columns(folder / temperature_name(temp), ["v(vdd_source)", "v(rail_source)", "v(out)"])
        table.update(condition_offsets(columns, temp))
    return table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        offsets = search(folder)
        code = choose_code(offsets)
        table = sweep(folder, code)
        moved = excursions(table)
        again = table[(TRIM_POINT["temp"], TRIM_POINT["vdd"], TRIM_POINT["vrail"])]
        if abs(again - offsets[code]) > AGREEMENT_UV:
            raise TrimError(f"the two runs disagree at the trim point ({offsets[code]:.1f} and {again:.1f} uV)")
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
