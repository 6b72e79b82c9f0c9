#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
ACCEPTED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
SHOWN = 20  # unmatched items listed per circuit


class LvsError(Exception):
    pass


def kit_deck():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = root / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    if not deck.is_file():
        raise LvsError(f"{deck}: the kit's LVS runner is missing")
    return deck


# VERDICT
def log_verdict(log_path):
    """True for a match, False for a mismatch; the deck's own log must say one of the two."""
    if not log_path.is_file():
        raise LvsError(f"{log_path}: the deck wrote no log")
    text = log_path.read_text(errors="replace")
    matched = MATCH_LINE in text
    mismatched = MISMATCH_LINE in text
    if matched == mismatched:
        raise LvsError(f"{log_path}: the log states no single outcome")
    return matched


def unmatched_items(report_path, cell=None):
    """Circuits, devices, nets and pins that the deck's report does not pair, and unlabelled ports."""
    if not report_path.is_file():
        raise LvsError(f"{report_path}: the deck wrote no report")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report_path))
    except RuntimeError as error:
        raise LvsError(f"{report_path}: unreadable ({error})") from None
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise LvsError(f"{report_path}: the report holds no comparison")

    def name(item):
        if item is None:
            return "(none)"
        if isinstance(item, db.Device):
            sizes = " ".join(f"{definition.name}={item.parameter(definition.name):g}"
                             for definition in item.device_class().parameter_definitions()
                             if definition.is_primary)
            return f"{item.expanded_name()} ({item.device_class().name} {sizes})"
        return item.expanded_name()

    problems = []
    for circuit in xref.each_circuit_pair():
        layout, schematic = circuit.first(), circuit.second()
        label = f"{layout.name if layout else '(none)'} / {schematic.name if schematic else '(none)'}"
        if circuit.status() not in ACCEPTED:
            problems.append(f"circuit {label}: {circuit.status()}")
        groups = (("device", xref.each_device_pair(circuit)), ("net", xref.each_net_pair(circuit)),
                  ("pin", xref.each_pin_pair(circuit)), ("subcircuit", xref.each_subcircuit_pair(circuit)))
        for kind, pairs in groups:
            # A device paired with a warning has other sizes, which fails the comparison.
            accepted = (db.NetlistCrossReference.Match,) if kind == "device" else ACCEPTED
            bad = [pair for pair in pairs if pair.status() not in accepted]
            for pair in bad[:SHOWN]:
                status = "sizes differ" if pair.status() == db.NetlistCrossReference.MatchWithWarning else pair.status()
                problems.append(f"  {kind} {name(pair.first())} / {name(pair.second())} in {label}: {status}")
            if len(bad) > SHOWN:
                problems.append(f"  ... {len(bad) - SHOWN} more {kind}s in {label}")

    # The deck's strict port check wants each schematic port on a layout net of that name.
    # The reader turns schematic names to upper case.
    tops = [circuit for circuit in lvs.reference.each_circuit() if cell and circuit.name.upper() == cell.upper()]
    if cell and not tops:
        problems.append(f"the schematic holds no circuit {cell}")
    for top in tops:
        for pin in top.each_pin():
            layout_net = xref.other_net_for(top.net_for_pin(pin))
            if layout_net is None:
                problems.append(f"port {pin.name()}: paired with no layout net")
            elif layout_net.name.upper() != pin.name().upper():
                problems.append(f"port {pin.name()}: paired with layout net {layout_net.expanded_name()},"
                                f" not with a net labelled {pin.name()}")
    return problems


def verdict(run_dir, layout_path, cell=None):
    stem = Path(layout_path).name.split(".")[0]  # the deck names its files so
    matched = log_verdict(run_dir / f"{stem}.log")
    problems = unmatched_items(run_dir / f"{stem}.lvsdb", cell)
    if matched and problems:
        raise LvsError("the log states a match that the report does not show")
    return matched, problems


# RUN
def run(layout, netlist, cell, run_dir):
    for path in (layout, netlist):
        if not path.is_file():
            raise LvsError(f"{path}: no such file")
    deck = kit_deck()

    # Stale reports must never be read as this run's, and only an earlier run's folder is emptied.
    if run_dir.exists():
        if any(run_dir.iterdir()) and not (run_dir / "run_lvs.out").is_file():
            raise LvsError(f"{run_dir}: not an earlier run's folder, so it is left alone")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [sys.executable, str(deck), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--topcell={cell}", f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    transcript = run_dir / "run_lvs.out"
    start = time.monotonic()
    with open(transcript, "w") as output:
        subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, check=False)
    seconds = time.monotonic() - start
    try:
        return (*verdict(run_dir, layout, cell), seconds)
    except LvsError as error:
        errors = [line.strip() for line in transcript.read_text(errors="replace").splitlines()
                  if line.startswith("ERROR")]
        raise LvsError("\n".join([str(error), *errors[:SHOWN]])) from None


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: klayout_lvs.py GDS CDL CELL [RUN_DIR]", file=sys.stderr)
        return 2
    layout, netlist, cell = Path(argv[1]), Path(argv[2]), argv[3]
    run_dir = Path(argv[4]) if len(argv) == 5 else Path("build/lvs/klayout")
    try:
        matched, problems, seconds = run(layout, netlist, cell, run_dir)
    except LvsError as error:
        print(f"klayout_lvs: {error}", file=sys.stderr)
        return 1

    for line in problems:
        print(line)
    if not matched and not problems:
        print(f"the deck's report pairs every item, so the cause is in {run_dir / 'run_lvs.out'}")
    print(f"klayout_lvs: {cell} {'matches' if matched else 'does not match'} {netlist}"
          f" (deck ran {seconds:.1f} s, report in {run_dir})")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
