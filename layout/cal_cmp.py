import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import opamp
from opamp import Sheet, Stack, WELL, TAP, interleave, resistor, tap_strip, trunks

GDS = os.path.join(opamp.ROOT, "build", "gds", "cal_cmp.gds")
NETLIST = os.path.join(opamp.ROOT, "cells", "cal_cmp.spice")

# DEVICES
# Drain, gate, source, bulk, model, total w, l and the fingers drawn, as in the op-amp.
MOS = {
    "Cin":     ("VSS", "inf", "VSS", "VSS", "nfet_01v8", 144, 10, 12),
    "Cref":    ("VSS", "reff", "VSS", "VSS", "nfet_01v8", 144, 10, 12),
    "Minv_n":  ("EN_b", "EN", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "Minv_p":  ("EN_b", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.5, 1),
    "Men_ib":  ("nbias", "EN", "IB", "VSS", "nfet_01v8", 1, 0.5, 1),
    "Mbias":   ("nbias", "nbias", "VSS", "VSS", "nfet_01v8", 4, 2, 1),
    "Mtail1":  ("tail1", "nbias", "VSS", "VSS", "nfet_01v8", 12, 2, 3),
    "Mtail2":  ("tail2", "nbias", "VSS", "VSS", "nfet_01v8", 4, 2, 1),
    "Min_p":   ("p1", "inf", "tail1", "VSS", "nfet_01v8", 200, 5, 16),
    "Min_n":   ("n1", "reff", "tail1", "VSS", "nfet_01v8", 200, 5, 16),
    "Cp1":     ("VSS", "p1", "VSS", "VSS", "nfet_01v8", 30, 10, 2),
    "Cn1":     ("VSS", "n1", "VSS", "VSS", "nfet_01v8", 30, 10, 2),
    "Mpair_p": ("d2", "n1", "tail2", "VSS", "nfet_01v8", 40, 4, 4),
    "Mpair_n": ("o2", "p1", "tail2", "VSS", "nfet_01v8", 40, 4, 4),
    "Mmir_d":  ("d2", "d2", "VDD", "VDD", "pfet_01v8_lvt", 10, 20, 1),
    "Mmir_o":  ("o2", "d2", "VDD", "VDD", "pfet_01v8_lvt", 10, 20, 1),
    "Mgain":   ("o3", "o2", "VDD", "VDD", "pfet_01v8_lvt", 10, 20, 1),
    "Msink":   ("o3", "nbias", "VSS", "VSS", "nfet_01v8", 2, 2, 1),
    "Mkeep":   ("o3", "nbias", "VDD", "VDD", "pfet_01v8", 0.42, 20, 1),
    "Mnor_pe": ("nor_mid", "EN_b", "VDD", "VDD", "pfet_01v8", 2, 0.5, 1),
    "Mnor_po": ("CMP", "o3", "nor_mid", "VDD", "pfet_01v8", 2, 0.5, 1),
    "Mnor_no": ("CMP", "o3", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "Mnor_ne": ("CMP", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
}

# RESISTOR CHAINS
# Each chain runs from its first net to its last through segments of one size.
FILTER = (0.35, 64.5, 16)      # w, l, segments a chain
LOAD = (1.41, 71.5, 8)
CHAINS = {"in": ("IN", "inf", FILTER), "ref": ("REF", "reff", FILTER),
          "load_p": ("VDD", "p1", LOAD), "load_n": ("VDD", "n1", LOAD)}


STEMS = {"in": "in_", "ref": "ref_", "load_p": "load_p", "load_n": "load_n"}


def chain_nets(prefix, first, last, count):
    inner = ["%s%d" % (STEMS[prefix], k) for k in range(1, count)]
    return [first] + inner + [last]


def resistor_table():
    table = {}
    for prefix, (first, last, (width, length, count)) in CHAINS.items():
        nets = chain_nets(prefix, first, last, count)
        name = {"in": "Rin", "ref": "Rref", "load_p": "Rload_p", "load_n": "Rload_n"}[prefix]
        for k in range(count):
            table["%s%d" % (name, k + 1)] = (nets[k], nets[k + 1], "VSS", width, length)
    return table


RES = resistor_table()

PORTS = ("VDD", "VSS", "EN", "IN", "REF", "CMP", "IB")
PROBED = ("inf", "p1", "n1")     # inner nets that the block bench reads

# TRUNKS, LEFT TO RIGHT
TRUNKS = ["VSS", "IN", "inf", "REF", "reff", "tail1", "p1", "n1", "tail2", "d2", "o2", "o3",
          "nbias", "IB", "EN_b", "EN", "nor_mid", "CMP", "VDD"]

# PLACEMENT, um
TRUNK_PITCH = 1.2          # 0.5 um of clear met3 beside each 0.6 um stub
STUB = 0.6
STUB_RISE = 0.5            # stub end above the rest of the cell
ROW_GAP = 0.48             # poly to poly between segments, implants merged
STAGGER = 3.0              # the second chain of a pair is shifted so that each chain's links clear the other's heads
HEAD = 2.3
RESISTOR_CLEARANCE = 1.0   # resistor implants to a tap strip
X0 = 1.6


def chain_pair(sheet, x, y, first, second):
    """Two chains of equal segments interleaved row by row, the second shifted right by
    STAGGER, each linked in a serpentine by met1 bars on its own heads. Returns the top of
    the block and, for each chain, the centres of its two free heads."""
    width, length, count = CHAINS[first][2]
    assert CHAINS[second][2] == CHAINS[first][2] and count % 2 == 0
    pitch = width + ROW_GAP
    ends = {}
    for index, prefix in enumerate((first, second)):
        shift = index * STAGGER
        heads = [resistor(sheet, x + shift, y + (2 * k + index) * pitch, width, length, HEAD)
                 for k in range(count)]
        for k in range(count - 1):
            side = 1 if k % 2 == 0 else 0
            (bar_x, low), (_, high) = heads[k][side], heads[k + 1][side]
            sheet.rect("met1", bar_x - 0.2, low - 0.2, bar_x + 0.2, high + 0.2)
        ends[prefix] = (heads[0][0], heads[-1][0])
    top = y + (2 * count - 1) * pitch + width
    right = x + STAGGER + length + 2 * HEAD
    for layer in ("rpm", "psdm", "npc"):
        sheet.rect(layer, x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    return top, right, ends


def main(path=GDS):
    opamp.check_netlist(NETLIST, MOS, RES, {})
    sheet = Sheet("cal_cmp")

    # LEFT COLUMN: RESISTORS
    # The loads sit at the bottom and the filters above them, with tap strips between.
    tap_y = TAP / 2
    load_y = tap_y + TAP / 2 + RESISTOR_CLEARANCE + 0.2
    load_top, load_right, load_ends = chain_pair(sheet, X0, load_y, "load_p", "load_n")
    middle_tap = load_top + 0.2 + RESISTOR_CLEARANCE + TAP / 2
    filter_y = middle_tap + TAP / 2 + RESISTOR_CLEARANCE + 0.2
    filter_top, filter_right, filter_ends = chain_pair(sheet, X0, filter_y, "in", "ref")
    top_tap = filter_top + 0.2 + RESISTOR_CLEARANCE + TAP / 2
    resistor_right = max(load_right, filter_right)
    for centre in (tap_y, middle_tap, top_tap):
        tap_strip(sheet, 0.0, resistor_right + 0.5, centre, "VSS", False)
    ends = dict(load_ends, **filter_ends)
    for prefix, (start, end) in ends.items():
        first, last, _ = CHAINS[prefix]
        for net, (head_x, head_y) in ((first, start), (last, end)):
            sheet.via(head_x, head_y)
            sheet.tracks.append((net, head_y, head_x))

    # LEFT COLUMN: MOS CAPACITORS
    stack = Stack(sheet, X0, TRUNKS, MOS)
    stack.space(top_tap + TAP / 2 + 0.6)
    # A tap strip between every two NMOS rows keeps all n-diffusion within 15 um of one (LU.2).
    stack.tap("VSS")
    for pattern in ("ABABAB", "BABABA", "ABABAB", "BABABA"):
        stack.row(interleave(pattern, "Cin", "Cref"))
        stack.tap("VSS")
    stack.row(interleave("ABBA", "Cp1", "Cn1"))
    stack.tap("VSS")
    left_right = max(stack.right, resistor_right) + 1.2
    stack.finish(0.0, left_right)

    # LEFT TRUNKS, BETWEEN THE COLUMNS
    left_nets = [net for net in TRUNKS if any(name == net for name, _, _ in sheet.tracks)]
    left_xs = {net: left_right + 1.2 + index * TRUNK_PITCH for index, net in enumerate(left_nets)}
    probes = {net: next((y, left_xs[net]) for name, y, _ in sheet.tracks if name == net) for net in PROBED}
    left_tracks = sheet.tracks
    left_spans = trunks(sheet, left_xs)
    sheet.tracks = []

    # RIGHT COLUMN: INPUT PAIR
    column_left = left_xs[left_nets[-1]] + 1.2
    stack = Stack(sheet, column_left + X0, TRUNKS, MOS)
    stack.tap("VSS")
    # Input pair in common centroid with dummies on tail1 at both ends
    for pattern in ("dAABBBBAAd", "dBBAAAABBd", "dBBAAAABBd", "dAABBBBAAd"):
        stack.row(interleave(pattern, "Min_p", "Min_n", "tail1"))
        stack.tap("VSS")

    # RIGHT COLUMN: SECOND STAGE, LOGIC AND BIAS
    stack.row(interleave("ABBA", "Mpair_p", "Mpair_n"))
    stack.tap("VSS")
    stack.row(interleave("BAAB", "Mpair_p", "Mpair_n"))
    stack.tap("VSS")
    stack.row(["Mnor_ne", "Mnor_no", "Minv_n", "Men_ib", "Msink", "Mbias", "Mtail1", "Mtail1",
               "Mtail1", "Mtail2"])
    stack.tap("VSS")

    # PMOS IN ONE N-WELL
    stack.space(1.0)
    well_start = stack.tap("VDD", well=True)
    stack.row(["Mmir_d", "Mmir_o", "Mgain"])
    stack.tap("VDD", well=True)
    stack.row(["Minv_p", "Mnor_pe", "Mnor_po", "Mkeep"])
    well_end = stack.tap("VDD", well=True)

    right = stack.right + 1.2
    stack.finish(column_left, right)
    well_top = well_end + TAP / 2 + WELL
    sheet.rect("nwell", column_left - WELL, well_start - TAP / 2 - WELL, right + WELL, well_top)

    # CHANNEL OVER THE RIGHT COLUMN
    # Each left trunk crosses in met2 above the n-well to its namesake on the right. These
    # heights reach into the left column, where a track beside a line must end on a trunk
    # left of the line's start.
    right_nets = {net for net, _, _ in sheet.tracks}
    crossing = [net for net in left_nets if net in right_nets or net in PORTS]
    channel_y = {net: well_top + 0.5 + index * opamp.PITCH for index, net in enumerate(crossing)}
    for net, y in channel_y.items():
        assert all(abs(track_y - y) > 0.6 for name, track_y, _ in left_tracks
                   if name != net and left_xs[name] > left_xs[net] - 1.0)
        sheet.square("via2", left_xs[net], y, 0.2)
        sheet.tracks.append((net, y, left_xs[net] - 0.1))
        low, high = left_spans[net]
        left_spans[net] = (min(low, y), max(high, y))

    # RIGHT TRUNKS AND PIN STUBS
    xs = {net: right + 1.2 + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    spans = trunks(sheet, xs)
    for net, (low, high) in left_spans.items():
        sheet.rect("met3", left_xs[net] - 0.2, low - 0.35, left_xs[net] + 0.2, high + 0.35)
    for net, (low, high) in spans.items():
        if net not in PORTS:
            sheet.rect("met3", xs[net] - 0.2, low - 0.35, xs[net] + 0.2, high + 0.35)
    top = sheet.cell.dbbox().top + STUB_RISE
    for net in PORTS:
        low, _ = spans[net]
        sheet.rect("met3", xs[net] - STUB / 2, low - 0.35, xs[net] + STUB / 2, top)
        sheet.label(net, xs[net], top - 0.3)

    # PROBED NETS
    text_layer = sheet.layout.layer(69, 5)
    for net, (y, x) in probes.items():
        sheet.cell.shapes(text_layer).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    box = sheet.cell.dbbox()
    print("cal_cmp: %.2f um x %.2f um, %.0f um^2" % (box.width(), box.height(), box.width() * box.height()))
    for net in PORTS:
        print("  %s: met3 x %.2f to %.2f at the top edge, y %.2f" % (net, xs[net] - STUB / 2, xs[net] + STUB / 2, top))


if __name__ == "__main__":
    main(*sys.argv[1:])
