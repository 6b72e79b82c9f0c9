#!/usr/bin/env python3
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LATCH-UP
LUB_DISTANCE_UM = 20.0
DISK_VERTICES = 256  # inscribed, so a point is taken as covered only when truly within the distance


# WIDE-METAL SPACING
@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float  # a line counts as wide only when strictly wider
    run_um: float  # the parallel run must be strictly longer
    space_um: float

    @property
    def figure(self):
        return self.name.lower().replace(".", "_") + "_violations"


WIDE_RULES = (
    WideRule("M1.e", METAL1, 0.3, 1.0, 0.22),
    WideRule("M1.f", METAL1, 10.0, 10.0, 0.6),
    *(WideRule(f"M{n}.e", layer, 0.39, 1.0, 0.24)
      for n, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))),
    *(WideRule(f"M{n}.f", layer, 10.0, 10.0, 0.6)
      for n, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))),
    WideRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


# INPUT
def read_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def marker_count(markers):
    return markers.merged().count()


# LU.b
def lub_markers(layout, cell):
    """N+ area outside a well that lies farther than LU.b allows from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside_well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # N+ area and tie as the kit's DRC deck derives them
    n_active = activ - psd - region(layout, cell, NSD_BLOCK)
    n_in_pwell = n_active - outside_well
    ties = (activ & psd) - outside_well
    if n_in_pwell.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_in_pwell.merged()

    # One grid step short of the distance, so that rounded vertices never overreach.
    radius = to_dbu(layout, LUB_DISTANCE_UM) - 1
    disk = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ])
    reach = ties.merged().minkowski_sum(disk)
    return (n_in_pwell - reach).merged()


# WIDE-LINE SPACE
def wide_markers(layout, cell, rule):
    """Metal beside a line wider than the rule's width, closer than its space over a longer run."""
    metal = region(layout, cell, rule.layer).merged()
    if rule.layer == TOPMETAL2:
        # TM2.bR exempts inductor areas, as the kit's deck does.
        metal -= region(layout, cell, IND)
    if metal.is_empty():
        return db.Region()

    half = to_dbu(layout, rule.width_um / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()

    pairs = metal.separation_check(
        wide, to_dbu(layout, rule.space_um), False, db.Metrics.Euclidian, None,
        to_dbu(layout, rule.run_um) + 1, None)
    return pairs.polygons(1)


# REPORT
def measure(layout, cell):
    if region(layout, cell, ACTIV).is_empty() or region(layout, cell, METAL1).is_empty():
        raise RuleError(f"cell {cell.name} holds no Activ or no Metal1, so it is not a drawn block")

    figures = {"lub_violations": marker_count(lub_markers(layout, cell))}
    total = 0
    for rule in WIDE_RULES:
        count = marker_count(wide_markers(layout, cell, rule))
        figures[rule.figure] = count
        total += count
    figures["wide_metal_violations"] = total
    return figures


def check_netlist(path, cell_name):
    """Under signoff, the measured cell must be the circuit that the run simulates."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    pattern = rf"^\s*\.subckt\s+{re.escape(cell_name)}\s"
    if not re.search(pattern, path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise RuleError(f"{path}: no subcircuit {cell_name}, so the layout is not this run's circuit")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = read_cell(argv[1], argv[2] if len(argv) == 3 else None)
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], cell.name)
        figures = measure(layout, cell)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
