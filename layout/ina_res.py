import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ina_res.gds")

# LAYERS
LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "rpm": (86, 20), "psdm": (94, 20), "npc": (95, 20),
    "met3_label": (70, 5),
}

# UNIT
WIDTH = 5.73
LENGTH = 86.99
HEAD = 2.3                  # poly beyond the body, licon.1c needs about 2.1
GAP = 0.48                  # poly to poly between units
PITCH = WIDTH + GAP

# Array order and the net on each head (top, bottom). The chain of units runs
# OUT r3a_mid N O1 r1a_mid G1 G2 r1b_mid O2 P r3b_mid VR, so taking its nets
# alternately top and bottom puts every net on one side of the array.
UNITS = [
    ("dummy_left", "VSS", "VSS"),
    ("R3a_1", "N", "r3a_mid"),
    ("R2a", "N", "O1"),
    ("R3a_2", "OUT", "r3a_mid"),
    ("R1a_1", "r1a_mid", "O1"),
    ("R1b_1", "G2", "r1b_mid"),
    ("Rg", "G2", "G1"),
    ("R1b_2", "O2", "r1b_mid"),
    ("R1a_2", "r1a_mid", "G1"),
    ("R3b_1", "r3b_mid", "P"),
    ("R2b", "O2", "P"),
    ("R3b_2", "r3b_mid", "VR"),
    ("dummy_right", "VSS", "VSS"),
]

PORTS = ("O1", "G1", "G2", "O2", "N", "P", "OUT", "VR", "VSS")

# STRAPS
# Every head has the same met1 stub out to the last track, and a via only on its own net's track.
STUB_WIDTH = 1.6
TRACK_WIDTH = 1.0
TRACK_FIRST = 1.5           # head edge to the centre of the first track
TRACK_PITCH = 2.0
TRACKS = {"top": [["N", "G2", "O2"], ["r1a_mid", "r3b_mid"]],
          "bottom": [["r3a_mid", "r1b_mid", "P"], ["O1", "G1"]]}
STUB_LENGTH = TRACK_FIRST + TRACK_PITCH + TRACK_WIDTH / 2 + 0.3

# PIN STUBS
# Every port rises on met3 to the array's top edge, where the channel's straps meet it. The
# stubs of the nets tracked below the array cross it over the units; x is each stub's centre.
PIN_X = {"N": 12.18, "OUT": 21.495, "O1": 25.0, "G2": 37.0, "G1": 42.5, "O2": 48.5, "P": 61.0,
         "VR": 71.175, "VSS": 3.0}
PIN_WIDTH = 0.6

# GUARD RING
RING_WIDTH = 0.41
RING_CLEARANCE_X = 1.5      # poly to the ring's inner edge
RING_CLEARANCE_Y = 1.0      # stub end to the ring's inner edge


