import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "channel.gds")
LEAF = os.path.join(ROOT, "build", "gds", "{}.gds")

# LAYERS
METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
VIA3 = (70, 44)
VIA4 = (71, 44)
CAPM = (89, 44)

# FLOORPLAN
# The op-amps and the bias sit in one row over the routing channel and the passive leaves in
# one row under it. A0 is over the feedback network and the DAC, so IIN stays short. A1 is
# mirrored, so that A1 and A2 mirror about the axis between them with their inputs nearest it,
# and the resistor array is centred under that axis. The comparator sits at the far end of the
# top row, away from IIN. Instances of the op-amp are named A0 to A4, the others by their cell.
TOP_ROW = [("A0", "opamp"), ("bias", "bias"), ("A4", "opamp"), ("A1", "opamp"), ("A2", "opamp"), ("A3", "opamp"),
           ("cal_cmp", "cal_cmp")]
BOTTOM_ROW = ["pulldown", "tia_fb", "trim_dac", "ina_res", "vmid_div"]
MIRRORED = {"A1", "trim_dac"}   # the DAC's OUT end faces the feedback network
FLIPPED = {"cal_cmp"}           # drawn with its pins on top, like the bottom row's leaves
AXIS = ("A1", "A2")
CENTRED = "ina_res"
GAP = 2.5                   # between the leaves of a row
RING = 1.6                  # met5 ring width
RING_SPACE = 1.6
EDGE = 2 * RING + 2 * RING_SPACE + 0.4   # die edge to the leaves
RINGS = {"VSS": RING_SPACE / 2, "VDD": RING_SPACE / 2 + RING + RING_SPACE}   # outer edge from the die edge

# NETS OF THE INSTANCES
OPAMPS = {
    "A0": {"INP": "VMID", "INN": "IIN", "OUT": "TIA_OUT", "IB": "IB0"},
    "A4": {"INP": "MID", "INN": "VMID", "OUT": "VMID", "IB": "IB4"},
    "A1": {"INP": "TIA_OUT", "INN": "G1", "OUT": "O1", "IB": "IB1"},
    "A2": {"INP": "REF", "INN": "G2", "OUT": "O2", "IB": "IB2"},
    "A3": {"INP": "P", "INN": "N", "OUT": "OUT", "IB": "IB3"},
}

# STRAPS, NET BY NET
# Each net's pins, as (instance, port). An instance of a passive leaf is named by its cell.
STRAPS = {
    "IIN": [("A0", "INN"), ("tia_fb", "IN"), ("trim_dac", "OUT")],
    "TIA_OUT": [("A0", "OUT"), ("tia_fb", "OUT"), ("A1", "INP"), ("pulldown", "TIA_OUT")],
    "REF": [("A2", "INP")],
    "VMID": [("A0", "INP"), ("A4", "INN"), ("A4", "OUT"), ("ina_res", "VR"), ("trim_dac", "MID"),
             ("pulldown", "VMID"), ("cal_cmp", "REF")],
    "MID": [("A4", "INP"), ("vmid_div", "MID")],
    "OUT": [("A3", "OUT"), ("ina_res", "OUT"), ("pulldown", "OUT"), ("cal_cmp", "IN")],
    "G1": [("A1", "INN"), ("ina_res", "G1")],
    "O1": [("A1", "OUT"), ("ina_res", "O1")],
    "G2": [("A2", "INN"), ("ina_res", "G2")],
    "O2": [("A2", "OUT"), ("ina_res", "O2")],
    "N": [("A3", "INN"), ("ina_res", "N")],
    "P": [("A3", "INP"), ("ina_res", "P")],
    "IB0": [("A0", "IB"), ("bias", "IB0")],
    "IB1": [("A1", "IB"), ("bias", "IB1")],
    "IB2": [("A2", "IB"), ("bias", "IB2")],
    "IB3": [("A3", "IB"), ("bias", "IB3")],
    "IB4": [("A4", "IB"), ("bias", "IB4")],
    "IB5": [("cal_cmp", "IB"), ("bias", "IB5")],
    "EN": [("bias", "EN"), ("vmid_div", "EN"), ("trim_dac", "EN"), ("pulldown", "EN")],
    "TRIM6": [("trim_dac", "T6")],
    "TRIM5": [("trim_dac", "T5")],
    "TRIM4": [("trim_dac", "T4")],
    "TRIM3": [("trim_dac", "T3")],
    "TRIM2": [("trim_dac", "T2")],
    "TRIM1": [("trim_dac", "T1")],
    "TRIM0": [("trim_dac", "T0")],
    "CAL_EN": [("cal_cmp", "EN")],
    "CMP": [("cal_cmp", "CMP")],
}
SUPPLIES = {
    "VDD": ["A0", "A4", "A1", "A2", "A3", "pulldown", "trim_dac", "vmid_div", "bias", "cal_cmp"],
    "VSS": ["A0", "A4", "A1", "A2", "A3", "pulldown", "tia_fb", "trim_dac", "vmid_div", "ina_res", "bias", "cal_cmp"],
}
PORTS = ["IIN", "REF", "OUT", "VMID", "EN"] + [f"TRIM{bit}" for bit in range(6, -1, -1)] + ["CAL_EN", "CMP"]

