# ---------------------------------------------------------------------------
# figlin_int1.py : layout of the first transconductor and integrator
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Kit layers (sky130A)
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
}
LABELS = {"met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16))}

GRID        = 0.005
DROP_WIDTH  = 0.4
BUS_WIDTH   = 0.5
BUS_PITCH   = 0.9
TRUNK_PITCH = 1.2
TRUNK_WIDTH = 0.6
TAB_WIDTH   = 1.0
PORTS       = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "FP", "FN", "CMO", "CMI", "ISNK", "ISRC", "PDB"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, half=0.2):
        text_layer, pin_layer = (self.layout.layer(*number) for number in LABELS[layer])
        self.top.shapes(text_layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.top.shapes(pin_layer).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def cuts(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + n * pitch) for n in range(count)]


class Pin:
    def __init__(self, net, x, y, way, layer="met2"):
        self.net, self.x, self.y, self.way, self.layer = net, snap(x), snap(y), way, layer


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Every MOS has its width along x and its length along y, the source strip
# below the gate, the drain strip above it, and its gate contacted on the right.
def mos(sheet, kind, x, w, l, source, gate, drain):
    implant = "psdm" if kind == "p" else "nsdm"
    sheet.box("diff", x, -0.29, x + w, l + 0.29)
    sheet.box(implant, x - 0.125, -0.415, x + w + 0.125, l + 0.415)
    sheet.box("poly", x - 0.13, 0, x + w + 0.55, l)

    # gate contact column
    sheet.box("npc", x + w + 0.2, 0, x + w + 0.57, l)
    gate_licons = cuts(0.1, l - 0.1, 0.17, 0.34)
    for y in gate_licons:
        sheet.square("licon", x + w + 0.385, y, 0.17)
    sheet.box("li", x + w + 0.3, 0.02, x + w + 0.47, l - 0.02)
    for y in cuts(0.1, l - 0.1, 0.17, 0.36):
        sheet.square("mcon", x + w + 0.385, y, 0.17)
    sheet.box("met1", x + w + 0.24, 0.04, x + w + 0.53, l - 0.04)

    # source and drain strips
    middle = x + w / 2
    for low, high, sign in ((-0.235, -0.065, -1), (l + 0.065, l + 0.235, 1)):
        xs = cuts(x + 0.06, x + w - 0.06, 0.17, 0.34)
        for cx in xs:
            sheet.square("licon", cx, (low + high) / 2, 0.17)
        outer = low - 0.15 if sign < 0 else high + 0.15
        sheet.box("li", xs[0] - 0.165, outer, xs[-1] + 0.165, low if sign > 0 else high)
        for cx in cuts(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.36):
            sheet.square("mcon", cx, (low + high) / 2, 0.17)
        edge = -0.035 if sign < 0 else l + 0.035
        sheet.box("met1", min(x, middle - 0.2) - 0.1, edge, max(x + w, middle + 0.2) + 0.1, edge + sign * 0.9)
    return [Pin(source, middle, -0.585, "down"), Pin(drain, middle, l + 0.585, "up"), Pin(gate, x + w + 0.385, max(l - 0.35, l / 2), "up")], x + w + 0.57


def tap(sheet, kind, x, net, height):
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box("tap", x, -0.29, x + 0.8, height + 0.29)
    sheet.box(implant, x - 0.125, -0.415, x + 0.925, height + 0.415)
    for y in cuts(-0.17, height + 0.17, 0.17, 0.34):
        sheet.square("licon", x + 0.4, y, 0.17)
    sheet.box("li", x + 0.235, -0.25, x + 0.565, height + 0.25)
    for y in cuts(-0.17, height + 0.17, 0.17, 0.36):
        sheet.square("mcon", x + 0.4, y, 0.17)
    sheet.box("met1", x + 0.1, -0.9, x + 0.7, height + 0.26)
    return [Pin(net, x + 0.4, -0.585, "down")], x + 0.8


