# ------------------------------------------------------------------
# pecfa.py : PECFA amplifier layout from the SG13G2 PCells
# ------------------------------------------------------------------
import os
import pya

# ==================================================================
# Device sizes (um), from design/*.spice
# ==================================================================
# xmz1 is drawn as two 10 um fingers to share its row's height; LVS sums
# parallel fingers, so it still matches the single 20 um device.
# name          kind       w       l      ng
SIZES = {
    # pairs
    "xmnt":    ("nmosHV",  28.0,   1.0,   14),
    "xmn":     ("nmosHV",  52.0,   1.0,    4),
    "xmd":     ("nmosHV",  21.0,   0.8,    3),
    "xms":     ("nmosHV",  31.0,   1.0,    2),
    "xds":     ("nmosHV",  13.0,   0.8,    2),
    "xmsc":    ("nmosHV",  12.0,   0.45,   2),
    "xrs12":   ("rppd",     0.5,  42.0,    1),
    "xmpt":    ("pmosHV",  56.0,   1.0,   14),
    "xmp":     ("pmosHV",  40.0,   0.4,    4),
    "xme":     ("pmosHV",  20.0,   0.8,    2),
    "xmt12":   ("pmosHV",  40.0,   0.4,    4),
    "xdt":     ("pmosHV",   8.0,   0.4,    1),
    "xrt":     ("rppd",     0.5,  63.0,    1),
    # summing
    "xmf":     ("pmosHV", 250.0,   1.5,   20),
    "xmq":     ("pmosHV",  99.0,   0.4,    9),
    "xcab":    ("cmim",    14.75, 14.75,   1),
    "xrz":     ("rhigh",    0.5, 170.0,    1),
    "xmcp":    ("pmosHV", 300.0,   0.6,   20),
    "xmnc":    ("nmosHV",  90.0,   1.0,    6),
    "xmb":     ("nmosHV",  20.0,   1.0,    5),
    "xmk":     ("pmosHV",  10.0,   0.4,    2),
    # bias
    "xmrc":    ("nmosHV",   2.0,   1.0,    1),
    "xmr":     ("nmosHV",   2.0,   1.0,    1),
    "xmo12":   ("nmosHV",   2.0,   1.0,    1),
    "xmc12":   ("nmosHV",   2.0,   1.0,    1),
    "xmpb":    ("pmosHV",   4.0,   1.0,    1),
    "xmpq":    ("pmosHV",   8.92,  1.5,    1),
    "xmzs":    ("pmosHV",   4.0,   1.0,    1),
    "xmz1":    ("nmosHV",  20.0,   1.0,    2),
    "xmz2":    ("nmosHV",  10.0,   1.0,    1),
    "xrzg":    ("rppd",     0.5,  20.0,    1),
    "xrz1":    ("rhigh",    1.0,   1.1,    1),
    "xrz2":    ("rppd",     2.0,   8.5,    1),
    "xmpz":    ("pmosHV",  99.0,   0.4,    9),
    "xmsr":    ("pmosHV",   4.0,   1.0,    1),
    "xmrn":    ("nmosHV",   2.0,   1.0,    1),
    "xrrt":    ("rppd",     0.5,  29.0,    1),
    "xmrp":    ("pmosHV",   4.0,   1.0,    1),
    "xrref":   ("rppd",     0.5, 125.0,    1),
    "xmfn":    ("nmosHV",   8.0,   1.0,    4),
    "xmsn":    ("nmosHV",   8.0,   1.0,    4),
    "xmfp":    ("pmosHV",  16.0,   1.0,    4),
    "xmsp":    ("pmosHV",  16.0,   1.0,    4),
    "xcr":     ("cmim",    25.0,  25.0,    1),
    # cascode bias
    "xmo":     ("nmosHV",   2.0,   1.0,    1),
    "xmc":     ("nmosHV",   2.0,   1.0,    1),
    "xmpc":    ("pmosHV",  19.4,   0.6,    2),
    "xrp":     ("rppd",     0.5, 140.0,    1),
    "xmsb":    ("nmosHV",   2.0,   1.0,    1),
    "xmsk":    ("nmosHV",   2.0,   1.0,    1),
    "xrsb":    ("rppd",     0.5,  70.0,    1),
    "xmr12":   ("nmosHV",  20.0,   1.0,    4),
    "xml":     ("pmosHV",   8.0,   1.0,    1),
    # power-down
    "xin":     ("nmosHV",   1.0,   0.45,   1),
    "xip":     ("pmosHV",   2.0,   0.4,    1),
    "xsn":     ("nmosHV",   2.0,   0.45,   1),
    "xsp":     ("pmosHV",   4.0,   0.4,    1),
    "xkn":     ("nmosHV",   1.0,   0.45,   1),
    "xkp":     ("pmosHV",   2.0,   0.4,    1),
    "xkp3":    ("pmosHV",   4.0,   0.4,    1),
    "xmtd":    ("pmosHV",   0.4,   4.0,    1),
    "xct":     ("cmim",     4.5,   4.5,    1),
    "xt1n":    ("nmosHV",   0.3,   2.0,    1),
    "xt1p":    ("pmosHV",   0.3,   2.0,    1),
    "xtn":     ("nmosHV",   1.0,   0.45,   1),
    "xtp":     ("pmosHV",   2.0,   0.4,    1),
    "xpc":     ("pmosHV",   1.0,   0.4,    1),
}

# ==================================================================
# Layers and drawing helpers
# ==================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pecfa")
index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(index[layer]).insert(shape)
    return shape


def hline(layer, x1, x2, y, width, net=None):
    return box(layer, x1, y - width / 2, x2, y + width / 2, net)


def vline(layer, x, y1, y2, width, net=None):
    return box(layer, x - width / 2, y1, x + width / 2, y2, net)


def via(lower, x, y, net=None, nx=1, ny=1, bare=()):
    """Cuts from metal `lower` to the next, with pads large enough for the minimum area (none on `bare`)."""
    pitch, size = 0.48, 0.19
    wx, wy = (nx - 1) * pitch + size, (ny - 1) * pitch + size
    for i in range(nx):
        for j in range(ny):
            cx, cy = x - wx / 2 + size / 2 + i * pitch, y - wy / 2 + size / 2 + j * pitch
            box("v%d" % lower, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    for metal in ("m%d" % lower, "m%d" % (lower + 1)):
        if metal in bare:
            continue
        ex, ey = max(0.05, (0.39 - wx) / 2), max(0.05, (0.39 - wy) / 2)
        box(metal, x - wx / 2 - ex, y - wy / 2 - ey, x + wx / 2 + ex, y + wy / 2 + ey, net)


def stack(x, y, lower, upper, net=None, nx=1, ny=1, bare=()):
    for level in range(lower, upper):
        via(level, x, y, net, nx, ny, bare)


def place(pcell, x, y, params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(x, y)))
    return cell


