import importlib.util
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import opamp
from opamp import Sheet, Stack, channel, draw_row, resistor, stack_via, trunks

GDS = os.path.join(opamp.ROOT, "build", "gds", "trim_dac.gds")
NETLIST = os.path.join(opamp.ROOT, "cells", "trim_dac.spice")

# The netlist's generator gives the tree's node names. It is loaded under its own name because
# this script is called trim_dac too.
_spec = importlib.util.spec_from_file_location("trim_dac_netlist", os.path.join(opamp.ROOT, "cells", "trim_dac.py"))
netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(netlist)
BITS, TAPS, RT_UNITS, node, drive = netlist.BITS, netlist.TAPS, netlist.RT_UNITS, netlist.node, netlist.drive

# DEVICES
# Drain, gate, source, bulk, model, total w, l and the fingers drawn. A tree pair is drawn with
# generic nets: a and b are its two inputs, o its output, T and Tb the gate drives of its level.
# The a side is listed source first so that both sides share the middle output stripe.
PAIR = {
    "n_a": ("a", "Tb", "o", "VSS", "nfet_01v8_lvt", 15, 0.25, 2),
    "n_b": ("o", "T", "b", "VSS", "nfet_01v8_lvt", 15, 0.25, 2),
    "p_a": ("a", "T", "o", "VDD", "pfet_01v8_lvt", 20, 1, 2),
    "p_b": ("o", "Tb", "b", "VDD", "pfet_01v8_lvt", 20, 1, 2),
}
BLOCK = {"en_n": ("s0", "EN", "VSS", "VSS", "nfet_01v8", 20, 0.35, 4),
         "en_p": ("s128", netlist.STRING_TOP_GATE, "VDD", "VDD", "pfet_01v8", 40, 0.35, 8)}
for name, pin in [(str(bit), f"T{bit}") for bit in range(BITS)] + [("en", "EN")]:
    BLOCK["inv_n" + name] = (pin + "_b", pin, "VSS", "VSS", "nfet_01v8", 1, 0.5, 1)
    BLOCK["inv_p" + name] = (pin + "_b", pin, "VDD", "VDD", "pfet_01v8", 2, 0.5, 1)

SEGMENT = (0.69, 3.125)
RT_UNIT = (0.69, 105.05)
HEAD = 2.3

# TRUNKS, LEFT TO RIGHT
# Ports alternate with inner nets, so that each port's stub at the top edge has an empty
# neighbour on either side once the inner trunks have stopped below it.
PORT_TRUNKS = ["VSS", "VDD", "EN"] + [f"T{bit}" for bit in range(BITS - 1, -1, -1)]
INNER_TRUNKS = ["EN_b", "s128", None] + [f"T{bit}_b" for bit in range(BITS - 1, -1, -1)]
TRUNKS = [net for pair in zip(PORT_TRUNKS, INNER_TRUNKS) for net in pair]
PORTS = ("VDD", "VSS", "EN", "T6", "T5", "T4", "T3", "T2", "T1", "T0", "MID", "OUT")

# TREE GEOMETRY, um
COLUMN = 10.0              # one column holds a subtree of eight string taps
COLUMNS = TAPS // 8
TREE_RIGHT = COLUMN * COLUMNS
SLOT = 1.25                # met3 verticals, one a string tap
PAIR_HEIGHT = 10.0         # the PMOS fingers; the NMOS ones are 7.5
GATE_PITCH = 0.56
TRACK_PITCH = 0.56
CHANNEL_PITCH = 0.7
CHANNEL_TRACKS = 8
# Subtree rows from the top: four pairs of level 0, two of level 1 below their inputs, one of level 2.
ROWS = [(0, 0), (0, 1), (1, 0), (0, 2), (0, 3), (1, 1), (2, 0)]   # level, pair in the column
RT_PITCH = 1.3
RT_X = 161.5
RT_Y = 1.5
TRUNK_PITCH = 0.8
TRUNK_RIGHT = -2.0
STUB = 2.5                 # port stubs at the top edge, 0.6 um wide


