import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "opamp.gds")
NETLIST = os.path.join(ROOT, "cells", "opamp.spice")

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "met3_label": (70, 5),
}

# DEVICES
# One line a device of the netlist: drain, gate, source, bulk, model, total w, l, and the
# fingers drawn. The fingers may differ from nf where the matching needs an even count.
MOS = {
    "bias_ref":    ("IB", "IB", "VSS", "VSS", "nfet_01v8", 20, 1, 2),
    "tail":        ("tail", "IB", "VSS", "VSS", "nfet_01v8", 110, 1, 10),
    "pbias_sink":  ("pbias", "IB", "VSS", "VSS", "nfet_01v8", 10, 1, 1),
    "pcas_sink":   ("pcas", "IB", "VSS", "VSS", "nfet_01v8", 9, 1, 1),
    "pbias_diode": ("pbias", "pbias", "VDD", "VDD", "pfet_01v8", 4, 2.5, 1),
    "ncas_source": ("ncas", "pbias", "VDD", "VDD", "pfet_01v8", 4, 2.5, 1),
    "pcas_diode":  ("pcas", "pcas", "VDD", "VDD", "pfet_01v8_lvt", 1.6, 2, 1),
    "ncas_diode":  ("ncas", "ncas", "VSS", "VSS", "nfet_01v8", 0.85, 2.5, 1),
    "in_p":        ("foldp", "INP", "tail", "VSS", "nfet_01v8_lvt", 320, 0.5, 32),
    "in_n":        ("foldn", "INN", "tail", "VSS", "nfet_01v8_lvt", 320, 0.5, 32),
    "fold_p":      ("foldp", "pbias", "VDD", "VDD", "pfet_01v8", 44, 2.5, 10),
    "fold_n":      ("foldn", "pbias", "VDD", "VDD", "pfet_01v8", 44, 2.5, 10),
    "casp_p":      ("stage1", "pcas", "foldp", "VDD", "pfet_01v8_lvt", 40, 0.5, 4),
    "casp_n":      ("mirror", "pcas", "foldn", "VDD", "pfet_01v8_lvt", 40, 0.5, 4),
    "casn_n":      ("mirror", "ncas", "mirn", "VSS", "nfet_01v8", 40, 0.5, 4),
    "casn_p":      ("stage1", "ncas", "mirp", "VSS", "nfet_01v8", 40, 0.5, 4),
    "mir_n":       ("mirn", "mirror", "VSS", "VSS", "nfet_01v8_lvt", 24, 2.5, 2),
    "mir_p":       ("mirp", "mirror", "VSS", "VSS", "nfet_01v8_lvt", 24, 2.5, 2),
    "out_n":       ("OUT", "stage1", "VSS", "VSS", "nfet_01v8", 40, 0.5, 4),
    "out_p":       ("OUT", "pbias", "VDD", "VDD", "pfet_01v8", 88, 2.5, 22),
}
RES = {"null": ("stage1", "comp", "VSS", 1, 9.5)}  # plus, minus, body, w, l
CAPS = {"miller%d" % n: ("comp", "OUT", 26.4, 26.4) for n in range(1, 4)}  # top, bottom, w, l

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IB")

# TRUNKS, LEFT TO RIGHT
# stage1 sits last but one so that its drop to Rz crosses no track, and OUT is the
# Miller plates' own met3.
TRUNKS = ["VSS", "IB", "INP", "INN", "foldp", "tail", "VDD", "foldn", "pbias", "pcas", "ncas",
          "mirror", "mirn", "mirp", "stage1", "OUT"]