# CHANNEL TRACKS, TOP TO BOTTOM
# Each supply has a track at each side of the channel for the row beside it, and both reach
# the rings. IIN runs between two VSS shields, away from OUT, TIA_OUT and the digital pins.
# A dash is a spare track: one each side of the INA pair and of IIN keeps their neighbours off.
TRACKS = ["VSS", "VDD", "CMP", "CAL_EN", "-", "IB0", "IB4", "IB1", "IB2", "IB3", "IB5", "-", "REF", "TIA_OUT", "-",
          "MID", "G1", "O1",
          "G2", "O2", "N", "P", "VMID", "OUT", "shield", "-", "IIN", "-", "shield", "EN",
          "TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD", "VSS"]
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
POWER_WIDTH = 2.0
CLEARANCE = 1.5             # leaves to the nearest track
VERTICAL_SPACE = 0.3        # met3

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Top:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.leaves = {}
        for name in dict.fromkeys([cell for _, cell in TOP_ROW] + BOTTOM_ROW):
            path = LEAF.format(name)
            if not os.path.exists(path):
                raise SystemExit(f"{path} is missing: build the leaf first")
            self.layout.read(path)
            self.leaves[name] = self.layout.cell(name)
        self.cell = self.layout.create_cell("channel")
        self.instances = {}     # name: (leaf, transformation)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def rect(self, pair, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(pair)).insert(box)

    def place(self, name, leaf, x, y, mirrored=False, flipped=False):
        """Place a leaf with the lower left corner of its bounding box at x, y, mirrored left to
        right or flipped top to bottom."""
        box = self.leaves[leaf].dbbox()
        turn = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.M0 if flipped else db.DTrans.R0)
        box = box.transformed(turn)
        move = db.DTrans(db.DVector(snap(x - box.left), snap(y - box.bottom))) * turn
        self.cell.insert(db.DCellInstArray(self.leaves[leaf].cell_index(), move))
        self.instances[name] = (leaf, move)
        return box.width(), box.height()

    def region(self, leaf, pair, move):
        found = db.Region(self.leaves[leaf].begin_shapes_rec(self.layer(pair))).merged()
        return found.transformed(move.to_itype(self.layout.dbu))

    def pin(self, name, port, side):
        """The labelled shape of an instance's port nearest the channel, and its metal."""
        leaf, move = self.instances[name]
        found = []
        for metal, label in LABELS.items():
            shapes = self.region(leaf, METALS[metal], move)
            for text in self.leaves[leaf].shapes(self.layer(label)).each():
                if not text.is_text() or text.text_string != port:
                    continue
                point = move * db.DPoint(text.dtext.x, text.dtext.y)
                at = db.Point(round(point.x / self.layout.dbu), round(point.y / self.layout.dbu))
                touching = shapes.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
                if touching.is_empty():
                    raise SystemExit(f"{name}.{port}: its label lies on no {metal}")
                polygon = next(touching.each())
                # the strap takes the shape's width where the label sits
                band = (db.Region(polygon) & db.Region(db.Box(at.x - 3000, at.y - 5, at.x + 3000, at.y + 5))).bbox()
                found.append((metal, polygon, shapes, band.to_dtype(self.layout.dbu), point))
        if not found:
            raise SystemExit(f"{name} has no label {port}")
        found = [entry for entry in found if entry[0] == "met3"] or found
        pick = max if side == "below" else min
        metal, polygon, shapes, band, point = pick(found, key=lambda entry: entry[4].y)
        if metal != "met3":
            raise SystemExit(f"{name}.{port} has no met3 pin, which the straps need")
        return polygon, shapes, band, point