# res_high_po folded into runs, with the kit's 2 um heads at both ends. Magic
# counts each corner square of a fold as half a square, so a fold adds one
# pitch to the extracted length.
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_SPACE  = 0.65
HEAD       = 2.0
HEAD_PITCH = 0.71


def resistor(sheet, x, width, run, runs):
    half = width / 2
    pitch = width + RES_SPACE
    for layer in ("poly", "polyres"):
        for n in range(runs):
            sheet.box(layer, x + n * pitch - half, 0, x + n * pitch + half, run)
        for n in range(runs - 1):
            low, high = (run, run + width) if n % 2 == 0 else (-width, 0)
            sheet.box(layer, x + n * pitch - half, low, x + (n + 1) * pitch + half, high)

    # heads, one 0.19 x 2 um contact column per 0.71 um of width as in the kit's cells
    end = x + (runs - 1) * pitch
    ends = [(x, -HEAD, 0), (end, run, run + HEAD) if runs % 2 else (end, -HEAD, 0)]
    columns = max(1, int((width + 0.1) / HEAD_PITCH))
    metal = max(half, 0.2)
    for cx, low, high in ends:
        sheet.box("poly", cx - half, low - 0.08, cx + half, high + 0.08)
        for n in range(columns):
            offset = (n - (columns - 1) / 2) * HEAD_PITCH
            sheet.box("licon", cx + offset - 0.095, low, cx + offset + 0.095, high)
        sheet.box("li", cx - half, low - 0.08, cx + half, high + 0.08)
        for mx in cuts(cx - half, cx + half, 0.17, 0.36):
            for y in cuts(low, high, 0.17, 0.36):
                sheet.square("mcon", mx, y, 0.17)
        sheet.box("met1", cx - metal, low - 0.05, cx + metal, high + 0.05)
    return [(snap(cx), snap((low + high) / 2)) for cx, low, high in ends]


def resistor_bank(sheet, x, width, parts):
    """parts: (net_a, net_b, runs, length), net_a at the bottom of the first run.
    A part of length None is a dummy whose runs are as tall as the tallest part's."""
    if width not in RES_WIDTHS:
        raise SystemExit(f"res_high_po has no {width} um width")
    pitch = width + RES_SPACE
    runs_of = {n: snap((length - (runs - 1) * pitch) / runs) for n, (*_, runs, length) in enumerate(parts) if length}
    tallest = max(runs_of.values())
    pins, start, low, high = [], x, 0.0, tallest
    for n, (net_a, net_b, runs, length) in enumerate(parts):
        run = runs_of.get(n, tallest)
        first, last = resistor(sheet, x, width, run, runs)
        pins += [Pin(net_a, *first, "down"), Pin(net_b, *last, "up" if runs % 2 else "down")]
        low = min(low, -HEAD - 0.08, -width if runs > 2 else 0)
        high = max(high, run + (HEAD + 0.08 if runs % 2 else 0), run + width if runs > 1 else 0)
        x += runs * pitch + 0.5
    x -= RES_SPACE + 0.5
    left, right = start - width / 2, x - width / 2

    # implants around the whole bank
    for layer, side, end in (("rpm", 0.46, 0.2), ("psdm", 0.11, 0.11), ("npc", 0.095, 0.095)):
        sheet.box(layer, left - side, low - end, right + side, high + end)
    return pins, right + 0.46


