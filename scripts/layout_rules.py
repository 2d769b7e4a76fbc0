#!/usr/bin/env python3
"""LU.b and Mn.f of the kit's layout rules, measured as their text has them, on drawn cells.

    $KLAYOUT_PYTHON scripts/layout_rules.py CELL.gds ...          measures the given layouts
    $KLAYOUT_PYTHON scripts/layout_rules.py --draw DIR CELL ...   draws each cell with layout/CELL.py into DIR first

The kit's KLayout deck checks both rules in a narrower form (doc/notes/layout-rules-beyond-the-deck.md), so the
bench layout_rules of signoff/iq.toml measures them here, on each cell's top cell, and prints two figures a cell:

- tie_reach_um: the farthest that any part of an N+ active in PWell lies from a substrate tie (LU.b, at most
  20 um). The actives are sampled on a grid of at most STEP um, and since the distance to the nearest tie moves
  by at most the distance moved, the figure printed is the largest sample plus STEP / sqrt(2): a bound from above.
- wide_space_um: the least space beside a Metal1 to Metal5 line over 10 um wide, along a parallel run of more
  than 10 um (Mn.f, at least 0.6 um), searched to SEARCH um. A cell without such a pair prints no figure and
  says why.

Layers and derivations follow the kit's deck (ihp-sg13g2.drc, General Derivations): PWell is the cell's extent
outside NWell and PWell:block, N+ active is Activ outside pSD and nSD:block, and a substrate tie is Activ with pSD
in PWell. With --draw, the last line is bench_cpu_seconds (spicerun.print_cpu_seconds), the CPU time of this process and
of the drawings, for scripts/bench_times.py.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

from spicerun import print_cpu_seconds

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

TIE_REACH = 20.0        # LU.b, um
WIDE, RUN, SPACE = 10.0, 10.0, 0.6      # Mn.f: width over WIDE and run over RUN um need SPACE um
STEP = 0.05             # um between samples of an active
SEARCH = 10.0           # um, the farthest space looked for beside a wide line


def region(layout, cell, layer):
    """The merged shapes of (layer, datatype) in cell and below it."""
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def boxes(shapes, dbu, what):
    """The region as rectangles in um, (x1, y1, x2, y2) rows; a shape that is not orthogonal stops the check."""
    rows = []
    for polygon in shapes.each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            if part.area() != box.area():
                raise SystemExit(f"layout_rules: {what} has a shape that is not orthogonal near {box}")
            rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(rows).reshape(-1, 4)


def nearest_tie(x, y, ties):
    """Distance from each point (x, y) to the nearest of the tie rectangles, 0 inside one."""
    dx = np.maximum(np.maximum(ties[:, 0] - x[:, None], 0), x[:, None] - ties[:, 2])
    dy = np.maximum(np.maximum(ties[:, 1] - y[:, None], 0), y[:, None] - ties[:, 3])
    return np.hypot(dx, dy).min(axis=1)


def tie_reach(layout, cell):
    """(farthest sample in um, its point, the bound from above) over the cell's N+ actives in PWell, or None."""
    dbu = layout.dbu
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nactive = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = boxes(activ & psd & pwell, dbu, "a substrate tie")
    if nactive.is_empty():
        return None
    if len(ties) == 0:
        raise SystemExit(f"layout_rules: {cell.name} has N+ active in PWell and no substrate tie (LU.b)")
    far, where = -1.0, None
    for x1, y1, x2, y2 in boxes(nactive, dbu, "an N+ active"):
        xs = np.linspace(x1, x2, max(2, math.ceil((x2 - x1) / STEP) + 1))
        ys = np.linspace(y1, y2, max(2, math.ceil((y2 - y1) / STEP) + 1))
        x, y = (grid.ravel() for grid in np.meshgrid(xs, ys))
        reach = nearest_tie(x, y, ties)
        at = int(reach.argmax())
        if reach[at] > far:
            far, where = float(reach[at]), (float(x[at]), float(y[at]))
    return far, where, far + STEP / math.sqrt(2)


def wide_space(layout, cell):
    """(least space in um, metal name, the pair's box in um) beside a Metal1-5 line over WIDE um wide along a run
    over RUN um, or None where no such pair lies within SEARCH um."""
    dbu = layout.dbu
    least = None
    for name, layer in METALS.items():
        metal = region(layout, cell, layer)
        half = round(WIDE / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # every space of the layer along a run over RUN, kept where one of its two edges is a side of the wide part
        pairs = metal.space_check(round(SEARCH / dbu), False, db.Metrics.Euclidian, None, round(RUN / dbu) + 1, None)
        sides = wide.edges()
        for pair in pairs.each():
            if all((db.Edges([edge]) & sides).is_empty() for edge in (pair.first, pair.second)):
                continue
            space = pair.distance() * dbu
            if least is None or space < least[0]:
                box = pair.bbox()
                least = (space, name, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return least


def draw(folder, cells):
    """Each cell drawn afresh by its script, as `make layout` draws it, into folder; the GDS paths. TMPDIR is the
    folder, since the kit's PCell library writes a module under a fixed name in the temp folder and removes it, so
    two drawings that start together elsewhere can remove each other's."""
    root = Path(__file__).resolve().parents[1]
    paths = []
    for cell in cells:
        path = Path(folder) / f"{cell}.gds"
        subprocess.run([sys.executable, str(root / "layout" / f"{cell}.py"), str(path)], check=True,
                       env={**os.environ, "TMPDIR": str(folder)})
        paths.append(str(path))
    return paths


def main(arguments):
    if arguments[:1] == ["--draw"] and len(arguments) > 2:
        measure(draw(arguments[1], arguments[2:]))
        print_cpu_seconds()
    elif arguments and not arguments[0].startswith("-"):
        measure(arguments)
    else:
        raise SystemExit(__doc__)
    return 0


def measure(paths):
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        reach = tie_reach(layout, cell)
        if reach is None:
            print(f"{cell.name}: no N+ active in PWell, so LU.b has nothing to measure")
        else:
            far, (x, y), bound = reach
            print(f"{cell.name}: the farthest part of an N+ active in PWell, near ({x:.2f}, {y:.2f}), "
                  f"lies {far:.3f} um from a substrate tie (samples {STEP} um apart; LU.b: at most {TIE_REACH})")
            print(f"tie_reach_um = {bound:.3f}")
        space = wide_space(layout, cell)
        if space is None:
            print(f"{cell.name}: no Metal1 to Metal5 line over {WIDE:g} um wide with another edge within "
                  f"{SEARCH:g} um along a run over {RUN:g} um, so Mn.f has nothing to measure")
        else:
            least, name, (x1, y1, x2, y2) = space
            print(f"{cell.name}: the least space beside a {name} line over {WIDE:g} um wide along a run over {RUN:g} um "
                  f"is {least:.3f} um, in ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f}) (Mn.f: at least {SPACE})")
            print(f"wide_space_um = {least:.3f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