# RULES USED, um
GRID = 0.005
SD = 0.29              # source/drain stripe between gates and at the ends
GATE_CONTACT = 0.55    # poly below the diffusion for its contact
ENDCAP = 0.13          # poly.8
PITCH = 0.56           # met2 tracks
STRIPE = 0.3           # met1 on a source/drain or gate
ISLAND_GAP = 0.6
LVT_GAP = 1.2          # lvtn.3a, lvtn.3b
TAP = 0.6
IMPLANT = 0.125
LVTN = 0.18
WELL = 0.3


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """The top cell, with the tracks that still want a trunk."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.tracks = []   # net, y, leftmost x

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["met3_label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x, y1, y2, size, space, horizontal=False):
        """A line of square cuts centred between y1 and y2 at x (or along x when horizontal)."""
        pitch = size + space
        count = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        start = snap((y1 + y2) / 2 - (count - 1) * pitch / 2)
        for step in range(count):
            along = start + step * pitch
            if horizontal:
                self.square(layer, along, x, size)
            else:
                self.square(layer, x, along, size)
        return start - size / 2, start + (count - 1) * pitch + size / 2

    def via(self, x, y):
        self.square("via", x, y, 0.15)


# FINGERS
def plan(slots, devices=MOS):
    """Turn a row's gates (device names, or ("dummy", gate net)) into fingers with left and
    right diffusion nets, so that neighbours share a stripe wherever their nets allow."""
    fingers = []
    for slot in slots:
        if isinstance(slot, tuple):
            fingers.append({"gate": slot[1], "dummy": True})
            continue
        drain, gate, source, _, model, width, length, count = devices[slot]
        fingers.append({"gate": gate, "nets": (source, drain), "w": width / count, "l": length,
                        "model": model, "dummy": False})
    real = [finger for finger in fingers if not finger["dummy"]]
    for index, finger in enumerate(real):
        source, drain = finger["nets"]
        before = real[index - 1] if index else None
        after = real[index + 1] if index + 1 < len(real) else None
        if (before and before["model"] == finger["model"] and abs(before["w"] - finger["w"]) < 1e-9
                and before["right"] in finger["nets"]):
            finger["left"] = before["right"]
            finger["joined"] = True
        else:
            finger["left"] = drain if after and source in after["nets"] and drain not in after["nets"] else source
            finger["joined"] = False
        finger["right"] = drain if finger["left"] == source else source

    # A dummy takes its neighbour's stripe on both sides, so it is a shorted device.
    for index, finger in enumerate(fingers):
        if finger["dummy"]:
            neighbour = next(f for f in fingers if not f["dummy"]) if index == 0 else fingers[index - 1]
            net = neighbour["left"] if index == 0 else neighbour["right"]
            finger.update(w=neighbour["w"], l=neighbour["l"], model=neighbour["model"],
                          left=net, right=net, joined=index > 0)
    if len(fingers) > 1 and fingers[0]["dummy"]:
        fingers[1]["joined"] = True
    return fingers


def islands(fingers):
    groups = []
    for finger in fingers:
        if finger["joined"] and groups:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    return groups


def gaps(groups):
    """The space before each island: wider where lvtn starts or stops."""
    spaces, previous = [], None
    for group in groups:
        lvt = "lvt" in group[0]["model"]
        spaces.append(0 if previous is None else LVT_GAP if lvt != previous else ISLAND_GAP)
        previous = lvt
    return spaces


def row_width(slots, devices=MOS):
    groups = islands(plan(slots, devices))
    return sum(gaps(groups)) + sum(SD * (len(g) + 1) + sum(f["l"] for f in g) for g in groups)


def draw_row(sheet, x, y, slots, strap=True, light=(), devices=MOS):
    """Fingers with their gate edge at y, gate contacts below and source/drain stripes above.
    Without strap a stripe is li alone over the finger and met1 starts at its far end, and
    the stripes of the nets in light are contacted over their last um only.
    Returns the stripes and gate stubs as (net, x, y of the met1 end) and the tallest finger."""
    fingers = plan(slots, devices)
    stripes, gates = [], []
    left = x
    tallest = 0
    kind = "p" if fingers[0]["model"].startswith("pfet") else "n"
    groups = islands(fingers)
    runs = []          # lvt islands side by side share one lvtn
    for group, space in zip(groups, gaps(groups)):
        left += space
        lvt = "lvt" in group[0]["model"]
        width = group[0]["w"]
        tallest = max(tallest, width)
        length = SD * (len(group) + 1) + sum(f["l"] for f in group)
        sheet.rect("diff", left, y, left + length, y + width)
        if lvt and runs and abs(runs[-1][2] + space - left) < 1e-6:
            runs[-1][2:] = [left + length, max(runs[-1][3], width)]
        elif lvt:
            runs.append([left, width, left + length, width])

        position = left
        for finger in group + [None]:
            centre = position + SD / 2
            net = finger["left"] if finger else group[-1]["right"]
            bottom = max(y, y + width - 1.0) if net in light else y
            sheet.cuts("licon", centre, bottom + 0.1, y + width - 0.1, 0.17, 0.17)
            sheet.rect("li", centre - 0.085, bottom + 0.02, centre + 0.085, y + width - 0.02)
            full = strap and net not in light
            low, high = sheet.cuts("mcon", centre, y + 0.1 if full else y + width - 0.27, y + width - 0.1, 0.17, 0.19)
            sheet.rect("met1", centre - STRIPE / 2, low - 0.07, centre + STRIPE / 2, high + 0.07)
            stripes.append((net, centre, high + 0.07))
            position += SD
            if finger is None:
                break
            middle = position + finger["l"] / 2
            sheet.rect("poly", position, y - GATE_CONTACT, position + finger["l"], y + width + ENDCAP)
            sheet.square("licon", middle, y - 0.385, 0.17)
            sheet.rect("li", middle - 0.085, y - 0.56, middle + 0.085, y - 0.21)
            sheet.square("mcon", middle, y - 0.385, 0.17)
            sheet.rect("met1", middle - STRIPE / 2, y - 0.53, middle + STRIPE / 2, y - 0.24)
            gates.append((finger["gate"], middle, y - 0.53))
            position += finger["l"]
        left += length
    sheet.rect("psdm" if kind == "p" else "nsdm", x - IMPLANT, y - IMPLANT, left + IMPLANT, y + tallest + IMPLANT)
    for start, _, end, height in runs:
        sheet.rect("lvtn", start - LVTN, y - LVTN, end + LVTN, y + height + LVTN)
    first, last = gates[0][1], gates[-1][1]
    sheet.rect("npc", first - 0.185, y - 0.57, last + 0.185, y - 0.2)
    return stripes, gates, tallest


def channel(sheet, pins, tracks, direction):
    """Run each pin's met1 to its own track and drop a via there."""
    leftmost = {}
    for net, x, end in pins:
        y = tracks[net]
        sheet.rect("met1", x - STRIPE / 2, end, x + STRIPE / 2, y + direction * 0.16)
        sheet.via(x, y)
        leftmost[net] = min(leftmost.get(net, x), x)
    for net, x in leftmost.items():
        sheet.tracks.append((net, tracks[net], x))