def column_left(column):
    """Columns run right to left so that s0 ends up beside Rt and s128 beside the trunks."""
    return TREE_RIGHT - COLUMN * (column + 1)


def slot_x(column, index):
    return column_left(column) + COLUMN - SLOT / 2 - SLOT * index


def tap_x(tap):
    return TREE_RIGHT - SLOT / 2 - SLOT * tap


def segment_x(segment):
    return TREE_RIGHT - SLOT - SLOT * segment


def last_column(level, index):
    """The last row holds levels 3 to 6 in order across the columns, each pair between its inputs."""
    return index * (1 << (level - 2)) + (1 << (level - 3)) - 1


class Wires:
    """The tree's met3 verticals, on the slots of their column, and its met2 runs in the channel
    under the last row, each on the first slot or track that is free."""

    def __init__(self, sheet, channel_y):
        self.sheet = sheet
        self.used = {}
        self.channel_y = channel_y
        self.channel_used = [[] for _ in channel_y]

    def free(self, x, low, high):
        return all(high + 0.8 < a or low - 0.8 > b for a, b in self.used.get(round(x, 3), []))

    def vertical(self, column, y1, y2, x=None, vias=(True, True)):
        low, high = min(y1, y2), max(y1, y2)
        if x is None:
            x = next((slot_x(column, i) for i in range(8) if self.free(slot_x(column, i), low, high)), None)
            if x is None:
                sys.exit("trim_dac: no free slot in column %d between %.2f and %.2f" % (column, low, high))
        assert self.free(x, low, high), (column, x, low, high)
        self.used.setdefault(round(x, 3), []).append((low, high))
        self.sheet.rect("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        for y, via in zip((y1, y2), vias):
            if via:
                self.sheet.square("via2", x, y, 0.2)
        return x

    def reserve(self, index, left, right):
        self.channel_used[index].append((left, right))
        return self.channel_y[index]

    def track(self, left, right):
        for index, spans in enumerate(self.channel_used):
            if all(right + 0.6 < a or left - 0.6 > b for a, b in spans):
                spans.append((left, right))
                return self.channel_y[index]
        sys.exit("trim_dac: the channel is full")

    def connect(self, source, target):
        """source and target are (column, y of a met2 track in that column)."""
        (column1, y1), (column2, y2) = source, target
        if column1 == column2:
            self.vertical(column1, y1, y2)
            return
        spans = [column_left(c) for c in (column1, column2)]
        y = self.track(min(spans), max(spans) + COLUMN)
        x1 = self.vertical(column1, y1, y)
        x2 = self.vertical(column2, y, y2)
        self.sheet.rect("met2", min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15)


# TREE
def pair(sheet, column, diff_y, gate_y, track_y, nets, drawn):
    """One pair of transmission gates sharing their output, NMOS and PMOS side by side.
    Odd physical columns are mirrored so that neighbours share their well and their taps."""
    left = column_left(column)
    mirrored = int(round(left / COLUMN)) % 2 == 1
    n_x, p_x = (left + 6.95, left + 0.93) if mirrored else (left + 0.6, left + 3.62)
    stripes, gates = [], []
    for x, slots in ((n_x, ["n_a", "n_a", "n_b", "n_b"]), (p_x, ["p_a", "p_a", "p_b", "p_b"])):
        row_stripes, row_gates, _ = draw_row(sheet, x, diff_y, slots, devices=PAIR)
        stripes += row_stripes
        gates += row_gates

    # The 0.25 um NMOS gates are too narrow to enclose their contact, so each gets a pad.
    for _, x, _ in gates[:4]:
        sheet.rect("poly", x - 0.135, diff_y - 0.55, x + 0.135, diff_y - 0.215)
    sheet.rect("lvtn", min(n_x, p_x) - 0.18, diff_y - 0.18, max(n_x + 2.45, p_x + 5.45) + 0.18,
               diff_y + PAIR_HEIGHT + 0.18)

    channel(sheet, [(nets[net], x, end) for net, x, end in gates], gate_y, -1)
    local = {nets[net]: track_y + TRACK_PITCH * index for index, net in enumerate(("o", "b", "a"))}
    channel(sheet, [(nets[net], x, end) for net, x, end in stripes], local, +1)
    for y in local.values():
        sheet.rect("met2", left + 0.3, y - 0.15, left + COLUMN - 0.3, y + 0.15)
    for drain, gate, source, bulk, model, width, length, _ in PAIR.values():
        drawn.append((model, width, length, nets[gate], bulk, frozenset((nets[drain], nets[source]))))
    return local


def leaf(tap):
    name = node(0, tap)
    return "MID" if name == f"s{TAPS // 2}" else name


def tap_strip(sheet, x, low, high, net):
    """A vertical tap on a column boundary; VSS reaches down to its met1 rail, VDD to its met2 rail."""
    well = net == "VDD"
    sheet.rect("tap", x - 0.3, low, x + 0.3, high)
    sheet.rect("nsdm" if well else "psdm", x - 0.425, low - 0.125, x + 0.425, high + 0.125)
    sheet.cuts("licon", x, low + 0.2, high - 0.2, 0.17, 0.17)
    sheet.rect("li", x - 0.165, low + 0.05, x + 0.165, high - 0.05)
    sheet.cuts("mcon", x, low + 0.2, high - 0.2, 0.17, 0.19)
    bottom = 1.1 if well else 0.0
    sheet.rect("met1", x - 0.2, bottom, x + 0.2, high)
    if well:
        sheet.via(x, 1.3)
        sheet.rect("nwell", x - 6.6, low - 0.3, x + 6.6, high + 0.3)


def row_geometry(base, gate_count):
    gate_y = [base + 0.3 + GATE_PITCH * index for index in range(gate_count)]
    diff_y = gate_y[-1] + 0.95
    track_y = diff_y + PAIR_HEIGHT + 0.55
    return gate_y, diff_y, track_y, track_y + 2 * TRACK_PITCH + 0.3


# INVERTERS AND THE VDD SWITCH
def block(sheet, x, base):
    """The gate drives and the VDD switch, in rows four inverters wide to keep the strip narrow."""
    stack = Stack(sheet, x, TRUNKS, BLOCK)
    stack.y = base
    inverters = [str(bit) for bit in range(BITS - 1, -1, -1)] + ["en"]
    stack.tap("VSS")
    for half in (inverters[:4], inverters[4:]):
        stack.row([f"inv_n{name}" for name in half])
        stack.tap("VSS")
    stack.space(1.0)
    well_start = stack.tap("VDD", well=True)
    for half in (inverters[:4], inverters[4:]):
        stack.row([f"inv_p{name}" for name in half])
        stack.tap("VDD", well=True)
    stack.row(["en_p"] * 8)
    well_end = stack.tap("VDD", well=True)
    right = stack.right + 1.2
    stack.finish(x - 1.6, right)
    sheet.rect("nwell", x - 1.6 - opamp.WELL, well_start - 0.6, right + opamp.WELL, well_end + 0.6)
    return right, stack.y


def clashes(tracks, buses, xs):
    """Trunk feeds of the block (run left of their trunk) against buses (run right of theirs)."""
    return any(net != other and abs(y - bus_y) < 0.7 and xs[other] - 0.2 < xs[net] + 0.5
               for net, y, _ in tracks for other, bus_y in buses)


def check_netlist(drawn):
    """The drawn devices, each as model, w, l, gate, bulk and its two channel ends, against the netlist."""
    devices, resistors, _ = opamp.read_netlist(NETLIST)
    listed = [(model, width, length, gate, bulk, frozenset((drain, source)))
              for drain, gate, source, bulk, model, width, length in devices.values()]

    def order(entry):
        return entry[:5] + (sorted(entry[5]),)

    if sorted(listed, key=order) != sorted(drawn, key=order):
        sys.exit("trim_dac: the drawn devices differ from %s" % NETLIST)
    sizes = sorted((width, length) for _, _, _, width, length in resistors.values())
    expected = sorted([SEGMENT] * (TAPS + 2) + [RT_UNIT] * (RT_UNITS + 2))
    if sizes != expected:
        sys.exit("trim_dac: the resistors differ from %s" % NETLIST)


def main(path=GDS):
    sheet = Sheet("trim_dac")
    drawn = []

    # VERTICAL PLAN
    channel_y = [2.4 + CHANNEL_PITCH * index for index in range(CHANNEL_TRACKS)]
    last_base = channel_y[-1] + 0.5
    last_gates = [name for level in range(3, BITS) for name in (drive(level), drive(level) + "_b")]
    last = row_geometry(last_base, len(last_gates))
    rows = []
    base = last[3]
    for _ in ROWS:
        rows.insert(0, row_geometry(base, 2))
        base = rows[0][3]
    tree_top = base
    string_y = tree_top + 1.5
    string_top = string_y + 2 * HEAD + SEGMENT[1]
    low_head = string_y + 1.15
    high_head = string_top - 1.15
    enable_y = string_top + 0.7
    top = enable_y + 0.8

    xs = {net: TRUNK_RIGHT - TRUNK_PITCH * (len(TRUNKS) - 1 - index) for index, net in enumerate(TRUNKS) if net}

    # Buses run right from their trunks; the block's feeds must keep off their y.
    buses = [("s128", low_head), ("EN", enable_y)]
    for (level, _), (gate_y, _, _, _) in zip(ROWS, rows):
        buses += [(drive(level), gate_y[0]), (drive(level) + "_b", gate_y[1])]
    buses += list(zip(last_gates, last[0]))

    scratch = Sheet("scratch")
    right, height = block(scratch, 0.0, 0.0)
    block_x = xs[TRUNKS[0]] - 1.0 - right
    block_base = top - STUB - 1.5 - height
    while clashes([(net, y + block_base, x) for net, y, x in scratch.tracks], buses, xs):
        block_base -= 0.05
        if block_base < tree_top - 60:
            sys.exit("trim_dac: no place for the inverters clear of the buses")
    block(sheet, block_x, block_base)
    spans = trunks(sheet, xs)
    sheet.tracks = []

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    # SUBTREES
    local = {}
    for column in range(COLUMNS):
        for row, ((level, index), (gate_y, diff_y, track_y, _)) in enumerate(zip(ROWS, rows)):
            pair_index = column * (4 >> level) + index
            nets = {"a": node(level, 2 * pair_index), "b": node(level, 2 * pair_index + 1),
                    "o": node(level + 1, pair_index), "T": drive(level), "Tb": drive(level) + "_b"}
            if level == 0:
                nets["a"], nets["b"] = leaf(2 * pair_index), leaf(2 * pair_index + 1)
            gates = {drive(level): gate_y[0], drive(level) + "_b": gate_y[1]}
            local[column, row] = pair(sheet, column, diff_y, gates, track_y, nets, drawn)

    # LAST ROW, LEVELS 3 TO 6 IN ORDER ACROSS THE COLUMNS
    gate_y, diff_y, track_y, _ = last
    last_gate_y = dict(zip(last_gates, gate_y))
    for level in range(3, BITS):
        for index in range(TAPS >> (level + 1)):
            column = last_column(level, index)
            nets = {"a": node(level, 2 * index), "b": node(level, 2 * index + 1),
                    "o": node(level + 1, index), "T": drive(level), "Tb": drive(level) + "_b"}
            gates = {net: last_gate_y[net] for net in (drive(level), drive(level) + "_b")}
            local[column, "last"] = pair(sheet, column, diff_y, gates, track_y, nets, drawn)

    # The channel's first track is kept for the root's output, which lands on Rt's first head.
    root = last_column(BITS - 1, 0)
    wires = Wires(sheet, channel_y)
    wires.reserve(0, column_left(root), RT_X + RT_PITCH + 1.0)

    # GATE BUSES
    for net, y in buses[2:]:
        sheet.rect("met2", xs[net] - 0.2, y - 0.15, TREE_RIGHT - 0.3, y + 0.15)
        sheet.square("via2", xs[net], y, 0.2)
        reach(net, y)

    # TAPS AND WELLS ON THE COLUMN BOUNDARIES
    for boundary in range(COLUMNS + 1):
        tap_strip(sheet, COLUMN * boundary, last_base, tree_top, "VDD" if boundary % 2 else "VSS")

    # STRING
    for segment in range(-1, TAPS + 1):
        resistor(sheet, segment_x(segment) - 0.345, string_y, SEGMENT[0], SEGMENT[1], HEAD, vertical=True)
    for layer in ("rpm", "psdm", "npc"):
        sheet.rect(layer, segment_x(TAPS) - 0.545, string_y - 0.2, segment_x(-1) + 0.545, string_top + 0.2)
    for tap in range(1, TAPS):
        y = low_head if tap % 2 == 0 else high_head
        sheet.rect("met1", segment_x(tap) - 0.2, y - 0.2, segment_x(tap - 1) + 0.2, y + 0.2)
    sheet.rect("met1", segment_x(0) - 0.2, low_head - 0.2, tap_x(0) + 0.2, low_head + 0.2)
    for tap in range(TAPS):
        y = low_head if tap % 2 == 0 else high_head
        stack_via(sheet, tap_x(tap), y, 3)
        column, index = divmod(tap, 8)
        row = ROWS.index((0, index // 2))
        wires.vertical(column, y, local[column, row][leaf(tap)], x=tap_x(tap), vias=(False, True))

    # Dummies: straps to the VSS taps at either end of the tree.
    for segment, boundary in ((-1, TREE_RIGHT), (TAPS, 0.0)):
        x = segment_x(segment)
        sheet.rect("met1", x - 0.2, tree_top - 0.5, x + 0.2, high_head + 1.0)
        sheet.rect("met1", min(x, boundary) - 0.2, tree_top - 0.5, max(x, boundary) + 0.2, tree_top - 0.1)

    # MID's stub rises from its tap over the string.
    mid_x = tap_x(TAPS // 2)
    sheet.rect("met3", mid_x - 0.3, low_head - 0.3, mid_x + 0.3, top)
    sheet.label("MID", mid_x, top - 1.0)

    # s128 runs left to its trunk.
    sheet.via(segment_x(TAPS - 1), low_head)
    sheet.rect("met2", xs["s128"] - 0.2, low_head - 0.15, segment_x(TAPS - 1) + 0.2, low_head + 0.15)
    sheet.square("via2", xs["s128"], low_head, 0.2)
    reach("s128", low_head)

    # TREE WIRING
    for column in range(COLUMNS):
        for row, (level, index) in enumerate(ROWS):
            out = node(level + 1, column * (4 >> level) + index)
            source = (column, local[column, row][out])
            if level < 2:
                target = (column, local[column, ROWS.index((level + 1, index // 2))][out])
            else:
                parent = last_column(3, column // 2)
                target = (parent, local[parent, "last"][out])
            wires.connect(source, target)
    for level in range(3, BITS - 1):
        for index in range(TAPS >> (level + 1)):
            out = node(level + 1, index)
            column, parent = last_column(level, index), last_column(level + 1, index // 2)
            wires.connect((column, local[column, "last"][out]), (parent, local[parent, "last"][out]))

    # RT
    heads = []
    for unit in range(-1, RT_UNITS + 1):
        heads.append(resistor(sheet, RT_X + RT_PITCH * (unit + 1), RT_Y, RT_UNIT[0], RT_UNIT[1], HEAD, vertical=True))
    rt_right = RT_X + RT_PITCH * (RT_UNITS + 1) + RT_UNIT[0]
    for layer in ("rpm", "psdm", "npc"):
        sheet.rect(layer, RT_X - 0.2, RT_Y - 0.2, rt_right + 0.2, RT_Y + 2 * HEAD + RT_UNIT[1] + 0.2)
    units = heads[1:-1]
    for unit in range(RT_UNITS - 1):
        end = 1 if unit % 2 == 0 else 0
        (x1, y), (x2, _) = units[unit][end], units[unit + 1][end]
        sheet.rect("met1", x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)

    # ROOT TO RT
    (head_x, head_y) = units[0][0]
    y = wires.channel_y[0]
    x = wires.vertical(root, local[root, "last"]["tap"], y)
    sheet.rect("met2", x - 0.2, y - 0.15, head_x + 0.2, y + 0.15)
    sheet.via(head_x, y)
    assert abs(y - head_y) < 0.9

    # OUT: Rt's last unit ends at the top, under its own stub.
    out_x, out_y = units[-1][1]
    stack_via(sheet, out_x, out_y, 3)
    sheet.rect("met3", out_x - 0.3, out_y - 0.3, out_x + 0.3, top)
    sheet.label("OUT", out_x, top - 1.0)

    # EN SWITCH BESIDE THE STRING'S s0 END
    enable_x = RT_X + 3.0
    en_track = low_head
    en_diff = en_track - 0.55 - 5.0
    en_gate = en_diff - 0.95
    stripes, gates, _ = draw_row(sheet, enable_x, en_diff, ["en_n"] * 4, devices=BLOCK)
    channel(sheet, gates, {"EN": en_gate}, -1)
    channel(sheet, stripes, {"s0": en_track, "VSS": en_track + 0.56}, +1)
    sheet.rect("met2", tap_x(0) - 0.2, en_track - 0.15, max(x for net, x, _ in stripes if net == "s0") + 0.2,
               en_track + 0.15)
    strap_x = heads[-1][0][0]
    vss_y = en_track + 0.56
    sheet.rect("met2", min(x for net, x, _ in stripes if net == "VSS") - 0.2, vss_y - 0.15, strap_x + 0.2,
               vss_y + 0.15)
    sheet.via(strap_x, vss_y)
    jog_x = RT_X
    sheet.rect("met2", jog_x - 0.2, en_gate - 0.15, gates[-1][1] + 0.2, en_gate + 0.15)
    sheet.square("via2", jog_x, en_gate, 0.2)
    sheet.square("via2", jog_x, enable_y, 0.2)
    sheet.rect("met3", jog_x - 0.2, en_gate - 0.2, jog_x + 0.2, enable_y + 0.2)
    sheet.rect("met2", xs["EN"] - 0.2, enable_y - 0.15, jog_x + 0.2, enable_y + 0.15)
    sheet.square("via2", xs["EN"], enable_y, 0.2)
    reach("EN", enable_y)

    # Rt's dummies: straps from the VSS rail to their top heads, the right one on to the switch.
    for dummy, high in ((heads[0], heads[0][1][1] + 1.1), (heads[-1], vss_y + 0.2)):
        x = dummy[0][0]
        sheet.rect("met1", x - 0.2, 0.0, x + 0.2, high)

    # RAILS
    sheet.rect("met1", xs["VSS"] - 0.3, 0.0, strap_x + 0.2, 0.6)
    stack_via(sheet, xs["VSS"], 0.3, 3)
    reach("VSS", 0.3)
    sheet.rect("met2", xs["VDD"] - 0.3, 1.0, TREE_RIGHT - COLUMN + 0.3, 1.6)
    sheet.square("via2", xs["VDD"], 1.3, 0.2)
    reach("VDD", 1.3)

    # TRUNKS AND PORT STUBS
    for net, (low, high) in spans.items():
        x = xs[net]
        if net in PORTS:
            high = top
            sheet.rect("met3", x - 0.3, top - STUB, x + 0.3, top)
            sheet.label(net, x, top - 1.0)
        sheet.rect("met3", x - 0.2, low - 0.3, x + 0.2, high + 0.3 if net not in PORTS else high)
    for net in PORTS:
        assert net in spans or net in ("MID", "OUT"), net

    check_netlist(drawn + [(BLOCK[name][4], BLOCK[name][5], BLOCK[name][6], BLOCK[name][1], BLOCK[name][3],
                            frozenset((BLOCK[name][0], BLOCK[name][2]))) for name in BLOCK])

    # Origin at the lower left corner, for the channel's placement.
    box = sheet.cell.dbbox()
    sheet.cell.transform(opamp.db.DTrans(-box.left, -box.bottom))
    box = sheet.cell.dbbox()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    print("trim_dac: %.1f um x %.1f um, %.0f um^2" % (box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main(*sys.argv[1:])
