import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import opamp
from opamp import Sheet, Stack, WELL, TAP, plate, resistor, tap_strip

GDS = os.path.join(opamp.ROOT, "build", "gds", "vmid_div.gds")
NETLIST = os.path.join(opamp.ROOT, "cells", "vmid_div.spice")

# DEVICES
# Drain, gate, source, bulk, model, total w, l and the fingers drawn, as in the op-amp.
MOS = {
    "MEN_inv_n":  ("EN_b", "EN", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "MEN_inv_p":  ("EN_b", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.5, 1),
    "MEN_top":    ("top", "EN_b", "VDD", "VDD", "pfet_01v8", 18, 0.35, 2),
    "MEN_bottom": ("bottom", "VDD", "VSS", "VSS", "nfet_01v8", 2, 0.15, 1),
}
UNIT = (0.69, 105.05)
RES = {  # plus, minus, body, w, l
    "dummy_left": ("VSS", "VSS", "VSS") + UNIT,
    "Rup_1": ("top", "up_1", "VSS") + UNIT,
    "Rdn_1": ("MID", "dn_1", "VSS") + UNIT,
    "Rdn_2": ("dn_1", "dn_2", "VSS") + UNIT,
    "Rup_2": ("up_1", "up_2", "VSS") + UNIT,
    "Rup_3": ("up_2", "up_3", "VSS") + UNIT,
    "Rdn_3": ("dn_2", "dn_3", "VSS") + UNIT,
    "Rdn_4": ("dn_3", "bottom", "VSS") + UNIT,
    "Rup_4": ("up_3", "MID", "VSS") + UNIT,
    "dummy_right": ("VSS", "VSS", "VSS") + UNIT,
}
PLATE = 29.85
CAPS = {"Cmid_%d" % n: ("MID", "VSS", PLATE, PLATE) for n in range(1, 17)}  # top, bottom, w, l

PORTS = ("VDD", "VSS", "EN", "MID")
PROBED = ("top", "bottom")     # inner nets that the block bench reads

# ARRAY
# Units bottom to top in the schematic's order, every one drawn the same way round, with the
# net on each head (left, right). Neighbours that share a net are joined by a met1 bar.
ARRAY = [
    ("dummy_left", "VSS", "VSS"),
    ("Rup_1", "top", "up_1"),
    ("Rdn_1", "MID", "dn_1"),
    ("Rdn_2", "dn_2", "dn_1"),
    ("Rup_2", "up_2", "up_1"),
    ("Rup_3", "up_2", "up_3"),
    ("Rdn_3", "dn_2", "dn_3"),
    ("Rdn_4", "bottom", "dn_3"),
    ("Rup_4", "MID", "up_3"),
    ("dummy_right", "VSS", "VSS"),
]
UNIT_GAP = 0.48            # poly.9 between units
HEAD = 2.3                 # the unit's default head
RESISTOR_CLEARANCE = 1.0   # implants to the tap strips

# TRUNKS, LEFT TO RIGHT
# Vertical wiring is met1 and horizontal wiring met2 left of the array, so that nothing
# needs met3, which is the plates' VSS sheet.
TRUNKS = ["VSS", "EN", "EN_b", "VDD", "top", "bottom", "MID", "dn_2"]
TRUNK_PITCH = 0.8

# PLATES AND PINS
PLATE_GAP = 1.2            # capm.2a is 0.84
PLATE_COUNT = 4            # a side
PLATE_MARGIN = 1.0         # met3 beyond the capm
CAPM_X = 2.2               # leaves the VSS pin 1.4 um from the capm
STUB_WIDTH = 0.8
STUB_SPACE = 0.6
VIA2_CLEARANCE = 0.1       # capm.8


def bar(sheet, layer, x, y1, y2, width=0.4):
    sheet.rect(layer, x - width / 2, y1, x + width / 2, y2)


def via_up(sheet, x, y):
    """met1 to met2 with room for the via on both."""
    sheet.via(x, y)
    sheet.square("met1", x, y, 0.4)
    sheet.square("met2", x, y, 0.4)


def via2(sheet, x, y):
    sheet.square("via2", x, y, 0.2)
    sheet.square("met2", x, y, 0.4)


def pad_short_gates(sheet, bottom):
    """Widen the contact end of any gate narrower than its licon needs."""
    need = 0.17 + 2 * 0.05
    for shape in list(sheet.cell.shapes(sheet.index["poly"]).each()):
        box = shape.dbox
        if box.width() < need and abs(box.bottom - bottom) < 1e-6:
            middle = box.center().x
            sheet.rect("poly", middle - need / 2, bottom, middle + need / 2, bottom + 0.33)


def main(path=GDS):
    opamp.check_netlist(NETLIST, MOS, RES, CAPS)
    sheet = Sheet("vmid_div")
    x0 = 1.6
    x_left = 0.5
    stack = Stack(sheet, x0, TRUNKS, MOS)
    stack.space(1.0)

    # PMOS IN ONE N-WELL
    well_start = stack.tap("VDD", well=True)
    stack.row(["MEN_inv_p", "MEN_top", "MEN_top"])
    well_end = stack.tap("VDD", well=True)

    # NMOS
    stack.space(1.0)
    stack.tap("VSS")
    row_y = stack.row(["MEN_inv_n", "MEN_bottom"])
    pad_short_gates(sheet, row_y - opamp.GATE_CONTACT)
    stack.tap("VSS")

    right = stack.right + 1.2
    stack.finish(x_left, right)
    sheet.rect("nwell", x_left - WELL, well_start - TAP / 2 - WELL, right + WELL, well_end + TAP / 2 + WELL)

    # BLOCK TRACKS
    # The VSS tap strips also drop to the plates' met3 left of the capm.
    column = right + 1.0
    xs = {net: column + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    spans = {}

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    for net, y, left in sheet.tracks:
        start = left - 0.16
        if net == "VSS" and any(abs(y - centre) < 1e-6 for centre, _, _ in stack.taps):
            start = x_left + 0.1
            via2(sheet, x_left + 0.5, y)
        sheet.rect("met2", start, y - 0.15, xs[net] + 0.2, y + 0.15)
        via_up(sheet, xs[net], y)
        reach(net, y)

    # OUTGOING TRACKS
    # EN, VDD and MID run on met2 under the array's end to their pins.
    outgoing = {}
    y = stack.y + 0.6
    for net in ("EN", "VDD", "MID"):
        outgoing[net] = y
        via_up(sheet, xs[net], y)
        reach(net, y)
        y += 0.8

    # RESISTOR ARRAY BETWEEN TAP STRIPS
    width, length = UNIT
    pitch = width + UNIT_GAP
    array_x = xs[TRUNKS[-1]] + 1.0
    array_end = array_x + length + 2 * HEAD
    low_tap = y + 0.6
    array_y = low_tap + TAP / 2 + RESISTOR_CLEARANCE + 0.2
    heads = []
    for index, (name, _, _) in enumerate(ARRAY):
        assert RES[name][3:] == UNIT
        heads.append(resistor(sheet, array_x, array_y + index * pitch, width, length, HEAD))
    array_top = array_y + (len(ARRAY) - 1) * pitch + width
    for layer in ("rpm", "psdm", "npc"):
        sheet.rect(layer, array_x - 0.2, array_y - 0.2, array_end + 0.2, array_top + 0.2)
    high_tap = array_top + 0.2 + RESISTOR_CLEARANCE + TAP / 2
    for centre in (low_tap, high_tap):
        tap_strip(sheet, array_x, array_end, centre, "VSS", False)
        sheet.tracks.pop()
        sheet.rect("met2", array_x + 0.1, centre - 0.2, array_end - 0.1, centre + 0.2)

    # HEADS
    # Left heads reach their trunks on met2 stubs; the right heads' chain links are bars and
    # one met2 column, and the dummies drop to the nearer tap strip.
    left_x = array_x + 0.3
    right_column = heads[0][1][0] - 0.85
    links = {}
    for index, (_, _, right_net) in enumerate(ARRAY):
        links.setdefault(right_net, []).append(index)
    column_links = sorted(units for net, units in links.items() if net != "VSS" and units[1] - units[0] > 1)
    assert all(before[1] < after[0] for before, after in zip(column_links, column_links[1:]))
    for index, (_, left_net, right_net) in enumerate(ARRAY):
        (_, middle), _ = heads[index]
        if left_net in xs and left_net != "VSS":
            sheet.rect("met2", xs[left_net] - 0.2, middle - 0.15, left_x + 0.2, middle + 0.15)
            via_up(sheet, xs[left_net], middle)
            sheet.via(left_x, middle)
            reach(left_net, middle)
        if any(index in units for units in column_links):
            sheet.via(right_column, middle)
            sheet.square("met2", right_column, middle, 0.4)
    for side, bar_x in ((0, array_x + 1.9), (1, heads[0][1][0] + 0.75)):
        for index, (_, *nets) in enumerate(ARRAY):
            if index + 1 < len(ARRAY) and nets[side] == ARRAY[index + 1][1 + side] and nets[side] != "VSS":
                bar(sheet, "met1", bar_x - 0.5, heads[index][side][1], heads[index + 1][side][1])
        bar(sheet, "met1", bar_x, low_tap, heads[0][side][1])
        bar(sheet, "met1", bar_x, heads[-1][side][1], high_tap)
    for first, last in column_links:
        bar(sheet, "met2", right_column, heads[first][1][1], heads[last][1][1], 0.3)

    # TRUNKS
    for net, (low, high) in spans.items():
        bar(sheet, "met1", xs[net], low - 0.2, high + 0.2, 0.3)

    # PLATES
    # One met3 sheet on VSS under all sixteen capm, one met4 sheet on MID over them.
    block = PLATE_COUNT * PLATE + (PLATE_COUNT - 1) * PLATE_GAP
    capm_y = PLATE_MARGIN
    top_edge = capm_y + block + PLATE_MARGIN
    met3_right = CAPM_X + block + PLATE_MARGIN
    assert array_end + 0.2 < met3_right and high_tap + 0.5 < capm_y + block
    sheet.rect("met3", 0.0, 0.0, met3_right, top_edge)
    for row in range(PLATE_COUNT):
        for column_index in range(PLATE_COUNT):
            step = PLATE + PLATE_GAP
            plate(sheet, CAPM_X + column_index * step, capm_y + row * step, PLATE, PLATE)
    sheet.rect("met4", CAPM_X, capm_y, CAPM_X + block, capm_y + block)

    # The array's tap strips reach the VSS sheet through via2 in the gaps between plates.
    gaps = [CAPM_X + (n + 1) * (PLATE + PLATE_GAP) - PLATE_GAP / 2 for n in range(PLATE_COUNT - 1)]
    assert PLATE_GAP / 2 - 0.1 >= VIA2_CLEARANCE
    for centre in (low_tap, high_tap):
        for x in gaps:
            if array_x + 0.3 < x < array_end - 0.3:
                sheet.square("via2", x, centre, 0.2)

    # PINS
    # Each pin is a met3 stub up to the top edge, clear of the plates. VSS is the sheet's own
    # left margin. MID takes the met4 sheet through via3 at the foot of its stub, which keeps
    # the stub's upper length on met3 alone.
    stub_x = {"VSS": STUB_WIDTH / 2}
    x = met3_right + STUB_SPACE
    for net in ("MID", "VDD", "EN"):
        stub_x[net] = x + STUB_WIDTH / 2
        x += STUB_WIDTH + STUB_SPACE
    stub_low = {"VSS": top_edge - 5.0}
    for net, y in outgoing.items():
        stub = stub_x[net]
        sheet.rect("met2", xs[net] - 0.2, y - 0.2, stub + 0.2, y + 0.2)
        sheet.square("via2", stub, y, 0.2)
        stub_low[net] = y - 0.4
    for net in PORTS:
        stub = stub_x[net]
        sheet.rect("met3", stub - STUB_WIDTH / 2, stub_low[net], stub + STUB_WIDTH / 2, top_edge)
        sheet.label(net, stub, top_edge - 1.0)
    bridge = (stub_low["MID"] + 0.5, stub_low["MID"] + 12.5)
    sheet.rect("met4", CAPM_X + block, bridge[0], stub_x["MID"] + STUB_WIDTH / 2, bridge[1])
    sheet.cuts("via3", stub_x["MID"], bridge[0] + 0.3, bridge[1] - 0.3, 0.2, 0.3)

    # PROBED NETS
    # The bench reads the switches' drops on top and bottom, so their trunks carry labels.
    text_layer = sheet.layout.layer(68, 5)
    for net in PROBED:
        low, high = spans[net]
        sheet.cell.shapes(text_layer).insert(db.DText(net, db.DTrans(db.DVector(xs[net], (low + high) / 2))))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    box = sheet.cell.dbbox()
    print("vmid_div: %.2f um x %.2f um, %.0f um^2" % (box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main(*sys.argv[1:])