def tap_strip(sheet, x1, x2, y, net, well):
    """Tap along x centred on y, contacted up to met2, which runs to the net's trunk."""
    sheet.rect("tap", x1, y - TAP / 2, x2, y + TAP / 2)
    sheet.rect("nsdm" if well else "psdm", x1 - IMPLANT, y - TAP / 2 - IMPLANT, x2 + IMPLANT, y + TAP / 2 + IMPLANT)
    sheet.cuts("licon", y, x1 + 0.12, x2 - 0.12, 0.17, 0.17, horizontal=True)
    sheet.rect("li", x1 + 0.04, y - 0.165, x2 - 0.04, y + 0.165)
    sheet.cuts("mcon", y, x1 + 0.12, x2 - 0.12, 0.17, 0.19, horizontal=True)
    sheet.rect("met1", x1, y - 0.2, x2, y + 0.2)
    low, _ = sheet.cuts("via", y, x1 + 0.2, x2 - 0.2, 0.15, 0.85, horizontal=True)
    sheet.tracks.append((net, y, low + 0.075))


def ring_sides(sheet, x1, x2, y1, y2):
    """The ring's left and right sides between two tap strips centred on y1 and y2."""
    for x in (x1, x2):
        sheet.rect("tap", x - TAP / 2, y1, x + TAP / 2, y2)
        sheet.rect("psdm", x - TAP / 2 - IMPLANT, y1, x + TAP / 2 + IMPLANT, y2)
        sheet.cuts("licon", x, y1 + 0.6, y2 - 0.6, 0.17, 0.17)
        sheet.rect("li", x - 0.165, y1, x + 0.165, y2)
        sheet.cuts("mcon", x, y1 + 0.6, y2 - 0.6, 0.17, 0.19)
        sheet.rect("met1", x - 0.2, y1, x + 0.2, y2)


