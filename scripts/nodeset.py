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
HEADER = ("* Written by scripts/nodeset.py (make nodeset) from the operating point of the dc bench at tt.\n"
          "* These are starting values for the solver only.\n")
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


def nodeset_text(voltages):
    return HEADER + "".join(f".nodeset v({name})={volts:.6g}\n" for name, volts in sorted(voltages.items()))


# SIMULATION

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {kit / name}\n" for name in models))


def operating_point():
    command = ["signoff", "sim", "signoff/kisrail.toml", "dc", "--corner", "tt", "--samples", "0",
               "--out", str(RUN), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or "gain_vv=" not in done.stdout:
        raise NodesetError(f"the dc bench did not run at tt:\n{done.stdout}{done.stderr}")
    folder = RUN / "spec" / "dc" / "tt"
    deck = (folder / "run.sp").read_text()
    if ".control" not in deck:
        raise NodesetError("the dc deck has no control section")
    deck = deck[:deck.index(".control")] + ".control\nop\nset width=400\nprint all > nodes.txt\n.endc\n.end\n"
    (folder / "op.sp").write_text(deck)
    spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "op.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error\b|could not be simulated", log, re.I | re.M):
        raise NodesetError("the operating point failed, see build/nodeset/spec/dc/tt/op.log")
    return (folder / "nodes.txt").read_text()


def main():
    try:
        OUTPUT.write_text(nodeset_text(node_voltages(operating_point())))
    except (NodesetError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