# cap_mim_m3_1 with both plates brought out on met4 tabs
def mim(sheet, x, size, top_net, bottom_net, way):
    sheet.box("met3", x - 0.5, -0.5, x + size + 3.0, size + 0.5)
    sheet.box("capm", x, 0, x + size, size)
    sheet.box("met4", x + 0.3, 0.3, x + size - 0.3, size - 0.3)
    for cx in cuts(x + 0.6, x + size - 0.6, 0.2, 2.0):
        for cy in cuts(0.6, size - 0.6, 0.2, 2.0):
            sheet.square("via3", cx, cy, 0.2)
    sheet.box("met4", x + size + 1.4, 0.3, x + size + 2.6, size - 0.3)
    for cy in cuts(0.6, size - 0.6, 0.2, 1.0):
        sheet.square("via3", x + size + 2.0, cy, 0.2)
    edge = size - 0.3 if way == "up" else 0.3
    return [Pin(top_net, x + size / 2, edge, way, "met4"), Pin(bottom_net, x + size + 2.0, edge, way, "met4")], x + size + 3.0


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# A row is drawn at y = 0 and moved into place afterwards. Each entry is one
# device, a tap or a gap; wells are gathered by name and drawn at the end.
def unit(kind, w, l, source, gate, drain, well=None):
    return ("mos", kind, w, l, source, gate, drain, well)


def draw_row(sheet, entries, x=0.0, spacing=1.2):
    pins, wells = [], {}
    height = max([entry[3] for entry in entries if entry[0] == "mos"], default=0)
    for entry in entries:
        if entry[0] == "gap":
            x += entry[1]
            continue
        start = x
        if entry[0] == "mos":
            _, kind, w, l, source, gate, drain, well = entry
            found, x = mos(sheet, kind, x, w, l, source, gate, drain)
            extent = (start, -0.29, start + w, l + 0.29)
        elif entry[0] == "tap":
            _, kind, net, well = entry
            found, x = tap(sheet, kind, x, net, height)
            extent = (start, -0.29, x, height + 0.29)
        elif entry[0] == "res":
            found, x = resistor_bank(sheet, x, entry[1], entry[2])
            well, extent = None, None
        elif entry[0] == "mim":
            _, size, top_net, bottom_net, way = entry
            found, x = mim(sheet, x, size, top_net, bottom_net, way)
            well, extent = None, None
        pins += found
        if well:
            box = wells.setdefault(well, list(extent))
            box[:] = [min(box[0], extent[0]), min(box[1], extent[1]), max(box[2], extent[2]), max(box[3], extent[3])]
        x += spacing
    return pins, wells


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
def dummy(kind, w, l, net, well=None):
    return unit(kind, w, l, net, net, net, well)


def tapped(kind, net, well, devices, every=8.0):
    """Tap columns between the devices, so that no diffusion lies 15 um from a tap."""
    tap_entry = ("tap", kind, net, well)
    entries, width = [tap_entry], 0.0
    for device in devices:
        entries.append(device)
        if device[0] == "mos":
            width += device[2]
            if width >= every or device is devices[-1]:
                entries.append(tap_entry)
                width = 0.0
    return entries


