"""Latch-up tie distance of drawn cells, by the kit's rule LU.b.

LU.b in the SG13G2 design rules: the largest space from any portion of
N+Activ in the p-well to a pSD tie in the p-well is 20 um. The kit's KLayout
deck passes a device when any part of it lies within reach of a tie; this
check measures every part.

    $PYTHON_EXE scripts/latchup.py CELL.gds ...

For each file it prints `CELL.lu_b_um = D`, the largest distance from a part
of N+Activ in the p-well to the nearest p-well tie (to 0.05 um, on octagons),
and a line for each piece farther than the limit. Exit 1 on any piece out of
reach or on a file that can't be read or holds no such cell; exit 0 otherwise.
"""

import os
import sys

import klayout.db as db

LIMIT_UM = 20.0
STEP_UM = 0.05

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def regions(path):
    """N+Activ and pSD ties in the p-well of the file's top cell, flat."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def layer(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ = layer(ACTIV)
    if activ.is_empty():
        raise ValueError(f"{path}: cell {top.name} has no Activ")
    psd = layer(PSD)
    chip = db.Region(top.bbox())
    pwell = chip - layer(PWELL_BLOCK) - layer(NWELL)
    nact = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell
    return top.name, layout.dbu, nact, ptap


def reach(nact, ptap, distance, dbu):
    """The parts of nact farther than distance (um) from every tie."""
    grown = ptap.sized(int(round(distance / dbu)), int(round(distance / dbu)), 2)
    return nact - grown


def farthest(nact, ptap, dbu):
    """Largest distance (um) from a part of nact to a tie, by bisection."""
    if nact.is_empty():
        return 0.0
    if ptap.is_empty():
        return float("inf")
    box = nact.bbox() + ptap.bbox()
    low, high = 0.0, (box.width() + box.height()) * dbu
    while high - low > STEP_UM:
        middle = (low + high) / 2.0
        if reach(nact, ptap, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(paths):
    if not paths:
        print("usage: latchup.py CELL.gds ...", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        try:
            name, dbu, nact, ptap = regions(path)
        except ValueError as error:
            print(f"latchup: {error}")
            status = 1
            continue
        distance = farthest(nact, ptap, dbu)
        print(f"{name}.lu_b_um = {distance:.2f}")
        if distance > LIMIT_UM:
            status = 1
            for polygon in reach(nact, ptap, LIMIT_UM, dbu).each():
                b = polygon.bbox()
                print(f"{name}: N+Activ beyond {LIMIT_UM:g} um of a tie at "
                      f"({b.center().x * dbu:.2f}, {b.center().y * dbu:.2f}), "
                      f"{b.width() * dbu:.2f} x {b.height() * dbu:.2f} um")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
