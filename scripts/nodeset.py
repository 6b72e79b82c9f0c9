#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "nodeset"
OUTPUT = ROOT / "benches" / "nodeset.spice"
STDCELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
HEADER = ("* Written by scripts/nodeset.py (make nodeset) from operating points of the dc bench at trim codes\n"
          "* 0, 16 and 31, at ss and 60 C, ff_cold and tt. These are starting values for the solver only.\n"
          "* The nodes of each trim bit follow that bit of the trim parameter. ss_cold and ss_hot share the\n"
          "* supply, and hints from either end of the temperature range slowed the other end down, while\n"
          "* those from 60 C served both. A bench that sets hot takes them above 60 C at any corner.\n")
CORNERS = (("ss_hot", "hot > 0.5 || vdd < 3.15", "60"), ("ff_cold", "vdd > 3.45", None), ("tt", "vdd > 3.15", None))
CODES = (16, 0, 31)
BITS = 5
SWING = 0.2            # V between codes 0 and 31 that marks a node as following its trim bit
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
BIT_NAMES = [re.compile(pattern) for pattern in (
    r"xls_trim(\d)\.", r"^xdut\.xana\.dac(\d)b?$", r"^trim(\d)(_drive)?$", r"^xdut\.xana\.xdac\.xu(\d)_")]


class NodesetError(Exception):
    pass


def node_voltages(text):
    """Node voltages from ngspice's `print all` of an operating point, by node name."""
    voltages = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        if "#" in name or name.startswith("@"):
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        try:
            volts = float(value)
        except ValueError:
            raise NodesetError(f"unreadable value for {name}: {value!r}") from None
        if not math.isfinite(volts):
            raise NodesetError(f"value for {name} is not finite")
        voltages[name.lower()] = volts
    if not voltages:
        raise NodesetError("the operating point holds no node voltage")
    return voltages


def trim_bit(name):
    for pattern in BIT_NAMES:
        match = pattern.search(name)
        if match:
            bit = int(match[1])
            if bit >= BITS:
                raise NodesetError(f"{name} names trim bit {bit}")
            return bit
    return None


def hint(name, at_mid, at_zero, at_ones):
    """A node's starting value, as an expression of its trim bit where it follows one."""
    if name == "code":
        return "{trim}"
    bit = trim_bit(name)
    if bit is None or abs(at_ones - at_zero) < SWING:
        return f"{at_mid:.6g}"
    level = f"(floor(trim/{2 ** bit}) - 2*floor(trim/{2 ** (bit + 1)}))"
    return f"{{{at_zero:.6g} + {at_ones - at_zero:.6g}*{level}}}"


def nodeset_text(corners):
    """One .if branch for each (condition, {code: voltages}) pair, in order."""
    if not corners:
        raise NodesetError("no corner to write")
    lines = [HEADER]
    for index, (condition, runs) in enumerate(corners):
        missing = [code for code in CODES if code not in runs]
        if missing:
            raise NodesetError(f"no operating point at code {missing[0]} for {condition}")
        names = sorted(set(runs[CODES[0]]) & set(runs[CODES[1]]) & set(runs[CODES[2]]))
        lines.append(f".{'if' if index == 0 else 'elseif'} ({condition})\n")
        lines += [f".nodeset v({name})={hint(name, *(runs[code][name] for code in CODES))}\n" for name in names]
    lines.append(".endif\n")
    return "".join(lines)


# SIMULATION

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {kit / name}\n" for name in models))


def channel_line(name):
    lines = [line for line in (ROOT / "benches" / name).read_text().splitlines() if line.startswith("xdut ")]
    if len(lines) != 1:
        raise NodesetError(f"benches/{name} places the channel {len(lines)} times")
    return lines[0]


def with_controller(deck):
    """The dc bench holds the controller's outputs, so its cells are put back for their hints."""
    held, full = channel_line("env_held.spice"), channel_line("env.spice")
    if deck.count(held) != 1:
        raise NodesetError("the dc deck does not place the held channel once")
    return deck.replace(held, f".include {STDCELL_SPICE}\n{full}")


def operating_points(corner, temp):
    out = RUN / corner
    command = ["signoff", "sim", "signoff/kisrail.toml", "dc", "--corner", corner, "--samples", "0",
               "--at", "vrail=1.2", *(["--at", f"temp={temp}"] if temp else []), "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or "gain_vv=" not in done.stdout:
        raise NodesetError(f"the dc bench did not run at {corner}:\n{done.stdout}{done.stderr}")
    folders = list((out / "spec" / "dc").iterdir())
    if len(folders) != 1:
        raise NodesetError(f"expected one dc run at {corner}, found {len(folders)}")
    folder = folders[0]
    deck = with_controller((folder / "run.sp").read_text())
    if ".control" not in deck:
        raise NodesetError("the dc deck has no control section")
    spiceinit(folder)
    runs = {}
    for code in CODES:
        text = deck[:deck.index(".control")] + f".param trim={code}\n"
        text += f".control\nop\nset width=400\nprint all > nodes_{code}.txt\n.endc\n.end\n"
        (folder / f"op_{code}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"op_{code}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"op_{code}.log").write_text(log)
        if done.returncode != 0 or re.search(r"^\s*error\b|could not be simulated", log, re.I | re.M):
            raise NodesetError(f"the operating point failed, see {folder / f'op_{code}.log'}")
        runs[code] = node_voltages((folder / f"nodes_{code}.txt").read_text())
    return runs


def main():
    try:
        corners = [(condition, operating_points(corner, temp)) for corner, condition, temp in CORNERS]
        OUTPUT.write_text(nodeset_text(corners))
    except (NodesetError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