def extent(cell, layer, trans=pya.DCplxTrans()):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((trans * poly.bbox().to_dtype(layout.dbu) for poly in region.merged().each()), key=lambda b: (b.left, b.bottom))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# ==================================================================
# Transistors and rows
# ==================================================================
class Mos:
    """One MOS PCell with its active's lower left corner at (x, y), fingers upright."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%.4gu" % w, "l": "%.4gu" % l, "ng": ng})
        active = extent(cell, "activ")
        trans = pya.DCplxTrans(x - min(b.left for b in active), y - min(b.bottom for b in active))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        active = extent(cell, "activ", trans)
        self.x1, self.y1 = min(b.left for b in active), min(b.bottom for b in active)
        self.x2, self.y2 = max(b.right for b in active), max(b.top for b in active)
        self.gates = [(b.left, b.right) for b in extent(cell, "poly", trans)]
        self.strips = [b.center().x for b in extent(cell, "m1", trans)]

    def gate(self, below=False):
        """Poly bar across the finger ends with a contact on each finger; returns its centre."""
        g1, g2 = self.gates[0][0], self.gates[-1][1]
        sign, edge = (-1, self.y1) if below else (1, self.y2)
        box("poly", g1, edge + sign * 0.18, g2, edge + sign * 0.58)
        for a, b in self.gates:
            c = (a + b) / 2
            box("cont", c - 0.08, edge + sign * 0.30, c + 0.08, edge + sign * 0.46)
        box("m1", g1, edge + sign * 0.21, g2, edge + sign * 0.59)
        return (g1 + g2) / 2, edge + sign * 0.40

    def tap(self, strip, y, net=None):
        x = self.strips[strip]
        box("m1", x - 0.15, y - 0.155, x + 0.15, y + 0.155)
        box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return x


class Res:
    """A straight poly resistor PCell from (x, y), upright or running to the right."""

    def __init__(self, key, x, y, across=False):
        kind, w, l, _ = SIZES[key]
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
        trans = pya.DCplxTrans(1, 270 if across else 0, False, x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        heads = extent(cell, "m1", trans)
        key = (lambda b: b.center().x) if across else (lambda b: b.center().y)
        self.heads = [b for b in sorted(heads, key=key)]
        self.body = extent(cell, "poly", trans)

    def end(self, n):
        return self.heads[n].center().x, self.heads[n].center().y


class Cap:
    """A MIM PCell with its MIM's lower left at (x, y): Metal5 bottom plate, TopMetal1 top plate."""

    def __init__(self, key, x, y):
        _, w, l, _ = SIZES[key]
        cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(x, y)))
        self.x1, self.y1, self.x2, self.y2 = x, y, x + w, y + l
        self.plate = extent(cell, "m5", pya.DCplxTrans(x, y))[0]


class Row:
    """Transistors side by side on one active baseline, tied by Metal2 tracks over the actives.

    entries: (name, size key, parts, s, d, g), ("dummy", size key, rail) or ("space", dx).
    levels: net -> heights over the baseline, or "rail" for Metal1 straight to the tap strip at rail_y.
    gates: net -> height of its gate track; other gates get a pad on their bar, and those named in
    bare get no via at all, so that the script draws it itself.
    """

    def __init__(self, x, y, entries, levels, gates=None, gap=0.6, rail_y=None, width=0.4, bare=()):
        self.x1, self.y, self.devs, self.gpin, self.track, self.gtrack = x, y, {}, {}, {}, {}
        gates, taps, stubs = gates or {}, {}, {}
        for entry in entries:
            if entry[0] == "space":
                x += entry[1]
                continue
            if entry[0] == "dummy":
                kind, w, l, ng = SIZES[entry[1]]
                m = Mos(kind, w / ng, l, 1, x, y)
                m.gate()
                box("m1", m.x1, m.y1, m.x2, m.y2 + 0.59)
                rail = entry[2]
                if levels.get(rail) == "rail":
                    box("m1", m.x1, rail_y, m.x2, m.y1, rail)
                else:
                    for level in levels[rail]:
                        m.tap(0, y + level)
                        taps.setdefault((rail, level), []).append(m.strips[0])
                x = m.x2 + gap
                continue
            name, key, parts, s, d, g = entry
            kind, w, l, ng = SIZES[key]
            m = Mos(kind, w / parts, l, ng // parts, x, y)
            m.nets = (s, d, g)
            self.devs[name] = m
            for i, sx in enumerate(m.strips):
                net = s if i % 2 == 0 else d
                if levels.get(net) == "rail":
                    box("m1", sx - 0.08, rail_y, sx + 0.08, m.y1, net)
                    continue
                for level in levels[net]:
                    m.tap(i, y + level)
                    taps.setdefault((net, level), []).append(sx)
            gx, gy = m.gate()
            if g in gates:
                ty = y + gates[g]
                vline("m1", gx, gy, ty, 0.39, g)
                via(1, gx, ty, g)
                stubs.setdefault(g, []).append(gx)
            elif name not in bare:
                via(1, gx, gy, g)
            self.gpin[name] = (gx, gy)
            x = m.x2 + gap
        self.x2 = x - gap
        self.top = max(m.y2 for m in self.devs.values())
        if any(SIZES[entry[1]][0] == "pmosHV" for entry in entries if entry[0] != "space"):
            # one implant over the row, so that the gaps between devices hold no pSD notch
            box("psd", self.x1 - 0.18, y - 0.4, self.x2 + 0.18, self.top + 0.4)
        for (net, level), xs in sorted(taps.items(), key=lambda item: item[0][1]):
            hline("m2", min(xs) - 0.25, max(xs) + 0.25, y + level, width, net)
            self.track.setdefault(net, []).append([min(xs) - 0.25, max(xs) + 0.25, y + level, width])
        for net, xs in stubs.items():
            hline("m2", min(xs) - 0.25, max(xs) + 0.25, y + gates[net], 0.4, net)
            self.gtrack[net] = [min(xs) - 0.25, max(xs) + 0.25, y + gates[net], 0.4]

    def reach(self, net, x, k=0):
        """Stretch the k-th Metal2 track of a net (from the bottom; "gate" for its gate track) to x."""
        track = self.gtrack[net] if k == "gate" else self.track[net][k]
        hline("m2", min(x, track[0]), max(x, track[1]), track[2], track[3], net)
        track[0], track[1] = min(x, track[0]), max(x, track[1])
        return track[2]

    def y_of(self, net, k=0):
        return self.gtrack[net][2] if k == "gate" else self.track[net][k][2]


class Bank:
    """Small transistors spread apart, each terminal risen to its own net's track in a channel.

    entries: (name, size key, s, d, g) or ("space", dx). The lower bank rises on Metal3, the upper
    one (gates below) comes down on Metal5, so the two never cross.
    """

    def __init__(self, x, y, entries, levels, rail, rail_y, below, gap=2.0):
        self.x1, self.y, self.below, self.devs, self.pins, self.gate_points = x, y, below, {}, [], set()
        segments, last, k = [], {}, 0
        for entry in entries:
            if entry[0] == "space":
                x += entry[1]
                continue
            name, key, s, d, g = entry
            kind, w, l, ng = SIZES[key]
            m = Mos(kind, w, l, ng, x, y)
            m.nets = (s, d, g)
            self.devs[name] = m
            for i, sx in enumerate(m.strips):
                net = s if i % 2 == 0 else d
                if net == rail:
                    edge = m.y1 if rail_y < m.y1 else m.y2
                    box("m1", sx - 0.08, rail_y, sx + 0.08, edge, net)
                    continue
                m.tap(i, y + levels[net])
                open_segment = last.get(net)
                if open_segment and open_segment["index"] >= k - 1:
                    open_segment["xs"].append(sx)
                    open_segment["devs"].append(m)
                    open_segment["index"] = k
                else:
                    last[net] = {"net": net, "xs": [sx], "devs": [m], "index": k, "right": net == d}
                    segments.append(last[net])
            gx, gy = m.gate(below)
            via(1, gx, gy, g)
            self.pins.append((g, gx, gy))
            self.gate_points.add((gx, gy))
            x = m.x2 + gap
            k += 1
        self.x2 = x - gap
        for segment in segments:
            devs, net = segment["devs"], segment["net"]
            distinct = [d for n, d in enumerate(devs) if n == 0 or d is not devs[n - 1]]
            if len(distinct) > 1:
                rx = (distinct[0].x2 + distinct[1].x1) / 2
            elif segment["right"]:
                rx = distinct[0].x2 + 0.6
            else:
                rx = distinct[0].x1 - 0.6
            ty = y + levels[net]
            xs = segment["xs"] + [rx]
            hline("m2", min(xs) - 0.25, max(xs) + 0.25, ty, 0.24, net)
            self.pins.append((net, rx, ty))

    def rise(self, tracks):
        """Join every pin whose net has a channel track."""
        for net, px, py in self.pins:
            if net not in tracks:
                continue
            ty = tracks[net]
            # a pin on a track uses the track as its Metal2 pad, since a full pad would crowd the other level
            on_track = () if (px, py) in self.gate_points else ("m2",)
            if self.below:
                stack(px, py, 2, 5, net, bare=on_track)
                vline("m5", px, ty, py, 0.3, net)
                via(4, px, ty, net)
            else:
                via(2, px, py, net, bare=on_track)
                vline("m3", px, py, ty, 0.3, net)
                via(3, px, ty, net)
            channel.setdefault(net, []).append(px)


channel = {}


def topvia(x, y, net=None):
    """TopVia1 with its Metal5 and TopMetal1 pads."""
    box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 0.35, y - 0.35, x + 0.35, y + 0.35, net)
    box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)


