"""Kit rules that the sign-off DRC run leaves out: substrate tie distance (LU.b) and
the wide-line spacing of Metal1 to Metal5 (Mn.e, Mn.f).

Prints lu_b_um (the largest distance from an N+ area outside NWell to a substrate tie,
in 0.5 um steps) and wide_space_errors, and exits 1 when either rule is broken.
"""
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
LU_B_UM = 20.0
STEP_UM = 0.5


def flat(layout, spec):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def tie_distance(layout, limit_um=3 * LU_B_UM):
    """Largest distance from an N+ area outside NWell to a substrate tie, rounded up to 0.5 um."""
    activ, nwell, psd = (flat(layout, spec) for spec in (ACTIV, NWELL, PSD))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    step = round(STEP_UM / layout.dbu)
    reach, distance = ties, 0.0
    while distance <= limit_um:
        if nplus.not_interacting(reach).is_empty():
            return distance
        reach = reach.sized(step)
        distance += STEP_UM
    return math.inf


def wide_space_errors(layout):
    """Pairs of metal edges closer than the wide-line spacing, per layer."""
    errors = {}
    for name, spec in METALS.items():
        metal = flat(layout, spec)
        # Metal1: 0.22 um beside a line wider than 0.3 um; Metal2 to Metal5: 0.24 beside 0.39;
        # every layer: 0.6 um beside a line wider than 10 um over a run of 10 um
        narrow = (0.3, 0.22) if name == "Metal1" else (0.39, 0.24)
        count = 0
        for width, space, run in (narrow + (1.0,), (10.0, 0.6, 10.0)):
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection,
                                      None, round(run / layout.dbu))
            count += pairs.polygons().interacting(wide).count()
        errors[name] = count
    return errors


def main(path):
    layout = db.Layout()
    layout.read(path)
    distance = tie_distance(layout)
    errors = wide_space_errors(layout)
    print(f"lu_b_um = {distance}")
    for name, count in errors.items():
        print(f"wide_space_errors_{name} = {count}")
    return 0 if distance <= LU_B_UM and not any(errors.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