class Stack:
    """Rows and tap strips placed bottom to top, each row with its gate tracks below it
    and its source/drain tracks above it."""

    def __init__(self, sheet, x, order, devices=MOS):
        self.sheet = sheet
        self.devices = devices
        self.x = x
        self.y = 0.0
        self.order = order
        self.taps = []     # centre, net, in the n-well
        self.right = x
        self.rings = []    # centres of the tap strips that close a ring

    def space(self, distance):
        self.y += distance

    def tap(self, net, well=False):
        centre = self.y + 0.5
        self.taps.append([centre, net, well])
        self.y = centre + 0.5
        return centre

    def row(self, slots, strap=True, light=()):
        x = self.x
        fingers = plan(slots, self.devices)
        gate_nets = sorted({f["gate"] for f in fingers}, key=self.order.index)
        first = self.y + 0.3
        gate_tracks = {net: first + PITCH * index for index, net in enumerate(gate_nets)}
        y = first + PITCH * (len(gate_nets) - 1) + 0.95
        stripes, gates, tallest = draw_row(self.sheet, x, y, slots, strap, light, self.devices)
        stripe_nets = sorted({net for net, _, _ in stripes}, key=self.order.index)
        first = y + tallest + 0.55
        stripe_tracks = {net: first + PITCH * index for index, net in enumerate(stripe_nets)}
        channel(self.sheet, gates, gate_tracks, -1)
        channel(self.sheet, stripes, stripe_tracks, +1)
        self.y = first + PITCH * (len(stripe_nets) - 1) + 0.3
        self.right = max(self.right, x + row_width(slots, self.devices))
        return y

    def ring(self, start, end):
        """A guard ring whose bottom and top are the tap strips at start and end."""
        self.rings.append((start, end))

    def finish(self, x_left, x_right):
        for centre, net, well in self.taps:
            tap_strip(self.sheet, x_left, x_right, centre, net, well)


# RESISTOR AND PLATES
def resistor(sheet, x, y, width, length, head=2.3, vertical=False):
    """res_high_po along x from x (along y from y when vertical), body between the heads;
    returns the heads' centres."""
    along, across = (y, x) if vertical else (x, y)

    def rect(layer, a1, c1, a2, c2):
        if vertical:
            sheet.rect(layer, c1, a1, c2, a2)
        else:
            sheet.rect(layer, a1, c1, a2, c2)

    end = along + 2 * head + length
    rect("poly", along, across, end, across + width)
    rect("poly_res", along + head, across, along + head + length, across + width)
    for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.2)):
        rect(layer, along - margin, across - margin, end + margin, across + width + margin)
    centres = []
    middle = across + width / 2
    for start in (along + 0.15, end - 0.15 - 2.0):
        rect("licon", start, middle - 0.095, start + 2.0, middle + 0.095)
        rect("li", start - 0.08, middle - 0.17, start + 2.08, middle + 0.17)
        sheet.cuts("mcon", middle, start, start + 2.0, 0.17, 0.19, horizontal=not vertical)
        rect("met1", start - 0.1, middle - 0.2, start + 2.1, middle + 0.2)
        centres.append((middle, start + 1.0) if vertical else (start + 1.0, middle))
    return centres


def plate(sheet, x, y, width, length):
    """One MIM plate: capm with via3 at least 1 um inside and met4 over it."""
    sheet.rect("capm", x, y, x + width, y + length)
    sheet.rect("met4", x, y, x + width, y + length)
    step = 1.0
    count_x = int((width - 2.0 - 0.2) / step) + 1
    count_y = int((length - 2.0 - 0.2) / step) + 1
    x0 = x + (width - (count_x - 1) * step) / 2
    y0 = y + (length - (count_y - 1) * step) / 2
    for i in range(count_x):
        for j in range(count_y):
            sheet.square("via3", x0 + i * step, y0 + j * step, 0.2)


