"""Writes the small GDS cases for layout/check_rules.py: python3 tests/cases/rule_layouts.py FOLDER."""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL2, METAL5, TOPMETAL2 = (10, 0), (67, 0), (134, 0)


def tie(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.2, -0.2, x + 1.2, 1.2)]


def nplus(x):
    return [(ACTIV, x, 0, x + 1, 1)]


def nplus_strip(x, length):
    return [(ACTIV, x, 0, x + length, 1)]


def beside(layer, width, length, space):
    """A wide line and a narrow neighbour at space, running side by side over length."""
    return [(layer, 0, 0, length, width), (layer, 0, width + space, length, width + space + 0.5)]


# name: (boxes in um, the rule it holds or breaks, holds)
CASES = {
    "lu_b_holds": (tie(0) + nplus(19), "lu_b", True),
    "lu_b_breaks": (tie(0) + nplus(22), "lu_b", False),
    "lu_b_strip_holds": (tie(0) + nplus_strip(2, 18), "lu_b", True),
    "lu_b_strip_far_end_breaks": (tie(0) + nplus_strip(2, 30), "lu_b", False),
    "metal2_wide_holds": (beside(METAL2, 1.0, 5.0, 0.26), "Metal2", True),
    "metal2_wide_breaks": (beside(METAL2, 1.0, 5.0, 0.23), "Metal2", False),
    "metal5_ten_micron_holds": (beside(METAL5, 11.0, 12.0, 0.62), "Metal5", True),
    "metal5_ten_micron_breaks": (beside(METAL5, 11.0, 12.0, 0.5), "Metal5", False),
    "topmetal2_holds": (beside(TOPMETAL2, 6.0, 60.0, 5.2), "TopMetal2", True),
    "topmetal2_breaks": (beside(TOPMETAL2, 6.0, 60.0, 4.0), "TopMetal2", False),
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (boxes, _, _) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, *box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        layout.write(str(folder / f"{name}.gds"))
    return folder


if __name__ == "__main__":
    write(sys.argv[1])