def add(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def array(cell, layer, left, bottom, right, top, size, space, margin):
    """Fill a box with square cuts, centred, at least margin inside."""
    pitch = size + space
    columns = int((right - left - 2 * margin - size) / pitch + 1e-9) + 1
    rows = int((top - bottom - 2 * margin - size) / pitch + 1e-9) + 1
    x0 = round((left + right - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
    y0 = round((bottom + top - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            add(cell, layer, x, y, x + size, y + size)


def head(cell, layer, x, low, high, body):
    """Contact slots, li, mcon and the met1 plate of one head between low and high."""
    for slot in range(8):
        left = x + 0.285 + slot * 0.71
        add(cell, layer["licon"], left, low + 0.15, left + 0.19, high - 0.15)

    # Magic takes the whole head as the resistor's contact and starts the body 0.08 um
    # inside 66/13, so the li goes that far over the body, as in the kit's own generator.
    li_low, li_high = (low, high + 0.08) if body > high else (low - 0.08, high)
    add(cell, layer["li"], x, li_low, x + WIDTH, li_high)
    array(cell, layer["mcon"], x + 0.2, low + 0.2, x + WIDTH - 0.2, high - 0.2, 0.17, 0.19, 0.0)
    add(cell, layer["met1"], x + 0.02, low + 0.02, x + WIDTH - 0.02, high - 0.02)


def unit(cell, layer, x, length):
    """One res_high_po with its body from y = 0 to length, returning the top of its poly."""
    top = length + HEAD
    add(cell, layer["poly"], x, -HEAD, x + WIDTH, top)
    add(cell, layer["poly_res"], x, 0, x + WIDTH, length)
    head(cell, layer, x, -HEAD, 0, length)
    head(cell, layer, x, length, top, 0)
    return top


def ring(cell, layer, left, bottom, right, top):
    """p-tap ring with licon, li, mcon and met1, inner edge on the given box."""
    outer = db.DBox(left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    band = db.Region(outer.to_itype(0.001)) - db.Region(db.DBox(left, bottom, right, top).to_itype(0.001))
    for name in ("tap", "li", "met1"):
        cell.shapes(layer[name]).insert(band)
    middle = RING_WIDTH / 2
    for cut in ("licon", "mcon"):
        sides = ((left - middle, right + middle, bottom - middle, True),
                 (left - middle, right + middle, top + middle, True),
                 (bottom + 0.4, top - 0.4, left - middle, False),
                 (bottom + 0.4, top - 0.4, right + middle, False))
        for low, high, across, horizontal in sides:
            count = int((high - low) / 0.5)
            start = low + (high - low - count * 0.5) / 2
            for step in range(count + 1):
                along = round((start + step * 0.5) / 0.005) * 0.005
                x, y = (along, across) if horizontal else (across, along)
                add(cell, layer[cut], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return outer


def main(path=GDS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ina_res")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # UNITS AND HEADS
    bottom_head = -HEAD
    top_head = LENGTH + HEAD
    tops = [unit(cell, layer, index * PITCH, LENGTH) for index, _ in enumerate(UNITS)]

    # IMPLANTS
    last = (len(UNITS) - 1) * PITCH + WIDTH
    add(cell, layer["rpm"], -0.2, bottom_head - 0.2, last + 0.2, top_head + 0.2)
    add(cell, layer["npc"], -0.095, bottom_head - 0.095, last + 0.095, top_head + 0.095)

    # STUBS AND TRACKS
    tracked, heads = {}, {}
    for side, edge, sign in (("top", top_head, +1), ("bottom", bottom_head, -1)):
        end = edge + sign * STUB_LENGTH
        centres = {}
        for row, nets in enumerate(TRACKS[side]):
            for net in nets:
                centres[net] = edge + sign * (TRACK_FIRST + row * TRACK_PITCH)
        spans = {}
        for index, (_, top_net, bottom_net) in enumerate(UNITS):
            net = top_net if side == "top" else bottom_net
            middle = index * PITCH + WIDTH / 2
            stub = (middle - STUB_WIDTH / 2, middle + STUB_WIDTH / 2)
            start = (tops[index] if side == "top" else bottom_head) - sign * 0.5
            add(cell, layer["met1"], stub[0], min(start, end), stub[1], max(start, end))
            if net in centres:
                y = centres[net]
                array(cell, layer["via"], stub[0], y - TRACK_WIDTH / 2, stub[1], y + TRACK_WIDTH / 2,
                      0.15, 0.17, 0.23)
                low, high = spans.get(net, (stub[0], stub[1]))
                spans[net] = (min(low, stub[0]), max(high, stub[1]))
            elif net in PORTS and net != "VSS":  # OUT and VR, each on one head
                heads[net] = (edge + end) / 2
        for net, (low, high) in spans.items():
            y = centres[net]
            add(cell, layer["met2"], low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
            if net in PORTS:
                tracked[net] = (low, high, y)

    # GUARD RING AND DUMMIES
    ring_bottom = bottom_head - STUB_LENGTH - RING_CLEARANCE_Y
    ring_top = top_head + STUB_LENGTH + RING_CLEARANCE_Y
    outer = ring(cell, layer, -RING_CLEARANCE_X, ring_bottom, last + RING_CLEARANCE_X, ring_top)
    for index, (_, top_net, _) in enumerate(UNITS):
        if top_net == "VSS":
            middle = index * PITCH + WIDTH / 2
            add(cell, layer["met1"], middle - STUB_WIDTH / 2, ring_bottom,
                middle + STUB_WIDTH / 2, bottom_head - STUB_LENGTH)
            add(cell, layer["met1"], middle - STUB_WIDTH / 2, top_head + STUB_LENGTH,
                middle + STUB_WIDTH / 2, ring_top)
    add(cell, layer["psdm"], outer.left - 0.125, outer.bottom - 0.125, outer.right + 0.125, outer.top + 0.125)

    # PIN STUBS AND LABELS
    # VSS drops onto the left dummy's met1 strap just inside the ring.
    heads["VSS"] = outer.top - RING_WIDTH - 0.55
    for net, x in PIN_X.items():
        if net in tracked:
            low, high, y = tracked[net]
            assert low + 0.3 < x < high - 0.3, f"{net}'s stub misses its track"
        else:
            y = heads[net]
            for cut in (-0.2, 0.2):
                add(cell, layer["via"], x + cut - 0.075, y - 0.075, x + cut + 0.075, y + 0.075)
            add(cell, layer["met2"], x - 0.4, y - 0.45, x + 0.4, y + 0.45)
        for cut in (-0.2, 0.2):
            add(cell, layer["via2"], x - 0.1, y + cut - 0.1, x + 0.1, y + cut + 0.1)
        add(cell, layer["met3"], x - PIN_WIDTH / 2, y - 0.4, x + PIN_WIDTH / 2, outer.top)
        cell.shapes(layer["met3_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, outer.top - 0.3))))
    assert set(PIN_X) == set(PORTS)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