def stack_via(sheet, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point, with their landing pads."""
    sheet.via(x, y)
    sheet.square("met2", x, y, 0.5)
    if top >= 3:
        sheet.square("via2", x, y, 0.2)
        sheet.square("met3", x, y, 0.6)
    if top >= 4:
        sheet.square("via3", x, y, 0.2)
        sheet.square("met4", x, y, 0.6)


def trunks(sheet, xs):
    """Every track runs in met2 to its net's trunk at xs[net]; returns each trunk's span."""
    spans = {}
    for net, y, left in sheet.tracks:
        x = xs[net]
        sheet.rect("met2", left - 0.16, y - 0.15, x + 0.2, y + 0.15)
        sheet.square("via2", x, y, 0.2)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    return spans


# NETLIST CHECK
def read_netlist(path):
    """The devices of the netlist in the table's form, to catch a table left behind."""
    devices, resistors, caps = {}, {}, {}
    for line in open(path):
        line = line.split("$")[0].split()
        if not line or not line[0].startswith("X"):
            continue
        name = line[0][1:]
        params = dict(item.split("=") for item in line if "=" in item)
        model = next(item for item in line if item.startswith("sky130_fd_pr__")).replace("sky130_fd_pr__", "")
        if "fet" in model:
            devices[name] = tuple(line[1:5]) + (model, float(params["w"]), float(params["l"]))
        elif model.startswith("res"):
            resistors[name] = tuple(line[1:4]) + (float(params["w"]), float(params["l"]))
        else:
            caps[name] = tuple(line[1:3]) + (float(params["w"]), float(params["l"]))
    return devices, resistors, caps


def check_netlist(path=NETLIST, mos_table=MOS, res_table=RES, cap_table=CAPS):
    devices, resistors, caps = read_netlist(path)
    table = {name: entry[:7] for name, entry in mos_table.items()}
    problems = []
    for name in sorted(set(devices) | set(table)):
        if devices.get(name) != table.get(name):
            problems.append("%s: netlist %s, table %s" % (name, devices.get(name), table.get(name)))
    if resistors != res_table:
        problems.append("resistors: netlist %s, table %s" % (resistors, res_table))
    if caps != cap_table:
        problems.append("capacitors: netlist %s, table %s" % (sorted(caps), sorted(cap_table)))
    for name, entry in mos_table.items():
        if abs(entry[5] / entry[7] - round(entry[5] / entry[7] / GRID) * GRID) > 1e-9:
            problems.append("%s: finger width %g is off the grid" % (name, entry[5] / entry[7]))
    if problems:
        sys.exit("%s: the device table differs from %s\n  %s" % (sys.argv[0], path, "\n  ".join(problems)))


# ROWS
def interleave(pattern, a, b, dummy=None):
    """Gates from a pattern of letters: A and B are the two devices, d a dummy on the net
    given, which must be the stripe it stands on so that all three of its terminals are shorted."""
    return [a if c == "A" else b if c == "B" else ("dummy", dummy) for c in pattern]


def centroid_rows(a, b, dummy=None):
    """Two rows sharing one centroid: each holds half of each device's fingers and the second
    is the first with the devices swapped. With a dummy the fingers go ABBA in pairs around
    shared source stripes; without, A BB AA ... puts drains at both ends and needs no dummy."""
    count = MOS[a][7] // 2
    assert MOS[a][7] == MOS[b][7] and MOS[a][7] % 2 == 0 and (not dummy or count % 4 == 0)
    if dummy:
        first = "d" + "AABBBBAA" * (count // 4) + "d"
    else:
        first = "A"
        while len(first) < 2 * count - 1:
            first += "BB" if first[-1] == "A" else "AA"
        first += "A" if first.count("A") < count else "B"
    second = first.translate(str.maketrans("AB", "BA"))
    return interleave(first, a, b, dummy), interleave(second, a, b, dummy)


def fingers_of(*names, devices=MOS):
    return [name for name in names for _ in range(devices[name][7])]


def main(path=GDS):
    check_netlist()
    sheet = Sheet("opamp")
    x0 = 1.6
    stack = Stack(sheet, x0, TRUNKS)

    # BIAS, NMOS
    stack.tap("VSS")
    half = MOS["tail"][7] // 2
    stack.row(["tail"] * half + fingers_of("bias_ref") + ["tail"] * half
              + fingers_of("pbias_sink", "pcas_sink", "ncas_diode"))
    stack.tap("VSS")

    # MIRROR, CASCODES AND OUTPUT NMOS
    stack.row(interleave("ABBA" * (MOS["mir_n"][7] // 2), "mir_n", "mir_p"))
    stack.tap("VSS")
    stack.row(fingers_of("casn_n", "casn_p"))
    stack.tap("VSS")
    stack.row(fingers_of("out_n"))

    # INPUT PAIR IN ITS RING
    # Here and in the folding rows the stripes are li alone over the fingers, and the drains
    # are contacted over their far end only, which a drain into a cascode does not mind.
    # Full met1 and full drain contacts in both put 42 fF more on foldp and cost 2.7 deg of
    # open-loop phase margin at ff_hot and 125 C.
    ring_start = stack.tap("VSS")
    for slots in centroid_rows("in_p", "in_n", dummy="tail"):
        stack.row(slots, strap=False, light=("foldp", "foldn"))
    ring_end = stack.tap("VSS")
    stack.ring(ring_start, ring_end)

    # PMOS IN ONE N-WELL
    stack.space(1.0)
    well_start = stack.tap("VDD", well=True)
    stack.row(fingers_of("casp_p", "casp_n"))
    stack.tap("VDD", well=True)
    for slots in centroid_rows("fold_p", "fold_n"):
        stack.row(slots, strap=False, light=("foldp", "foldn"))
    stack.tap("VDD", well=True)
    half = MOS["out_p"][7] // 2
    stack.row(["out_p"] * half)
    stack.row(["out_p"] * (MOS["out_p"][7] - half))
    stack.tap("VDD", well=True)
    stack.row(fingers_of("pbias_diode", "ncas_source", "pcas_diode"))
    well_end = stack.tap("VDD", well=True)

    right = stack.right + 1.2
    stack.finish(0.0, right)
    for start, end in stack.rings:
        ring_sides(sheet, 0.3, right - 0.3, start, end)
    sheet.rect("nwell", -WELL, well_start - TAP / 2 - WELL, right + WELL, well_end + TAP / 2 + WELL)

    # TRUNKS
    column = right + 1.0
    xs = {net: column + index * 0.8 for index, net in enumerate(TRUNKS)}
    xs["OUT"] += 0.2
    spans = trunks(sheet, xs)
    out_x = xs["OUT"]
    out_low, out_high = spans["OUT"]

    # MILLER PLATES
    # One met3 bottom plate (OUT) under every capm, its left edge the OUT trunk.
    plate_left = out_x - 0.2
    cap_x = plate_left + 2.0
    _, _, width, length = CAPS["miller1"]
    assert len(set(CAPS.values())) == 1
    count = len(CAPS)
    gap = 2.0
    height = count * length + (count - 1) * gap
    cap_y = (out_low + out_high) / 2 - height / 2
    sheet.rect("met3", plate_left, min(cap_y - 1.0, out_low - 0.35), cap_x + width + 1.0,
               max(cap_y + height + 1.0, out_high + 0.35))
    for index in range(count):
        plate(sheet, cap_x, cap_y + index * (length + gap), width, length)
    sheet.rect("met4", cap_x, cap_y, cap_x + width, cap_y + height)

    # ZERO-NULLING RESISTOR
    # Rz lies below the plates; its stage1 head drops from the stage1 trunk and its comp
    # head climbs to the plates' met4.
    _, _, _, rz_w, rz_l = RES["null"]
    rz_y = cap_y - 1.0 - 2.5
    rz_x = xs["stage1"] - 1.0
    (plus_x, plus_y), (minus_x, minus_y) = resistor(sheet, rz_x, rz_y, rz_w, rz_l)
    assert all(abs(y - plus_y) > 0.6 for net, y, _ in sheet.tracks if net == "OUT")
    stack_via(sheet, xs["stage1"], plus_y, 3)
    sheet.rect("met1", xs["stage1"] - 0.2, plus_y - 0.2, plus_x, plus_y + 0.2)
    low, high = spans["stage1"]
    spans["stage1"] = (min(low, plus_y), high)
    stack_via(sheet, minus_x, minus_y, 4)
    sheet.rect("met4", minus_x - 0.5, minus_y - 0.3, minus_x + 0.5, cap_y + 0.5)

    for net, (low, high) in spans.items():
        x = xs[net]
        sheet.rect("met3", x - 0.2, low - 0.35, x + 0.2, high + 0.35)

    # PORT LABELS
    for net in PORTS:
        if net == "OUT":
            sheet.label(net, plate_left + 0.5, (out_low + out_high) / 2)
        else:
            low, high = spans[net]
            sheet.label(net, xs[net], (low + high) / 2)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    box = sheet.cell.dbbox()
    print("opamp: %.1f um x %.1f um" % (box.width(), box.height()))


if __name__ == "__main__":
    main(*sys.argv[1:])
