"""Writes the small layouts that tests/latchup.test judges: latchup_cases.py OUTDIR

Each cell is N+Activ strips (Activ 1/0), pSD ties (Activ 1/0 under pSD 14/0)
and maybe NWell (31/0), in um. The farthest part of N+Activ from a tie, and so
the answer, is given beside each cell.
"""
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def strip(x, y1, y2):
    return [(ACTIV, (x, y1, x + 0.3, y2))]


CELLS = {
    # 50 um strip, tie 1 um below its foot: its top is 51 um away
    "one_end": strip(0, 0, 50) + tie(-1, -2, 1.3, -1),
    # the same with a tie 1 um above its top too: its middle is 26 um away
    "both_ends": strip(0, 0, 50) + tie(-1, -2, 1.3, -1) + tie(-1, 51, 1.3, 52),
    # 15 um strip, tie 1 um below: 16 um, within the 20 um of LU.b
    "reached": strip(0, 0, 15) + tie(-1, -2, 1.3, -1),
    # two strips over one tie, 11 um and then 17 um long: the worst is 18 um
    "worst_right": strip(0, 0, 11) + strip(5, 0, 17) + tie(-1, -2, 6.3, -1),
    # the same two in the other order
    "worst_left": strip(0, 0, 17) + strip(5, 0, 11) + tie(-1, -2, 6.3, -1),
    # a 50 um strip in an n-well is a well tap and counts for nothing; the
    # strip outside it is 6 um from the tie
    "in_nwell": strip(0, 0, 5) + strip(5, 0, 50) + tie(-1, -2, 1.3, -1)
    + [(NWELL, (4, -0.5, 6.3, 51))],
    # N+Activ and no tie anywhere
    "no_tie": strip(0, 0, 5),
    # a tie and no Activ strip: still readable, nothing out of reach
    "no_nplus": tie(-1, -2, 1.3, -1),
    # nothing on Activ at all, which no drawn cell of this block can be
    "no_activ": [(NWELL, (0, 0, 5, 5))],
}


def write(outdir, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(outdir, f"{name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: latchup_cases.py OUTDIR")
    for name, shapes in CELLS.items():
        write(sys.argv[1], name, shapes)
