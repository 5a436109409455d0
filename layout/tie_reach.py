"""Substrate tie reach of a drawn IHP SG13G2 layout.

The kit's SG13G2 layout rules, 7.2 Latch-up, rule LU.b: "Max. space from any portion of N+Activ
inside PWell to an pSD-PWell tie is 20.00 um". The kit's KLayout deck flags an N+Activ shape only where
none of it comes within that reach, so a wide device whose near end sits by a tie passes there
however far its other end lies. This check takes the rule part by part: it grows every tie by a
20 um circle (a 64-sided polygon inside it, so the reach is at most 25 nm short) and prints each
part of N+Activ left outside.

The layers are derived as in the kit's deck: N+Activ is Activ without pSD or the nSD block,
the p-well is everything outside NWell and the p-well block (the deck's 1 nm gap at a DigiSub
edge is left out), and a tie is pSD Activ in the p-well.

    python3 layout/tie_reach.py build/layout/lna.gds [--cell lna]

Exit 0 with 'tie reach: clean', 1 with a line for each part beyond the reach, 2 when the file
can't be read, holds no such cell, or has no N+Activ in the p-well.
"""
import argparse
import math
import os
import sys

import klayout.db as db

REACH_UM = 20.0     # LU.b
SIDES = 64
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nSD_block": (7, 21), "PWell_block": (46, 21)}


class ReachError(Exception):
    pass


def read(path, cell_name=None):
    if not os.path.isfile(path):
        raise ReachError(f"no such layout: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ReachError(f"can't read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ReachError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ReachError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def far_parts(layout, cell):
    """The parts of N+Activ in the p-well that lie beyond the reach of every tie, in um boxes."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    outside_well = nwell | region("PWell_block")
    n_active = (activ - (psd | region("nSD_block"))) - outside_well
    if n_active.is_empty():
        raise ReachError("no N+Activ in the p-well: wrong file or layers")
    ties = (activ & psd) - outside_well

    radius = REACH_UM / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()),
                  key=lambda box: (box.center().y, box.center().x))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Parts of N+Activ beyond 20 um of a substrate tie (LU.b).")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = read(args.gds, args.cell)
        parts = far_parts(layout, cell)
    except ReachError as error:
        print(f"tie reach: ERROR: {error}")
        return 2
    if not parts:
        print(f"tie reach: clean, every part of N+Activ in {cell.name} lies within {REACH_UM} um of a substrate tie")
        return 0
    print(f"tie reach: {len(parts)} parts of N+Activ in {cell.name} lie beyond {REACH_UM} um of a substrate tie (LU.b)")
    for box in parts:
        print(f"  at ({box.center().x:.3f}, {box.center().y:.3f}), {box.width():.3f} by {box.height():.3f} um")
    return 1


if __name__ == "__main__":
    sys.exit(main())
