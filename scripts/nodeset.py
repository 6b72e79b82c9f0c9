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
HEADER = ("* Written by scripts/nodeset.py (make nodeset) from the operating points of the dc bench at\n"
          "* ff_cold and tt, chosen by the supply. These are starting values for the solver only. At 3.0 V\n"
          "* there are none, because ss_cold and ss_hot share the supply and the hints of either one\n"
          "* slowed the other down more than no hints.\n")
CORNERS = (("ff_cold", "vdd > 3.45"), ("tt", "vdd > 3.15"))
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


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


def nodeset_text(corners):
    """One .if branch for each (condition, voltages) pair, in order."""
    if not corners:
        raise NodesetError("no corner to write")
    lines = [HEADER]
    for index, (condition, voltages) in enumerate(corners):
        lines.append(f".{'if' if index == 0 else 'elseif'} ({condition})\n")
        lines += [f".nodeset v({name})={volts:.6g}\n" for name, volts in sorted(voltages.items())]
    lines.append(".endif\n")
    return "".join(lines)


# SIMULATION

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {kit / name}\n" for name in models))


def operating_point(corner):
    out = RUN / corner
    command = ["signoff", "sim", "signoff/kisrail.toml", "dc", "--corner", corner, "--samples", "0",
               "--at", "vrail=1.2", "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or "gain_vv=" not in done.stdout:
        raise NodesetError(f"the dc bench did not run at {corner}:\n{done.stdout}{done.stderr}")
    folders = list((out / "spec" / "dc").iterdir())
    if len(folders) != 1:
        raise NodesetError(f"expected one dc run at {corner}, found {len(folders)}")
    folder = folders[0]
    deck = "".join(line for line in (folder / "run.sp").read_text().splitlines(True)
                   if not line.lower().startswith((".nodeset", ".if", ".elseif", ".endif")))
    if ".control" not in deck:
        raise NodesetError("the dc deck has no control section")
    deck = deck[:deck.index(".control")] + ".control\nop\nset width=400\nprint all > nodes.txt\n.endc\n.end\n"
    (folder / "op.sp").write_text(deck)
    spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "op.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error\b|could not be simulated", log, re.I | re.M):
        raise NodesetError(f"the operating point failed, see {folder / 'op.log'}")
    return (folder / "nodes.txt").read_text()


def main():
    try:
        corners = [(condition, node_voltages(operating_point(corner))) for corner, condition in CORNERS]
        OUTPUT.write_text(nodeset_text(corners))
    except (NodesetError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
