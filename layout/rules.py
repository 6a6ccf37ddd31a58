# ------------------------------------------------------------------
# rules.py : LU.b and wide-line space measured on the layout
# ------------------------------------------------------------------
import argparse
import collections
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_GDS = os.path.join(ROOT, "build", "gds", "pecfa.gds")

# ==================================================================
# Layers and limits
# ==================================================================
# Layer numbers and derivations follow the kit's KLayout DRC deck.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "m1":  (8, 0),
    "m2":  (10, 0),
    "m3":  (30, 0),
    "m4":  (50, 0),
    "m5":  (67, 0),
    "tm2": (134, 0),
}

REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["m1"]}

LU_B_LIMIT = 20.0

# rule      metal   wider than   run above   space (um)
WIDE_RULES = [
    ("m1_e",   "m1",    0.30,        1.0,      0.22),
    ("m1_f",   "m1",   10.0,        10.0,      0.60),
    ("m2_e",   "m2",    0.39,        1.0,      0.24),
    ("m2_f",   "m2",   10.0,        10.0,      0.60),
    ("m3_e",   "m3",    0.39,        1.0,      0.24),
    ("m3_f",   "m3",   10.0,        10.0,      0.60),
    ("m4_e",   "m4",    0.39,        1.0,      0.24),
    ("m4_f",   "m4",   10.0,        10.0,      0.60),
    ("m5_e",   "m5",    0.39,        1.0,      0.24),
    ("m5_f",   "m5",   10.0,        10.0,      0.60),
    ("tm2_br", "tm2",   5.0,        50.0,      5.00),
]

# Spaces are searched up to this multiple of the limit.
SEARCH = 10

DISC_POINTS = 256

Figure = collections.namedtuple("Figure", "value margin x y")


class RuleError(Exception):
    pass


# ==================================================================
# Layout access
# ==================================================================
def shapes(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def open_layout(path, top="pecfa"):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}")
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"no cell {top} in {path}")
    for name, pair in REQUIRED.items():
        if shapes(layout, cell, pair).is_empty():
            raise RuleError(f"no {name} ({pair[0]}/{pair[1]}) under {top}")
    return layout, cell


# ==================================================================
# Measurements
# ==================================================================
def first_true(flags, low, high):
    """Smallest integer in (low, high] where flags holds, or None."""
    if not flags(high):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if flags(middle):
            high = middle
        else:
            low = middle
    return high


def disc(radius):
    # Vertices lie on the circle, so LU.b errs high by at most
    # radius * (1 - cos(pi / 256)) plus rounding, under 3 nm at 20 um.
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(DISC_POINTS)])


def figure(layout, value, margin, box):
    centre = box.center()
    return Figure(value * layout.dbu, margin * layout.dbu,
                  centre.x * layout.dbu, centre.y * layout.dbu)


def lu_b(layout, cell):
    """Largest distance from N+ area in p-well to a substrate tie."""
    def get(pair):
        return shapes(layout, cell, pair)

    # p-well as the kit derives it, less a 1 nm rim inside DigiSub
    digisub = get(DIGISUB)
    pwell = (db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL)
             - (digisub - digisub.sized(-round(0.001 / layout.dbu))))
    activ, psd = get(ACTIV), get(PSD)
    nplus = (activ - (psd | get(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ area outside n-well")
    if ties.is_empty():
        raise RuleError("LU.b: no substrate tie")

    def uncovered(radius):
        return nplus - ties.minkowski_sum(disc(radius)) if radius else nplus

    reach = nplus.bbox() + ties.bbox()
    high = math.ceil(1.001 * math.hypot(reach.width(), reach.height())) + 2
    worst = first_true(lambda radius: uncovered(radius).is_empty(), 0, high)
    if worst is None:
        raise RuleError("LU.b: search range too short")

    # Report the lowest-left of the last uncovered pieces.
    pieces = [polygon.bbox() for polygon in uncovered(worst - 1).each()]
    place = min(pieces, key=lambda box: (box.left, box.bottom))
    return figure(layout, worst, round(LU_B_LIMIT / layout.dbu) - worst, place)


def wide_space(layout, cell, metal, width, run, limit):
    """Smallest space beside a line wider than width, over a run above run."""
    dbu = layout.dbu
    lines = shapes(layout, cell, METALS[metal])
    source = lines - shapes(layout, cell, IND) if metal == "tm2" else lines
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return f"no line wider than {width:g} um"

    def pairs(distance):
        return lines.separation_check(wide, distance,
                                      metrics=db.Region.Euclidian,
                                      min_projection=round(run / dbu) + 1)

    # The kit's own check, run at rising distance until it fires
    first = first_true(lambda distance: not pairs(distance).is_empty(),
                       0, round(SEARCH * limit / dbu))
    if first is None:
        return f"no space under {SEARCH * limit:g} um beside a wide line"
    closest = min(pairs(first).each(), key=lambda pair: (
        pair.distance(), pair.bbox().left, pair.bbox().bottom))
    space = closest.distance()
    return figure(layout, space, space - round(limit / dbu), closest.bbox())


def measure(path, top="pecfa"):
    layout, cell = open_layout(path, top)
    results = {"lu_b": lu_b(layout, cell)}
    for name, metal, width, run, limit in WIDE_RULES:
        results[name] = wide_space(layout, cell, metal, width, run, limit)
    return results


# ==================================================================
# Command line
# ==================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--top", default="pecfa")
    args = parser.parse_args(argv)

    try:
        results = measure(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    failed = []
    for name, result in results.items():
        if isinstance(result, str):
            print(f"{name:<17} = {result}")
            continue
        kind = "worst" if name == "lu_b" else "space"
        print(f"{name + '_' + kind + '_um':<17} = {result.value:.3f}")
        print(f"{name + '_margin_um':<17} = {result.margin:.3f}")
        print(f"{name + '_place_um':<17} = {result.x:.3f}, {result.y:.3f}")
        if result.margin < 0:
            failed.append(name)

    if failed:
        print("rules: negative margin on " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
