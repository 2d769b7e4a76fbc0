#!/usr/bin/env python3
"""Writes the small layouts that tests/test_layout_rules.py measures with scripts/layout_rules.py:
$KLAYOUT_PYTHON tests/cases/layout_rules_cases.py DIR. Sizes in um; each case is one top cell in DIR/NAME.gds."""

import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, METAL5 = (1, 0), (14, 0), (31, 0), (67, 0)

CASES = {
    # two 13.2 um Metal5 plates 0.5 um apart over a 13.2 um run, as bq_div2 had them
    "plates_close": [(METAL5, (0, 0, 13.2, 13.2)), (METAL5, (13.7, 0, 26.9, 13.2))],
    # the same plates 0.6 um apart
    "plates_apart": [(METAL5, (0, 0, 13.2, 13.2)), (METAL5, (13.8, 0, 27.0, 13.2))],
    # a 13.2 um plate and a 1 um line 0.5 um beside it along 12 um: one wide line is enough
    "plate_and_line": [(METAL5, (0, 0, 13.2, 13.2)), (METAL5, (13.7, 0.6, 14.7, 12.6))],
    # the plates 0.5 um apart along a run of only 9 um
    "plates_short_run": [(METAL5, (0, 0, 13.2, 13.2)), (METAL5, (13.7, 4.2, 26.9, 17.4))],
    # two 9 um lines 0.5 um apart along 30 um: neither is wide
    "lines_narrow": [(METAL5, (0, 0, 9, 30)), (METAL5, (9.5, 0, 18.5, 30))],
    # a 30 um N+ active with one tie 0.45 um beyond its right end, and a pMOS active in NWell that needs none
    "active_one_tie": [(ACTIV, (0, 0, 30, 5)), (ACTIV, (30.45, 0, 31.23, 0.78)), (PSD, (30.3, -0.15, 31.38, 0.93)),
                       (NWELL, (40, 0, 80, 10)), (ACTIV, (45, 2, 75, 7))],
    # the same active with a tie at each end
    "active_two_ties": [(ACTIV, (0, 0, 30, 5)), (ACTIV, (30.45, 0, 31.23, 0.78)), (PSD, (30.3, -0.15, 31.38, 0.93)),
                        (ACTIV, (-1.23, 0, -0.45, 0.78)), (PSD, (-1.38, -0.15, -0.3, 0.93))],
    # an N+ active and no tie
    "active_no_tie": [(ACTIV, (0, 0, 5, 5))],
}


def write(folder):
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        layout.write(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    write(sys.argv[1])
