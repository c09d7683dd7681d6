# ----------------------------------------------------------------------------
# medrik/latchup.py   substrate ties' reach over a drawn cell's N+Activ (LU.b)
# ----------------------------------------------------------------------------
# The kit's rule LU.b: every part of N+Activ in the p-well lies within 20 um of a
# p+ substrate tie. The kit's KLayout deck, as signoff runs it, flags an N+Activ
# region only when no part of it comes that near; this judges each part.
#
# Layers as the kit's deck derives them:
#   N+Activ  Activ (1/0) outside pSD (14/0) and nSD:block (7/21)
#   p-well   everything outside NWell (31/0) and PWell:block (46/21)
#   tie      Activ inside pSD, in the p-well
# Distance is Euclidean: the ties grow by a 64-gon inscribed in the circle of
# the reach, never by more than the reach itself.
#
#   python3 -m medrik.latchup CELL.gds ...   prints each cell's farthest N+Activ
#   from a tie; exits 1 where a part lies beyond the reach, 2 on bad input.
import math
import sys
from pathlib import Path

import klayout.db as db

REACH = 20.0                  # um, LU.b
SIDES = 64
STEP = 0.01                   # um, resolution of the farthest distance, which errs high
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


class LatchupError(ValueError):
    """A layout that cannot be judged."""


def read(path):
    """The top cell's layers of interest, flattened, in database units."""
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    activ, psd = region(ACTIV), region(PSD)
    frame = top.bbox().enlarged(db.Vector(1000, 1000))
    pwell = db.Region(frame) - region(NWELL) - region(PWELL_BLOCK)
    n_active = (activ - psd - region(NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if n_active.is_empty():
        raise LatchupError(f"{path}: no N+Activ in the p-well, nothing to judge")
    return top.name, layout.dbu, n_active, ties


def beyond(n_active, ties, reach, dbu):
    """Parts of N+Activ farther than reach (um) from every tie."""
    if ties.is_empty():
        return n_active.dup()
    radius = reach / dbu
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                        round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    covered = ties.minkowski_sum(db.Polygon(corners)) + ties
    return (n_active - covered).merged()


def farthest(n_active, ties, dbu, limit=4 * REACH):
    """Largest distance (um) from a point of N+Activ to its nearest tie, to STEP; None past limit."""
    if not beyond(n_active, ties, limit, dbu).is_empty():
        return None
    low, high = 0.0, limit
    while high - low > STEP:
        middle = (low + high) / 2
        if beyond(n_active, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def judge(path, reach=REACH):
    """(cell, farthest distance or None, [(x, y) of each part beyond reach, um])."""
    name, dbu, n_active, ties = read(path)
    far = beyond(n_active, ties, reach, dbu)
    places = sorted((round(p.bbox().center().x * dbu, 3), round(p.bbox().center().y * dbu, 3)) for p in far.each())
    return name, farthest(n_active, ties, dbu), places


def main(argv):
    if not argv:
        print("usage: python3 -m medrik.latchup CELL.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            name, distance, places = judge(path)
        except LatchupError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        shown = f"over {4 * REACH:g} um, or no tie" if distance is None else f"{distance:.2f} um"
        print(f"{name}: farthest N+Activ from a substrate tie {shown} (LU.b: {REACH:g} um)")
        if places:
            status = 1
            listed = ", ".join(f"({x}, {y})" for x, y in places[:5])
            more = f" and {len(places) - 5} more" if len(places) > 5 else ""
            print(f"{name}: LU.b: {len(places)} parts of N+Activ beyond {REACH:g} um of a tie, "
                  f"centred at {listed}{more}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