def floorplan():
    rows = []

    # folding sinks, 8 fingers a side around the mirror input, then the divider
    # units with dummies in 4 runs
    sink_p = unit("n", 11, 20, "SKP", "ISRC", "FP")
    sink_n = unit("n", 11, 20, "SKN", "ISRC", "FN")
    half = [sink_p, sink_n, sink_n, sink_p, sink_p, sink_n, sink_n, sink_p]
    rows.append([*tapped("p", "VSS", None, [dummy("n", 11, 20, "VSS"), *half, unit("n", 8, 20, "SRCS", "ISRC", "ISRC"),
                                            *half, dummy("n", 11, 20, "VSS")]),
                 ("gap", 2.0),
                 ("res", 0.35, [("VSS", "VSS", 4, 74), ("INP", "DIVP", 4, 74), ("DIVP", "DIVM", 4, 74),
                                ("DIVM", "DIVN", 4, 74), ("DIVN", "INN", 4, 74), ("VSS", "VSS", 4, 74)])])

    # cascodes, their replica and its power-down hold, the CMFB NMOS, and the
    # bias resistor strings
    cas_p = unit("n", 10, 8, "FP", "VCAS", "OUTN")
    cas_n = unit("n", 10, 8, "FN", "VCAS", "OUTP")
    rows.append([*tapped("p", "VSS", None, [
        dummy("n", 10, 8, "VSS"), cas_p, cas_n, cas_n, cas_p, cas_p, cas_n, cas_n, cas_p, dummy("n", 10, 8, "VSS"),
        unit("n", 6.3, 8, "CASS", "VCAS", "VCAS"), unit("n", 1, 1, "VCAS", "ISNK", "VDD"), unit("n", 2, 1, "VSS", "ISRC", "CASB"),
        unit("n", 1, 1, "VBC", "PDB", "VRB"), unit("n", 2, 10, "VSS", "VBC", "VBC"), unit("n", 2, 10, "VSS", "VBC", "DA"), unit("n", 2, 10, "VSS", "VBC", "DB"),
        unit("n", 1, 20, "DA", "OUTP", "CMX"), unit("n", 1, 20, "DA", "VREF", "CMY"),
        unit("n", 1, 20, "DB", "OUTN", "CMX"), unit("n", 1, 20, "DB", "VREF", "CMY"),
        unit("n", 2, 10, "VSS", "CMZ", "CMZ"), unit("n", 2, 10, "VSS", "CMZ", "CMO"),
        unit("n", 1, 4, "VSS", "OUTP", "WAKE"), unit("n", 1, 4, "VSS", "OUTN", "WAKE"),
        unit("n", 0.42, 4, "VSS", "WAKE", "CMI")]),
                 ("gap", 2.0),
                 ("res", 0.35, [("SRCS", "VSS", 19, 349), ("CASS", "CASB", 35, 650)])])

    # tail units in two rows around the diode and the auxiliary tail, then the
    # CMFB PMOS and the load-gate hold, all in VDD wells
    tail = lambda drain, gate="ISNK": unit("p", 20, 8, "VDD", gate, drain, "VDD")
    spare = dummy("p", 20, 8, "VDD", "VDD")
    rows.append(tapped("n", "VDD", "VDD", [spare, tail("SP"), tail("SP"), tail("SA"), tail("VCAS", "REFG"), tail("SP"), tail("SP"), spare,
                                           unit("p", 1, 8, "VDD", "ISNK", "WAKE", "VDD"), unit("p", 1, 0.5, "VDD", "PDB", "CMI", "VDD")]))
    rows.append(tapped("n", "VDD", "VDD", [spare, tail("SP"), tail("SP"), spare, tail("ISNK"), tail("SP"), tail("SP"), spare,
                                           unit("p", 10, 10, "VDD", "CMX", "CMX", "VDD"), unit("p", 10, 10, "VDD", "CMY", "CMY", "VDD"),
                                           unit("p", 5, 10, "VDD", "CMX", "CMO", "VDD"), unit("p", 5, 10, "VDD", "CMY", "CMZ", "VDD")]))

    # input pairs: primary and auxiliary units in one common-centroid array
    # The auxiliary column has its own well, so the primary well is split in
    # two, each half with its own taps.
    pp = unit("p", 10, 20, "SP", "DIVP", "FP", "SPL")
    pn = unit("p", 10, 20, "SP", "DIVN", "FN", "SPL")
    qp = unit("p", 10, 20, "SP", "DIVP", "FP", "SPR")
    qn = unit("p", 10, 20, "SP", "DIVN", "FN", "SPR")
    for left, right, aux in (((pp, pn, pp, pn), (qn, qp, qn, qp), unit("p", 10, 20, "SA", "INP", "FN", "SA")),
                             ((pn, pp, pn, pp), (qp, qn, qp, qn), unit("p", 10, 20, "SA", "INN", "FP", "SA"))):
        rows.append([*tapped("n", "SP", "SPL", [dummy("p", 10, 20, "SP", "SPL"), *left]), ("gap", 2.0),
                     *tapped("n", "SA", "SA", [aux]), ("gap", 2.0),
                     *tapped("n", "SP", "SPR", [*right, dummy("p", 10, 20, "SP", "SPR")])])

    # mirror gate filter, 2 MOhm in two halves, beside the lower input row
    rows[-2] += [("gap", 2.0), ("res", 0.35, [("ISNK", "REFM", 56, 1000), ("REFM", "REFG", 56, 1000)])]

    # common-mode reference divider beside the upper input row, its two load
    # halves either side of the lower arm and dummies at both ends
    rows[-1] += [("gap", 2.0), ("res", 0.35, [("VSS", "VSS", 1, None), ("LDP", "VREF", 41, 770), ("VREF", "VRB", 21, 385),
                                              ("LDN", "VREF", 41, 770), ("VSS", "VSS", 1, None)])]

    # loads, four rows of 8 fingers of 15 um a side in wells tied to LDP and LDN
    for _ in range(4):
        rows.append([*tapped("n", "LDP", "LDP", [unit("p", 15, 3.5, "LDP", "CMI", "OUTP", "LDP")] * 8), ("gap", 3.0),
                     *tapped("n", "LDN", "LDN", [unit("p", 15, 3.5, "LDN", "CMI", "OUTN", "LDN")] * 8)])

    # C1 as interleaved antiparallel halves, the CMFB Miller capacitors, and
    # the sink and load degeneration resistors as one matched group
    # Each dummy is a single run, which is all that the outer runs of SKP and
    # LDN need as a neighbour, to keep the group narrow.
    rows.append([("mim", 50, "OUTP", "OUTN", "up"), ("mim", 50, "OUTN", "OUTP", "up"),
                 ("mim", 50, "OUTP", "OUTN", "up"), ("mim", 50, "OUTN", "OUTP", "up"), ("mim", 22, "OUTP", "CMO", "up"),
                 ("res", 2.85, [("VSS", "VSS", 1, None), ("SKP", "VSS", 5, 278), ("SKN", "VSS", 5, 278),
                                ("LDP", "VDD", 5, 278), ("LDN", "VDD", 5, 278), ("VSS", "VSS", 1, None)])])
    rows.append([("mim", 50, "OUTN", "OUTP", "down"), ("mim", 50, "OUTP", "OUTN", "down"),
                 ("mim", 50, "OUTN", "OUTP", "down"), ("mim", 50, "OUTP", "OUTN", "down"), ("mim", 22, "OUTN", "CMO", "down")])
    return rows


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
def draw(name="figlin_int1"):
    sheet = Sheet(name)
    nets = sorted({pin for row in floorplan() for entry in row for pin in _nets(entry)})
    x0 = snap(len(nets) * TRUNK_PITCH + 2.0)
    spacings = {"mim": 2.5}

    # rows, each drawn on its own sheet and moved up past the channel below
    placed, y, below = [], 0.0, []
    for entries in floorplan():
        row = Sheet("row")
        kind = entries[0][0]
        pins, wells = draw_row(row, entries, x0, spacings.get(kind, 1.2))
        box = row.top.dbbox()
        down = sorted({pin.net for pin in pins if pin.way == "down"})
        margin = 2.5 if kind == "mim" or (placed and placed[-1][0] == "mim") else 1.0
        channel_low = y + margin
        lower = {net: snap(channel_low + n * BUS_PITCH) for n, net in enumerate(below)}
        upper = {net: snap(channel_low + (len(below) + n) * BUS_PITCH) for n, net in enumerate(down)}
        base = snap(channel_low + (len(below) + len(down)) * BUS_PITCH + margin - box.bottom)
        placed.append((kind, row, pins, wells, base, lower, upper))
        _paste(sheet, row, base)
        y = base + box.top
        below = sorted({pin.net for pin in pins if pin.way == "up"})
    placed.append(("end", None, [], {}, 0.0, {net: snap(y + 1.0 + n * BUS_PITCH) for n, net in enumerate(below)}, {}))

    # buses and drops
    buses = {}
    for number, (kind, row, pins, wells, base, lower, upper) in enumerate(placed):
        for pin in pins:
            if pin.way == "down":
                bus_y = upper[pin.net]
            else:
                bus_y = placed[number + 1][5][pin.net]
            buses.setdefault((pin.net, bus_y), []).append(pin.x)
            y_pin = base + pin.y
            if pin.layer == "met2":
                start = y_pin + (0.2 if pin.way == "down" else -0.2)
                sheet.box("met2", pin.x - DROP_WIDTH / 2, start, pin.x + DROP_WIDTH / 2, bus_y)
                sheet.box("met2", pin.x - DROP_WIDTH / 2, bus_y - 0.25, pin.x + DROP_WIDTH / 2, bus_y + 0.25)
                sheet.square("via1", pin.x, y_pin, 0.15)
                sheet.square("via2", pin.x, bus_y, 0.2)
            else:
                sheet.box("met4", pin.x - TAB_WIDTH / 2, y_pin, pin.x + TAB_WIDTH / 2, bus_y + (0.25 if pin.way == "up" else -0.25))
                for dx in (-0.2, 0.2):
                    sheet.square("via3", pin.x + dx, bus_y, 0.2)
        for well, (x1, y1, x2, y2) in wells.items():
            sheet.box("nwell", x1 - 0.4, base + y1 - 0.4, x2 + 0.4, base + y2 + 0.4)

    # trunks join the buses of one net on the left
    per_net = {}
    for net, bus_y in buses:
        per_net.setdefault(net, []).append(bus_y)
    for net, ys in per_net.items():
        if sum(len(buses[(net, y)]) for y in ys) < 2 and net not in PORTS:
            raise SystemExit(f"{net} has one pin only")
    trunk_x = {net: snap(1.0 + n * TRUNK_PITCH) for n, net in enumerate(nets)}
    for (net, bus_y), xs in buses.items():
        start = trunk_x[net] - TRUNK_WIDTH / 2 if len(per_net[net]) > 1 else min(xs) - 0.6
        sheet.box("met3", start, bus_y - BUS_WIDTH / 2, max(xs) + 0.6, bus_y + BUS_WIDTH / 2)
    for net, ys in per_net.items():
        if len(ys) > 1:
            x = trunk_x[net]
            sheet.box("met2", x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)
            for bus_y in ys:
                sheet.square("via2", x, bus_y, 0.2)

    # ports
    for net in PORTS:
        ys = per_net[net]
        if len(ys) > 1:
            sheet.label("met2", net, trunk_x[net], max(ys))
        else:
            xs = buses[(net, ys[0])]
            sheet.label("met3", net, min(xs), ys[0])
    return sheet