def main(path=GDS):
    top = Top()

    # ROWS
    widths = {leaf: top.leaves[leaf].dbbox().width() for leaf in top.leaves}
    heights = {leaf: top.leaves[leaf].dbbox().height() for leaf in top.leaves}

    def lay_out(cells):
        xs = [EDGE]
        for cell in cells[:-1]:
            xs.append(xs[-1] + widths[cell] + GAP)
        return xs

    top_cells = [cell for _, cell in TOP_ROW]
    top_x, bottom_x = lay_out(top_cells), lay_out(BOTTOM_ROW)

    # The array's centre and the A1/A2 axis line up, by moving whichever row is short of it.
    names = [name for name, _ in TOP_ROW]
    axis = top_x[names.index(AXIS[1])] - GAP / 2
    centre = bottom_x[BOTTOM_ROW.index(CENTRED)] + widths[CENTRED] / 2
    shift = snap(centre - axis)
    if shift > 0:
        top_x = [x + shift for x in top_x]
    else:
        bottom_x = [x - shift for x in bottom_x]

    bottom_y = EDGE
    channel_bottom = bottom_y + max(heights[leaf] for leaf in BOTTOM_ROW) + CLEARANCE
    power = POWER_WIDTH + TRACK_PITCH - TRACK_WIDTH
    rows = {}
    y = channel_bottom
    for net in reversed(TRACKS):
        width = POWER_WIDTH if net in SUPPLIES else TRACK_WIDTH
        pitch = power if net in SUPPLIES else TRACK_PITCH
        rows.setdefault(net, []).append(y + width / 2)
        y += pitch
    channel_top = y - TRACK_PITCH + TRACK_WIDTH + CLEARANCE
    top_y = channel_top

    # The bottom row hangs from the channel, so that every strap down to it is short.
    for leaf, x in zip(BOTTOM_ROW, bottom_x):
        top.place(leaf, leaf, x, channel_bottom - CLEARANCE - heights[leaf], leaf in MIRRORED)
    for (name, cell), x in zip(TOP_ROW, top_x):
        top.place(name, cell, x, top_y, name in MIRRORED, name in FLIPPED)

    right = max(max(x + widths[cell] for cell, x in zip(cells, xs))
                for cells, xs in ((BOTTOM_ROW, bottom_x), (top_cells, top_x))) + EDGE
    height = top_y + max(heights[cell] for cell in top_cells) + EDGE

    # STRAPS
    pins = {net: [(name, port) for name, port in ends] for net, ends in STRAPS.items()}
    for net, users in SUPPLIES.items():
        pins[net] = [(name, net) for name in users]
    verticals = []          # net, x1, x2, y1, y2
    spans = {}
    plates = db.Region()
    for name, (leaf, move) in top.instances.items():
        plates += top.region(leaf, CAPM, move)
    for net, ends in pins.items():
        for name, port in ends:
            side = "above" if name in names else "below"
            polygon, shapes, band, point = top.pin(name, port, side)
            width = min(band.width(), 0.6)
            x = snap(min(max(point.x, band.left + width / 2), band.right - width / 2))
            ys = rows[net]
            track = max(ys) if side == "above" else min(ys)
            column = db.DBox(x - width / 2, -1e4, x + width / 2, 1e4).to_itype(top.layout.dbu)
            reach = (db.Region(polygon) & db.Region(column)).bbox().to_dtype(top.layout.dbu)
            start = reach.bottom + 0.3 if side == "above" else reach.top - 0.3
            beyond = track + (-0.2 if side == "above" else 0.2)   # met3 round the via
            strap = db.DBox(x - width / 2, min(start, beyond), x + width / 2, max(start, beyond))
            others = shapes - db.Region(polygon)
            near = db.Region(strap.enlarged(VERTICAL_SPACE - 0.001, 0).to_itype(top.layout.dbu))
            if not (near & others).is_empty():
                raise SystemExit(f"{name}.{port}: the strap to {net} runs into other met3 of {name}")
            if not (db.Region(strap.to_itype(top.layout.dbu)) & plates).is_empty():
                raise SystemExit(f"{name}.{port}: the strap to {net} at {strap} runs over a MIM plate")
            verticals.append((net, f"{name}.{port}", strap))
            top.rect(METALS["met3"], strap.left, strap.bottom, strap.right, strap.top)
            top.rect(VIA3, x - 0.1, track - 0.1, x + 0.1, track + 0.1)
            low, high = spans.get((net, track), (x, x))
            spans[(net, track)] = (min(low, x - width / 2), max(high, x + width / 2))

    # Two straps of different nets must not touch.
    collisions = [f"{where} ({net}) and {there} ({other})"
                  for index, (net, where, strap) in enumerate(verticals) for other, there, theirs in verticals[index + 1:]
                  if other != net and strap.enlarged(VERTICAL_SPACE - 0.001, 0).overlaps(theirs)]
    if collisions:
        raise SystemExit("straps collide: " + "; ".join(collisions))

    # Straps of one net that nearly meet are joined, to leave no notch between them.
    for index, (net, _, strap) in enumerate(verticals):
        for other, _, theirs in verticals[index + 1:]:
            if other == net and strap.enlarged(VERTICAL_SPACE, 0).overlaps(theirs):
                low, high = max(strap.bottom, theirs.bottom), min(strap.top, theirs.top)
                middle = (low + high) / 2
                low, high = min(low, middle - 0.2), max(high, middle + 0.2)
                top.rect(METALS["met3"], min(strap.left, theirs.left), low, max(strap.right, theirs.right), high)

    # TRACKS AND RINGS
    for net in PORTS:
        track = rows[net][0]
        low, high = spans[(net, track)]
        spans[(net, track)] = (0.0, high)
    widths = {}
    for net in SUPPLIES:
        for track in rows[net]:
            spans[(net, track)] = (RINGS[net], right - RINGS[net])
            widths[track] = POWER_WIDTH
    for track in rows["shield"]:
        spans[("VSS", track)] = (RINGS["VSS"], max(high for (net, _), (_, high) in spans.items() if net == "IIN") + 2.0)
    # The shields reach the lower VSS track by a met3 post under the rings.
    post = RINGS["VSS"] + RING / 2
    ends = [min(rows["VSS"]), max(rows["shield"])]
    top.rect(METALS["met3"], post - 0.3, ends[0] - 0.3, post + 0.3, ends[1] + 0.3)
    for y in [ends[0]] + rows["shield"]:
        top.rect(VIA3, post - 0.1, y - 0.1, post + 0.1, y + 0.1)

    for (net, track), (low, high) in spans.items():
        width = widths.get(track, TRACK_WIDTH)
        top.rect(METALS["met4"], low - 0.2 if low else low, track - width / 2, high + 0.2, track + width / 2)

    for net, inset in RINGS.items():
        outer = db.DBox(inset, inset, right - inset, height - inset)
        inner = outer.enlarged(-RING, -RING)
        band = db.Region(outer.to_itype(top.layout.dbu)) - db.Region(inner.to_itype(top.layout.dbu))
        top.cell.shapes(top.layer(METALS["met5"])).insert(band)
        for (name, y), (low, high) in spans.items():
            for x in (inset + RING / 2, right - inset - RING / 2):
                if name == net and low + 0.6 < x < high - 0.6 and widths.get(y) == POWER_WIDTH:
                    top.rect(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        top.cell.shapes(top.layer(LABELS["met5"])).insert(db.DText(net, db.DTrans(db.DVector(inset + RING / 2, height / 2))))

    # PORT LABELS ON THE LEFT EDGE
    for net in PORTS:
        top.cell.shapes(top.layer(LABELS["met4"])).insert(db.DText(net, db.DTrans(db.DVector(0.3, rows[net][0]))))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    top.layout.write(path)
    box = top.cell.dbbox()
    print(f"channel: {box.width():.1f} um x {box.height():.1f} um, {box.area() / 1e6:.4f} mm^2")


if __name__ == "__main__":
    main(*sys.argv[1:])