def drop(net, x, ys, width=0.3, vias=1, ends=(), bare=()):
    """Metal3 line at x through the Metal2 tracks at ys, with a via on each, and on to ends."""
    vline("m3", x, min(list(ys) + list(ends)) - 0.2, max(list(ys) + list(ends)) + 0.2, width, net)
    for y in ys:
        via(2, x, y, net, nx=vias, bare=bare)


def jog(net, y, x1, x2, width=0.3):
    """Metal4 line at y between two Metal3 lines, with a via on each."""
    hline("m4", min(x1, x2) - 0.2, max(x1, x2) + 0.2, y, width, net)
    via(3, x1, y, net)
    via(3, x2, y, net)


def rail(x1, x2, y, net, stitched=None):
    """Metal2 over a tap strip's Metal1, stitched every micrometre where the strip lies."""
    hline("m2", x1, x2, y, 0.6, net)
    v1, v2 = stitched or (x1, x2)
    for i in range(int((v2 - v1 - 0.6) // 1.0) + 1):
        x = v1 + 0.4 + i * 1.0
        box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ==================================================================
# Floorplan
# ==================================================================
CORE_X = 59.0
BN_Y, BP_Y = 8.0, 32.5
R5_Y, R4_Y, R3_Y, R2_Y, R1_Y = 43.0, 66.0, 88.0, 104.0, 125.5
CHANNEL = ["vss", "vdd", "vbn", "ib", "vbp", "vbq", "vcp", "vcs", "gn", "rn", "vrefn", "ibias",
           "vcn1", "vcn2", "vrefp", "za", "zg", "zr", "tc", "pdb", "pdi", "pd", "t1d", "t2d", "t3d",
           "preb", "gp", "rp", "vbz"]
TRACK = {net: BN_Y + 3.4 + 0.7 * n for n, net in enumerate(CHANNEL)}
BUS = ["vss", "vbn", "za", "zg", "zr", "vcn1", "vcn2", "vcs", "vrefn", "vrefp", "vcp", "vbp", "vbq"]
BUS_X = {net: 162.0 + 0.7 * n for n, net in enumerate(BUS)}
VDD_X, VSS_X = 174.5, 57.5
LEFT_BUS = {"vbz": 11.4, "preb": 12.1, "zr": 12.8}
VDD_LEFT_X = 10.2

# ==================================================================
# Top sources and cascodes
# ==================================================================
r1 = Row(CORE_X, R1_Y, [
    ("xmf1", "xmf", 1, "vdd", "fp1", "vbq"),
    ("xmf2", "xmf", 1, "vdd", "fp2", "vbq"),
    ("xmpq", "xmpq", 1, "vdd", "vbq", "vbq"),
    ("space", 1.0),
    ("xmpt", "xmpt", 1, "vdd", "tp", "vbp"),
], {"vdd": "rail", "fp1": [1.0, 5.0, 9.0], "fp2": [3.0, 7.0, 11.0], "vbq": [1.0], "tp": [1.0, 2.5]},
    {"vbq": 13.5, "vbp": 14.2}, rail_y=R1_Y - 1.5)

r2 = Row(CORE_X, R2_Y, [
    ("xmq2", "xmq", 1, "vdd", "fp2", "qp2"),
    ("xmq1", "xmq", 1, "vdd", "fp1", "qp1"),
    ("space", 1.0),
    ("xmc1", "xmcp", 1, "fp1", "d1", "vcp"),
    ("xmc2", "xmcp", 1, "fp2", "out", "vcp"),
    ("xmpc", "xmpc", 1, "vdd", "xp", "xp"),
    ("space", 1.0),
    ("xmk1", "xmk", 1, "fn1", "vss", "vss"),
    ("xmk2", "xmk", 1, "fn2", "vss", "vss"),
    ("space", 1.0),
    ("xml1", "xml", 1, "vdd", "vcn1", "vbp"),
    ("xml2", "xml", 1, "vdd", "vcn2", "vbp"),
], {"vdd": "rail", "fp1": [0.6, 2.0], "fp2": [1.3, 2.7], "d1": [4.5, 7.5, 10.5, 13.5],
    "out": [4.5, 7.5, 10.5, 13.5], "fn1": [2.7], "fn2": [2.0], "vss": [0.6], "xp": [4.5],
    "vcn1": [0.6], "vcn2": [1.3]},
    {"vcp": 16.2, "vss": 16.9, "vbp": 17.6}, rail_y=R2_Y - 1.5, bare=("xmq1", "xmq2"))

# ==================================================================
# Input pairs, common centroid with end dummies
# ==================================================================
r3 = Row(CORE_X, R3_Y, [
    ("dummy", "xmp", "tp"),
    ("xdt1", "xdt", 1, "tp", "t1", "vrefp"),
    ("xme1", "xme", 1, "tp", "fn1", "vrefp"),
    ("xmt1a", "xmt12", 2, "tp", "t1", "inp"),
    ("xmp1a", "xmp", 2, "tp", "fn1", "inp"),
    ("xmp2a", "xmp", 2, "tp", "fn2", "inn"),
    ("xmt2a", "xmt12", 2, "tp", "t2", "inn"),
    ("xmt2b", "xmt12", 2, "tp", "t2", "inn"),
    ("xmp2b", "xmp", 2, "tp", "fn2", "inn"),
    ("xmp1b", "xmp", 2, "tp", "fn1", "inp"),
    ("xmt1b", "xmt12", 2, "tp", "t1", "inp"),
    ("xme2", "xme", 1, "tp", "fn2", "vrefp"),
    ("xdt2", "xdt", 1, "tp", "t2", "vrefp"),
    ("dummy", "xmp", "tp"),
], {"tp": "rail", "fn1": [0.8, 4.4], "fn2": [1.7, 5.3], "t1": [2.6], "t2": [3.5]},
    {"inp": 11.2, "inn": 11.9, "vrefp": 12.6}, rail_y=R3_Y - 1.5)

r4 = Row(CORE_X, R4_Y, [
    ("xmsc1", "xmsc", 1, "u1", "s1", "vcs"),
    ("xmsc2", "xmsc", 1, "u2", "s2", "vcs"),
    ("dummy", "xds", "vss"),
    ("xds1a", "xds", 2, "tn", "u1", "vrefn"),
    ("xmd1", "xmd", 1, "tn", "fp1", "vrefn"),
    ("xds2a", "xds", 2, "tn", "u2", "vrefn"),
    ("xmn1a", "xmn", 2, "tn", "fp1", "inp"),
    ("xms1a", "xms", 2, "tn", "u1", "inp"),
    ("xmn2a", "xmn", 2, "tn", "fp2", "inn"),
    ("xms2a", "xms", 2, "tn", "u2", "inn"),
    ("xms2b", "xms", 2, "tn", "u2", "inn"),
    ("xmn2b", "xmn", 2, "tn", "fp2", "inn"),
    ("xms1b", "xms", 2, "tn", "u1", "inp"),
    ("xmn1b", "xmn", 2, "tn", "fp1", "inp"),
    ("xds2b", "xds", 2, "tn", "u2", "vrefn"),
    ("xmd2", "xmd", 1, "tn", "fp2", "vrefn"),
    ("xds1b", "xds", 2, "tn", "u1", "vrefn"),
    ("dummy", "xds", "vss"),
], {"vss": "rail", "tn": [0.8], "fp1": [1.7], "fp2": [2.6], "u1": [3.5], "u2": [4.4],
    "s1": [1.7], "s2": [2.6]},
    {"inp": 16.7, "inn": 17.4, "vrefn": 18.1, "vcs": 18.8}, rail_y=R4_Y - 1.5)

# ==================================================================
# Mirror, NMOS cascodes, boosters, NMOS tail, QFG replica bias
# ==================================================================
r5 = Row(CORE_X, R5_Y, [
    ("xmr1", "xmr12", 1, "vss", "vcn1", "fn1"),
    ("xmb1", "xmb", 1, "vss", "fn1", "d1"),
    ("xmnc1", "xmnc", 1, "fn1", "d1", "vcn1"),
    ("xmnc2", "xmnc", 1, "fn2", "out", "vcn2"),
    ("xmb2", "xmb", 1, "vss", "fn2", "d1"),
    ("xmr2", "xmr12", 1, "vss", "vcn2", "fn2"),
    ("space", 1.0),
    ("xmnt", "xmnt", 1, "vss", "tn", "vbn"),
    ("space", 1.0),
    ("xmz1", "xmz1", 1, "vss", "za", "zg"),
    ("xmz2", "xmz2", 1, "zg", "zr", "za"),
], {"vss": "rail", "fn1": [0.8, 2.4], "fn2": [0.8, 2.4], "vcn1": [1.6], "vcn2": [1.6],
    "d1": [4.0, 7.0, 10.0, 13.0], "out": [4.0, 7.0, 10.0, 13.0], "tn": [0.8],
    "za": [0.8], "zg": [1.6], "zr": [2.4]},
    {"d1": 16.4, "vbn": 17.1, "zg": 17.8, "za": 18.5, "vcn1": 19.2, "vcn2": 19.9}, rail_y=R5_Y - 1.5)

# ==================================================================
# Bias, cascode bias and power-down banks
# ==================================================================
A, B = 0.3, 0.75
bn = Bank(CORE_X, BN_Y, [
    ("xmr", "xmr", "vss", "vbn", "vbn"),
    ("xmrc", "xmrc", "vbn", "ib", "ib"),
    ("xmo1", "xmo12", "vss", "n1b", "vbn"),
    ("xmc1b", "xmc12", "n1b", "vbp", "ib"),
    ("xmo2", "xmo12", "vss", "n2b", "vbn"),
    ("xmc2b", "xmc12", "n2b", "vbq", "ib"),
    ("xmo", "xmo", "vss", "n1c", "vbn"),
    ("xmcc", "xmc", "n1c", "vcp", "ib"),
    ("xmsb", "xmsb", "vss", "n2c", "vbn"),
    ("xmsk", "xmsk", "n2c", "vcs", "ib"),
    ("xmrn", "xmrn", "rn", "gn", "gn"),
    ("xmfn", "xmfn", "vrefn", "vdd", "gn"),
    ("space", 1.0),
    ("xmsn", "xmsn", "vss", "vrefn", "vbn"),
    ("xkn1", "xkn", "vss", "ib", "pdi"),
    ("xsn", "xsn", "ib", "ibias", "pdb"),
    ("xkn2", "xkn", "vss", "vbn", "pdi"),
    ("xkn3", "xkn", "vss", "vcn1", "pdi"),
    ("xkn4", "xkn", "vss", "vcn2", "pdi"),
    ("xkn5", "xkn", "vss", "vrefn", "pdi"),
    ("xkn6", "xkn", "vss", "vrefp", "pdi"),
    ("xkn7", "xkn", "vss", "za", "pdi"),
    ("xkn8", "xkn", "vss", "gn", "pdi"),
    ("xrst", "xkn", "vss", "tc", "pdi"),
    ("xi1n", "xin", "vss", "pdb", "pd"),
    ("xi2n", "xin", "vss", "pdi", "pdb"),
    ("xt1n", "xt1n", "vss", "t1d", "tc"),
    ("xt2n", "xtn", "vss", "t2d", "t1d"),
    ("xt3n", "xtn", "vss", "t3d", "t2d"),
    ("xt4n", "xtn", "vss", "preb", "t3d"),
], {"vbn": A, "ib": B, "n1b": A, "vbp": B, "n2b": A, "vbq": B, "n1c": A, "vcp": B, "n2c": A,
    "vcs": B, "rn": A, "gn": B, "vrefn": A, "vdd": B, "ibias": A, "vcn1": A, "vcn2": A, "vrefp": A,
    "za": A, "tc": A, "pdb": A, "pdi": A, "t1d": 0.15, "t2d": A, "t3d": A, "preb": A},
    "vss", BN_Y - 1.5, False, gap=1.8)

bp = Bank(CORE_X, BP_Y, [
    ("space", 1.0),
    ("xmrp", "xmrp", "rp", "gp", "gp"),
    ("space", 3.2),
    ("xmfp", "xmfp", "vrefp", "vss", "gp"),
    ("space", 1.5),
    ("xmsp", "xmsp", "vdd", "vrefp", "vbp"),
    ("xmpb", "xmpb", "vdd", "vbp", "vbp"),
    ("xmzs", "xmzs", "vdd", "za", "vbp"),
    ("xmsr", "xmsr", "vdd", "gn", "vbp"),
    ("xkp1", "xkp", "vdd", "vbp", "pdb"),
    ("xkp2", "xkp", "vdd", "vbq", "pdb"),
    ("xkp3", "xkp3", "vdd", "vbz", "pdb"),
    ("xkp4", "xkp", "vdd", "vcp", "pdb"),
    ("xi1p", "xip", "vdd", "pdb", "pd"),
    ("xi2p", "xip", "vdd", "pdi", "pdb"),
    ("xsp", "xsp", "ib", "ibias", "pdi"),
    ("xmtd", "xmtd", "vdd", "tc", "vbp"),
    ("xt1p", "xt1p", "vdd", "t1d", "tc"),
    ("xt2p", "xtp", "vdd", "t2d", "t1d"),
    ("xt3p", "xtp", "vdd", "t3d", "t2d"),
    ("xt4p", "xtp", "vdd", "preb", "t3d"),
], {"rp": A, "gp": B, "vrefp": A, "vss": B, "vbp": A, "za": A, "gn": A, "vbq": A, "vbz": A,
    "vcp": A, "pdb": A, "pdi": A, "ib": A, "ibias": B, "tc": 0.2, "t1d": 0.15, "t2d": A, "t3d": A,
    "preb": A}, "vdd", BP_Y + 5.5, True)

bn.rise(TRACK)
bp.rise(TRACK)

# ==================================================================
# Couplers, bias capacitors and long resistors
# ==================================================================
# QFG gate qp2 on the left column, qp1 on the right one
xca2, xca1 = Cap("xcab", 16.5, 75.0), Cap("xcab", 34.5, 75.0)
xcb2, xcb1 = Cap("xcab", 16.5, 92.0), Cap("xcab", 34.5, 92.0)
xcrn, xcrp = Cap("xcr", 17.0, 3.0), Cap("xcr", 17.0, 31.0)
xct = Cap("xct", 17.0, 59.0)

xrref = Res("xrref", 2.0, 3.0)
xrp = Res("xrp", 3.6, -27.0)           # 30 um below the column, so its top end stays at 113 um
xrsb = Res("xrsb", 5.2, 3.0)
xrrt = Res("xrrt", 6.8, 3.0)
xrzg = Res("xrzg", 8.4, 3.0)
xrz2 = Res("xrz2", 13.6, 36.0)
xrz1 = Res("xrz1", 13.6, 47.0)
xrt1, xrt2 = Res("xrt", 51.2, 30.0), Res("xrt", 52.8, 30.0)
xrs1, xrs2 = Res("xrs12", 54.4, 66.0), Res("xrs12", 56.0, 66.0)

# ==================================================================
# Gate resistors, precharge switches, QFG replica
# ==================================================================
# Both first segments sit at the bottom, next to the couplers; the rest
# of each string follows in its own group above them.
BAND_Y, BAND_PITCH = 141.0, 1.4
ORDER = ["xrz1a", "xrz2a"] + ["xrz1" + c for c in "bcdefghij"] + ["xrz2" + c for c in "bcdefghij"]
band = [Res("xrz", 3.0, BAND_Y + BAND_PITCH * k + 0.5, across=True) for k in range(len(ORDER))]
pc = Row(14.5, 117.0, [
    ("xpc1", "xpc", 1, "vbz", "qp1", "preb"),
    ("xpc2", "xpc", 1, "vbz", "qp2", "preb"),
    ("xmpz", "xmpz", 1, "vdd", "vbz", "zr"),
], {"vdd": "rail", "vbz": [0.25], "qp1": [0.75], "qp2": [0.75]}, {"preb": 12.0, "zr": 12.7},
    gap=2.0, width=0.24, rail_y=115.5)

# ==================================================================
# Taps, wells and rails
# ==================================================================
def strip(kind, x1, x2, y):
    """A tap strip 1 um high centred on y."""
    place(kind, x1, y - 0.5, {"w": "%.3fu" % (x2 - x1), "l": "1u"})


for row, kind, y in ((r1, "ntap1", R1_Y - 1.5), (r2, "ntap1", R2_Y - 1.5), (r3, "ntap1", R3_Y - 1.5),
                     (r4, "ptap1", R4_Y - 1.5), (r5, "ptap1", R5_Y - 1.5), (bn, "ptap1", BN_Y - 1.5),
                     (pc, "ntap1", 115.5)):
    strip(kind, row.x1 - 0.5, row.x2 + 0.5, y)
    if kind == "ntap1":
        box("nwell", row.x1 - 1.2, y - 1.12, row.x2 + 1.2, row.top + 0.62)

# Upper bank: the vdd well, and the own wells of xmrp (rp) and xmfp (vrefp)
first = bp.devs["xmsp"]
strip("ntap1", first.x1 - 0.5, bp.x2 + 0.5, BP_Y + 5.5)
box("nwell", first.x1 - 1.2, BP_Y - 0.62, bp.x2 + 1.2, BP_Y + 6.62)
for name in ("xmrp", "xmfp"):
    m = bp.devs[name]
    place("ntap1", m.x1 - 2.0, m.y1, {"w": "1u", "l": "%gu" % (m.y2 - m.y1)})
    box("m1", m.x1 - 1.5, m.y1 + 1.0, m.strips[0], m.y1 + 1.4)
    box("nwell", m.x1 - 2.62, m.y1 - 0.62, m.x2 + 0.62, m.y2 + 0.62)

# Gate resistors over one well at vdd, tied along their top
BAND_TOP = BAND_Y + BAND_PITCH * len(ORDER) + 1.0
strip("ntap1", 3.0, 173.0, BAND_TOP)
box("nwell", 0.4, BAND_Y - 1.1, 175.6, BAND_TOP + 1.12)

# Supply rails
for y, x1, x2 in ((R4_Y - 1.5, VSS_X - 0.5, r4.x2 + 0.5), (R5_Y - 1.5, VSS_X - 0.5, r5.x2 + 0.5),
                  (BN_Y - 1.5, VSS_X - 0.5, bn.x2 + 0.5)):
    box("m1", x1, y - 0.42, x2, y + 0.42, "vss")
    rail(x1, x2, y, "vss")
    via(2, VSS_X, y, "vss", nx=2)
for y, x1, strip_ends in ((R1_Y - 1.5, r1.x1 - 0.5, (r1.x1 - 0.5, r1.x2 + 0.5)),
                          (R2_Y - 1.5, 55.0, (r2.x1 - 0.5, r2.x2 + 0.5)),
                          (BP_Y + 5.5, first.x1 - 0.5, (first.x1 - 0.5, bp.x2 + 0.5)),
                          (BAND_TOP, 3.0, (3.0, 173.0))):
    rail(x1, VDD_X, y, "vdd", strip_ends)
    via(2, VDD_X, y, "vdd", nx=2)
rail(pc.x1 - 0.5, pc.x2 + 0.5, 115.5, "vdd")
hline("m2", VDD_LEFT_X - 0.3, pc.x1, 115.5, 0.6, "vdd")
via(2, VDD_LEFT_X, 115.5, "vdd", nx=2)
via(2, VDD_LEFT_X, BAND_TOP, "vdd", nx=2)
rail(r3.x1 - 0.5, r3.x2 + 0.5, R3_Y - 1.5, "tp")
vline("m3", VSS_X, 1.0, 130.0, 1.0, "vss")
vline("m3", VDD_X, BP_Y + 5.0, BAND_TOP + 0.5, 1.0, "vdd")
vline("m3", VDD_LEFT_X, 73.0, BAND_TOP + 0.5, 1.0, "vdd")

# ==================================================================
# Core wiring
# ==================================================================
# folding nodes and cascode drains
for x in (88.0, 92.0):
    drop("fp1", x, [r4.y_of("fp1")] + [t[2] for t in r2.track["fp1"]] + [t[2] for t in r1.track["fp1"]], 0.5)
for x in (100.0, 103.5):
    drop("fp2", x, [r4.y_of("fp2")] + [t[2] for t in r2.track["fp2"]] + [t[2] for t in r1.track["fp2"]], 0.5)
drop("d1", 80.0, [t[2] for t in r5.track["d1"]] + [r5.y_of("d1", "gate")] + [t[2] for t in r2.track["d1"]], 0.5)
drop("d1", 84.0, [r5.y_of("d1", "gate")] + [t[2] for t in r2.track["d1"]], 0.5)

# output, two wide lines for the slewing current
for x in (108.5, 111.5):
    for k in (2, 3):
        r5.reach("out", x + 0.5, k)
    drop("out", x, [r5.y_of("out", 2), r5.y_of("out", 3)] + [t[2] for t in r2.track["out"]], 1.0, vias=2)

# bottom folding nodes: pairs, mirror, clamps and booster gates
drop("fn1", 67.5, [t[2] for t in r5.track["fn1"]] + [t[2] for t in r3.track["fn1"]], ends=[100.0])
drop("fn2", 86.0, [t[2] for t in r5.track["fn2"]] + [t[2] for t in r3.track["fn2"]], ends=[99.3])
for net, x, k, jy in (("fn1", 121.0, 0, 100.0), ("fn2", 124.7, 0, 99.3)):
    drop(net, x, [r2.y_of(net)], ends=[jy])
jog("fn1", 100.0, 67.5, 121.0)
jog("fn2", 99.3, 86.0, 124.7)
for net, dev in (("fn1", "xmr1"), ("fn2", "xmr2")):
    gx, gy = r5.gpin[dev]
    r5.reach(net, gx, 1)
    drop(net, gx, [r5.y_of(net, 1), gy])

# tails
r4.reach("tn", 106.0)
r5.reach("tn", 106.0)
drop("tn", 106.0, [r5.y_of("tn"), r4.y_of("tn")])
drop("tp", 143.0, [t[2] for t in r1.track["tp"]], ends=[100.7])
drop("tp", 60.5, [R3_Y - 1.5], ends=[100.7])
jog("tp", 100.7, 60.5, 143.0)

# inputs
drop("inp", 78.0, [r4.y_of("inp", "gate"), r3.y_of("inp", "gate")], ends=[95.0])
r4.reach("inn", 75.0, "gate")
drop("inn", 75.0, [r4.y_of("inn", "gate"), r3.y_of("inn", "gate")], ends=[95.7])

# booster outputs, replica and local gate ties
r5.reach("vcn1", 63.0, "gate")
drop("vcn1", 63.0, [r5.y_of("vcn1"), r5.y_of("vcn1", "gate")])
drop("vcn2", 101.0, [r5.y_of("vcn2"), r5.y_of("vcn2", "gate")])
r5.reach("za", 129.55, "gate")
drop("za", 129.55, [r5.y_of("za"), r5.y_of("za", "gate")])
r5.reach("zg", 131.83, "gate")
drop("zg", 131.83, [r5.y_of("zg"), r5.y_of("zg", "gate")])
drop("vss", 123.0, [r2.y_of("vss"), r2.y_of("vss", "gate")])
drop("vbq", 138.03, [r1.y_of("vbq"), r1.y_of("vbq", "gate")])
gx, gy = r2.gpin["xmpc"]
drop("xp", gx, [r2.y_of("xp"), gy], ends=[113.3])

# ==================================================================
# Bias lines to the core
# ==================================================================
reaches = {
    "vss":  [(r2, "gate")],
    "vbn":  [(r5, "gate")],
    "za":   [(r5, "gate")],
    "zg":   [(r5, "gate")],
    "zr":   [(r5, 0)],
    "vcn1": [(r5, "gate"), (r2, 0)],
    "vcn2": [(r5, "gate"), (r2, 0)],
    "vcs":  [(r4, "gate")],
    "vrefn": [(r4, "gate")],
    "vrefp": [(r3, "gate")],
    "vcp":  [(r2, "gate")],
    "vbp":  [(r2, "gate"), (r1, "gate")],
    "vbq":  [(r1, "gate")],
}
for net, x in BUS_X.items():
    ys = [row.reach(net, x + 0.25, k) for row, k in reaches[net]]
    drop(net, x, ys)
    vline("m3", x, TRACK[net] - 0.2, max(ys), 0.3, net)
    via(3, x, TRACK[net], net)
    channel.setdefault(net, []).append(x)

# ==================================================================
# Left column: bias resistors and capacitors, replica set-back
# ==================================================================
for res, net, end in ((xrref, "gp", 0), (xrp, "vcp", 0), (xrsb, "vcs", 0), (xrrt, "rn", 0),
                      (xrrt, "rp", 1), (xrzg, "zg", 1)):
    x, y = res.end(end)
    stack(x, y, 1, 3, net)
    vline("m3", x, min(y, TRACK[net]), max(y, TRACK[net]), 0.3, net)
    via(3, x, TRACK[net], net)
    channel.setdefault(net, []).append(x)

# vss along the bottom edge: resistor ends and the MIM bottom plates
x, y = xrzg.end(0)
via(1, x, y, "vss")
vline("m2", x, 1.0, y, 0.3, "vss")
hline("m2", x - 0.15, VSS_X, 1.2, 0.4, "vss")
box("m5", xcrn.plate.left, 0.8, xcrn.plate.left + 0.8, xct.plate.top, "vss")
stack(xcrn.plate.left + 0.4, 1.2, 2, 5, "vss")
via(2, VSS_X, 1.2, "vss", nx=2)
x, y = xrref.end(1)
via(1, x, y, "vss")
hline("m2", x - 0.2, VSS_X, y, 0.3, "vss")
via(2, VSS_X, y, "vss")
for res in (xrt1, xrt2):
    x, y = res.end(0)
    via(1, x, y, "vss")
    hline("m2", x - 0.2, VSS_X, y, 0.3, "vss")
via(2, VSS_X, xrt1.end(0)[1], "vss")

# vdd ends
x, y = xrsb.end(1)
via(1, x, y, "vdd")
hline("m2", x - 0.2, VDD_LEFT_X, y, 0.3, "vdd")
via(2, VDD_LEFT_X, y, "vdd")
(x1, y1), (x2, y2) = xrs1.end(1), xrs2.end(1)
via(1, x1, y1, "vdd")
via(1, x2, y2, "vdd")
hline("m2", x1 - 0.2, x2 + 0.2, y1, 0.3, "vdd")
hline("m2", 55.45, r2.x1, R2_Y - 1.5, 0.6, "vdd")
drop("vdd", 55.45, [R2_Y - 1.5, y1])

# xp from the top of xrp to the cascode replica
x, y = xrp.end(1)
stack(x, y, 1, 3, "xp")
jog("xp", 113.3, x, r2.gpin["xmpc"][0])
vline("m3", x, y - 0.2, 113.5, 0.3, "xp")

# bypass and timer capacitors, top plates out to one side of each
for cap, net in ((xcrn, "vrefn"), (xcrp, "vrefp"), (xct, "tc")):
    ty = TRACK[net] if cap is xcrn else (cap.y1 + cap.y2) / 2
    hline("tm1", cap.x2 - 1.0, cap.plate.right + 2.6, ty, 1.64, net)
    tx = cap.plate.right + 1.8
    topvia(tx, ty, net)
    stack(tx, ty, 3, 5, net)
    vline("m3", tx, TRACK[net] - 0.2, ty + 0.2, 0.3, net)
    via(3, tx, TRACK[net], net)
    channel.setdefault(net, []).append(tx)

# set-back string xrz1 (vbz to zm) and xrz2 (zm to zr)
box("m1", 13.9, xrz2.end(1)[1], 14.4, xrz1.end(0)[1], "zm")
x, y = xrz1.end(1)
via(1, x, y, "vbz")
hline("m2", LEFT_BUS["vbz"], x + 0.2, y, 0.3, "vbz")
via(2, LEFT_BUS["vbz"], y, "vbz")
x, y = xrz2.end(0)
via(1, x, y, "zr")
hline("m2", LEFT_BUS["zr"], x + 0.2, y, 0.3, "zr")
via(2, LEFT_BUS["zr"], y, "zr")

# left bus: replica gate, precharge gate and vbz up to the gate resistors
BAND = [BAND_Y + BAND_PITCH * k + 0.25 for k in range(len(ORDER))]
pc.reach("vbz", LEFT_BUS["vbz"])
pc.reach("preb", LEFT_BUS["preb"], "gate")
pc.reach("zr", LEFT_BUS["zr"], "gate")
tops = {"vbz": BAND[10], "preb": pc.y_of("preb", "gate"), "zr": pc.y_of("zr", "gate")}
for net, x in LEFT_BUS.items():
    vline("m3", x, TRACK[net] - 0.2, tops[net] + 0.2, 0.3, net)
    via(3, x, TRACK[net], net)
    channel.setdefault(net, []).append(x)
    if net != "vbz":
        via(2, x, tops[net], net)
via(2, LEFT_BUS["vbz"], pc.y_of("vbz"), "vbz")

# ==================================================================
# Gate resistor strings
# ==================================================================
def bridge(k1, k2, end):
    a, b = band[k1].heads[end], band[k2].heads[end]
    box("m1", a.left, a.center().y, a.right, b.center().y)


for k1, k2, end in ((2, 3, 0), (3, 4, 1), (4, 5, 0), (5, 6, 1), (6, 7, 0), (7, 8, 1), (8, 9, 0), (9, 10, 1),
                    (11, 12, 0), (12, 13, 1), (13, 14, 0), (14, 15, 1), (15, 16, 0), (16, 17, 1),
                    (17, 18, 0), (18, 19, 1)):
    bridge(k1, k2, end)

# xrz1a to xrz1b around the head of xrz2a, on Metal1
a, b = band[0].heads[1], band[2].heads[1]
box("m1", a.left, a.center().y - 0.15, a.right + 0.9, a.center().y + 0.15)
box("m1", a.right + 0.6, a.center().y - 0.15, a.right + 0.9, b.center().y + 0.15)
box("m1", b.left, b.center().y - 0.15, a.right + 0.9, b.center().y + 0.15)

# xrz2a to xrz2b on Metal3 over the first group
(xa, ya), (xb, yb) = band[1].end(1), band[11].end(1)
stack(xa, ya, 1, 3)
stack(xb, yb, 1, 3)
vline("m3", xa, ya, yb, 0.3)

# both string ends at vbz
(xa, ya), (xb, yb) = band[10].end(0), band[19].end(0)
via(1, xa, ya, "vbz")
via(1, xb, yb, "vbz")
vline("m2", xa, ya, yb, 0.3, "vbz")
hline("m2", xa, LEFT_BUS["vbz"], ya, 0.3, "vbz")
via(2, LEFT_BUS["vbz"], ya, "vbz")

# ==================================================================
# Quasi-floating gates
# ==================================================================
# Each gate joins its two couplers' top plates on a TopMetal1 strip, which
# is the lowest-capacitance layer here, and leaves the strip only at its ends.
for net, x, caps, y_top in (("qp2", 31.6, (xca2, xcb2), 137.6), ("qp1", 49.6, (xca1, xcb1), 139.3)):
    box("tm1", x - 1.0, caps[0].y1 + 0.48, x + 1.0, y_top, net)

# qp2: precharge switch, QFG device, first gate resistor
pc.reach("qp2", 31.6)
stack(31.6, pc.y_of("qp2"), 2, 5, "qp2")
topvia(31.6, pc.y_of("qp2"), "qp2")
gx, gy = r2.gpin["xmq2"]
hline("m5", 31.6, gx + 0.2, pc.y_of("qp2"), 0.4, "qp2")
vline("m5", gx, gy, pc.y_of("qp2"), 0.4, "qp2")
stack(gx, gy, 2, 5, "qp2")
via(1, gx, gy, "qp2")                                   # QFG gate via, xmq2
topvia(31.6, 136.8, "qp2")
hline("m5", 0.8, 31.6, 136.8, 0.4, "qp2")
x, y = band[1].end(0)
vline("m5", 1.0, 136.8, y, 0.4, "qp2")
box("m1", 0.8, y - 0.15, x, y + 0.15, "qp2")
stack(1.0, y, 1, 5, "qp2")

# qp1: QFG device, precharge switch, first gate resistor
gx, gy = r2.gpin["xmq1"]
hline("tm1", 49.6, gx + 0.82, gy, 1.64, "qp1")
topvia(gx, gy, "qp1")
stack(gx, gy, 2, 5, "qp1")
via(1, gx, gy, "qp1")                                   # QFG gate via, xmq1
x = pc.track["qp1"][0][0] + 0.25
pc.reach("qp1", x - 0.4)
drop("qp1", x, [pc.y_of("qp1")], ends=[131.5], bare=("m2",))
jog("qp1", 131.5, x, 49.6)
via(4, 49.6, 131.5, "qp1")
topvia(49.6, 131.5, "qp1")
topvia(49.6, 138.5, "qp1")
x, y = band[0].end(0)
hline("m5", x, 49.6, 138.5, 0.4, "qp1")
vline("m5", x, 138.5, y, 0.4, "qp1")
stack(x, y, 1, 5, "qp1")

# coupler bottom plates to the sense nodes
for cap, net, row, tx in ((xca2, "s1", r4, 32.9), (xcb2, "t1", r3, 32.9), (xca1, "s2", r4, 50.35), (xcb1, "t2", r3, 50.35)):
    ty = cap.y1 + 1.1
    box("m5", cap.plate.right - 0.5, ty - 0.3, tx + 0.2, ty + 0.3, net)
    stack(tx, ty, 2, 5, net)
    drop(net, tx, [row.reach(net, tx - 0.3), ty])
for res, net, row, end in ((xrt1, "t1", r3, 1), (xrt2, "t2", r3, 1), (xrs1, "s1", r4, 0), (xrs2, "s2", r4, 0)):
    x, y = res.end(end)
    via(1, x, y, net)
    drop(net, x, [y, row.y_of(net)])

# ==================================================================
# Channel tracks, pins
# ==================================================================
channel["vss"].append(VSS_X)
via(3, VSS_X, TRACK["vss"], "vss")
channel["vdd"].append(VDD_X)
via(3, VDD_X, TRACK["vdd"], "vdd")
vline("m3", VDD_X, TRACK["vdd"] - 0.3, BP_Y + 5.5, 1.0, "vdd")
EDGE = VDD_X + 2.0
for net in ("ibias", "pd"):
    channel[net].append(EDGE)
for net, xs in channel.items():
    hline("m4", min(xs) - 0.3, max(xs) + 0.3, TRACK[net], 0.3, net)

for net, x, y, width in (("out", 108.5, 94.0, 1.0), ("inp", 78.0, 95.0, 0.3), ("inn", 75.0, 95.7, 0.3)):
    hline("m4", x - 0.2, EDGE + 0.3, y, width, net)
    if net == "out":
        via(3, 111.5, y, net, nx=2)
        via(3, x, y, net, nx=2)
    else:
        via(3, x, y, net)
    label("m4", net, EDGE, y)
for net in ("ibias", "pd"):
    label("m4", net, EDGE, TRACK[net])
label("m3", "vdd", VDD_X, 150.0)
label("m3", "vss", VSS_X, 2.0)

area = top.dbbox()
box("tgo", area.left - 0.5, area.bottom - 0.5, area.right + 0.5, area.top + 0.5)
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/pecfa.gds")