def _nets(entry):
    if entry[0] == "mos":
        return entry[4:7]
    if entry[0] == "tap":
        return (entry[2],)
    if entry[0] == "res":
        return [net for part in entry[2] for net in part[:2]]
    if entry[0] == "mim":
        return entry[2:4]
    return ()


def _paste(sheet, row, base):
    for key, index in row.index.items():
        region = db.Region(row.top.shapes(index))
        sheet.top.shapes(sheet.index[key]).insert(region.moved(0, int(round(base * 1000))))


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
# The PNG carries a text chunk saying that it is generated, since an image
# has no comment line of its own.
def picture(gds, png, pixels=900):
    import struct
    import zlib

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.zoom_fit()
    view.save_image(str(png), pixels, pixels)
    data = Path(png).read_bytes()
    text = b"Comment\0Generated by layout/figlin_int1.py from build/gds/figlin_int1.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    Path(png).write_bytes(data[:33] + chunk + data[33:])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
if __name__ == "__main__":
    arguments = sys.argv[1:]
    png = None
    if "--png" in arguments:
        at = arguments.index("--png")
        png = arguments[at + 1]
        del arguments[at:at + 2]
    target = Path(arguments[0] if arguments else "build/gds/figlin_int1.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    sheet = draw()
    sheet.layout.write(str(target))
    box = sheet.top.dbbox()
    print(f"{target}: {box.width():.1f} x {box.height():.1f} um")
    if png:
        picture(target, png)
        print(f"{png}: {Path(png).stat().st_size // 1024} kB")
