"""Kit rules that the sign-off DRC run leaves out: substrate tie distance (LU.b) and
the wide-line spacing of Metal1 to Metal5 and TopMetal2.

Prints lu_b_um (the largest distance from any part of an N+ area outside NWell to a
substrate tie, in 0.5 um steps; the kit's deck flags only an area that lies wholly out of
reach, so a long strip with a tie near one end passes there) and its margin, and per wide-line rule the errors and the worst margin;
exits 1 when a rule is broken.
"""
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
MARGIN_WINDOW_UM = 2.0
MARGIN_STEP_UM = 0.005
LU_B_UM = 20.0
STEP_UM = 0.5


def flat(layout, spec):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def tie_distance(layout, limit_um=3 * LU_B_UM):
    """Largest distance from any part of an N+ area outside NWell to a substrate tie, rounded up
    to 0.5 um."""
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
        if (nplus - reach).is_empty():
            return distance
        reach = reach.sized(step)
        distance += STEP_UM
    return math.inf


def wide_rules(name):
    """(width above, space, run above) in um for each wide-line rule of a layer."""
    if name == "TopMetal2":
        return [(5.0, 5.0, 50.0)]
    narrow = (0.3, 0.22) if name == "Metal1" else (0.39, 0.24)
    return [narrow + (1.0,), (10.0, 0.6, 10.0)]


def _close_pairs(layout, metal, wide, space, run):
    """Edge pairs closer than space over a projected run, beside a wide line."""
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection, None, round(run / layout.dbu))
    return pairs.polygons().interacting(wide).count()


def wide_space(layout):
    """Per layer: errors against each wide-line rule, and the worst margin (um) over its rules.

    The margin is the smallest spacing beside a wide line less the rule, found to 5 nm within a
    2 um window; None where the layer has no line wide enough for any rule, and the window
    where nothing lies closer.
    """
    found = {}
    for name, spec in METALS.items():
        metal = flat(layout, spec)
        errors, margin = 0, None
        for width, space, run in wide_rules(name):
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            errors += _close_pairs(layout, metal, wide, space, run)

            # largest extra spacing that still finds nothing beside a wide line
            low, high = -space, MARGIN_WINDOW_UM
            if _close_pairs(layout, metal, wide, space + high, run) == 0:
                low = high
            while high - low > MARGIN_STEP_UM:
                middle = 0.5 * (low + high)
                if _close_pairs(layout, metal, wide, space + middle, run) == 0:
                    low = middle
                else:
                    high = middle
            margin = low if margin is None else min(margin, low)
        found[name] = (errors, margin)
    return found


def wide_space_errors(layout):
    """Pairs of metal edges closer than the wide-line spacing, per layer."""
    return {name: errors for name, (errors, _) in wide_space(layout).items()}


def main(path):
    layout = db.Layout()
    layout.read(path)
    distance = tie_distance(layout)
    found = wide_space(layout)
    print(f"lu_b_um = {distance}")
    print(f"lu_b_margin_um = {LU_B_UM - distance}")
    print(f"wide_space_window_um = {MARGIN_WINDOW_UM}")
    for name, (errors, margin) in found.items():
        print(f"wide_space_errors_{name} = {errors}")
        if margin is None:
            print(f"wide_lines_{name} = 0")
        else:
            print(f"wide_space_margin_{name}_um = {margin:.3f}")
    broken = any(errors for errors, _ in found.values())
    return 0 if distance <= LU_B_UM and not broken else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
