# ------------------------------------------------------------------
# rules_cases.py : GDS cases with known LU.b and space figures
# ------------------------------------------------------------------
import klayout.db as db

# Layer numbers are written out here rather than taken from rules.py,
# so that a wrong layer in the script shows as a wrong figure.
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

ROW_PITCH = 40.0


class Case:
    """One top cell drawn in um, with a passing frame unless told not to."""

    def __init__(self, top="pecfa", frame=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)
        if frame:
            self.frame()

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        area = db.DBox(left, bottom, right, top)
        grown = area.enlarged(0.1, 0.1)
        self.box("Activ", area.left, area.bottom, area.right, area.top)
        self.box("pSD", grown.left, grown.bottom, grown.right, grown.top)

    def frame(self):
        # N+ 3 um from its tie and a narrow Metal1 line, far from the
        # shapes under test
        self.box("Activ", -200, -200, -198, -198)
        self.tie(-197, -200, -196, -198)
        self.box("Metal1", -200, -190, -190, -189.8)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ==================================================================
# LU.b
# ==================================================================
def lu_rows(path, distances, mirror=False, diagonal=False):
    """One N+ area per row, each with its own tie at the given distance.

    Straight rows put a 2 um square of N+ at x 0..2 and the tie to its
    right, so the worst points are the left edge (x 0, y row + 1).
    Diagonal rows put a 1 um square at the origin and the tie corner at
    (0.6 d, 0.8 d), so the worst point is (0, row). Mirror flips x.
    """
    case = Case()
    sign = -1 if mirror else 1
    for row, distance in enumerate(distances):
        y = row * ROW_PITCH
        if diagonal:
            x_tie, y_tie = 0.6 * distance, y + 0.8 * distance
            case.box("Activ", 0, y, sign * 1, y + 1)
            case.tie(sign * x_tie, y_tie, sign * (x_tie + 1), y_tie + 1)
        else:
            case.box("Activ", 0, y, sign * 2, y + 2)
            case.tie(sign * distance, y, sign * (distance + 1), y + 2)
    return case.write(path)


def lu_wells(path):
    """Tie at 19 um, a p+ area in n-well at 5 um and N+ inside n-well."""
    case = Case()
    case.box("Activ", 0, 0, 2, 2)
    case.tie(19, 0, 20, 2)
    case.tie(5, 0, 6, 2)
    case.box("NWell", 4, -1, 7, 3)
    case.box("Activ", 0, 60, 2, 62)
    case.box("NWell", -1, 59, 3, 63)
    return case.write(path)


def lu_no_tie(path):
    """N+ beside a p+ area that lies in n-well, so no substrate tie."""
    case = Case(frame=False)
    case.box("Activ", 0, 0, 2, 2)
    case.tie(5, 0, 6, 2)
    case.box("NWell", 4, -1, 7, 3)
    case.box("Metal1", 0, 10, 10, 10.2)
    return case.write(path)


# ==================================================================
# Space beside a wide line
# ==================================================================
def lines(path, layer, width, length, neighbours, neighbour=0.2,
          wide_first=True):
    """A wide vertical line at x 0..width with neighbours beside it.

    Every neighbour is (side, space, run), centred on the wide line's
    length, so the place of a space s is (width + s / 2, length / 2) on
    the right and (-s / 2, length / 2) on the left.
    """
    case = Case()
    if wide_first:
        case.box(layer, 0, 0, width, length)
    for side, space, run in neighbours:
        bottom, top = (length - run) / 2, (length + run) / 2
        if side == "right":
            case.box(layer, width + space, bottom, width + space + neighbour, top)
        else:
            case.box(layer, -space - neighbour, bottom, -space, top)
    if not wide_first:
        case.box(layer, 0, 0, width, length)
    return case.write(path)


def place(side, width, length, space):
    x = width + space / 2 if side == "right" else -space / 2
    return x, length / 2


# ==================================================================
# Broken inputs
# ==================================================================
def garbage(path):
    path.write_bytes(b"not a GDS stream\n" * 16)
    return path


def truncated(path):
    lu_rows(path, [19])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def other_top(path):
    case = Case(top="other")
    return case.write(path)


def metal_only(path):
    case = Case(frame=False)
    case.box("Metal1", 0, 0, 10, 0.2)
    return case.write(path)
