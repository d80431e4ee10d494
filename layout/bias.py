import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import opamp
from opamp import Sheet, Stack, WELL, TAP, resistor, trunks

GDS = os.path.join(opamp.ROOT, "build", "gds", "bias.gds")
NETLIST = os.path.join(opamp.ROOT, "cells", "bias.spice")

# DEVICES
# Drain, gate, source, bulk, model, total w, l and the fingers drawn, as in the op-amp.
MOS = {
    "MN1":   ("nbias", "nbias", "VSS", "VSS", "nfet_01v8", 2, 4, 1),
    "MN2":   ("pbias", "nbias", "source", "VSS", "nfet_01v8", 8, 4, 4),
    "MP3":   ("nbias", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 20, 4, 2),
    "MP4":   ("pbias", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 20, 4, 2),
    "MPK":   ("kick", "nbias", "kick_top", "VDD", "pfet_01v8_lvt", 0.42, 20, 1),
    "MNK":   ("kick", "nbias", "VSS", "VSS", "nfet_01v8", 1, 1, 1),
    "MNS":   ("pbias", "kick", "nbias", "VSS", "nfet_01v8", 1, 1, 1),
    "MOUT0": ("IB0", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 40, 4, 4),
    "MOUT1": ("IB1", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 40, 4, 4),
    "MOUT2": ("IB2", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 40, 4, 4),
    "MOUT3": ("IB3", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 40, 4, 4),
    "MOUT4": ("IB4", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 20, 4, 2),
    "MOUT5": ("IB5", "pbias", "VDD", "VDD", "pfet_01v8_lvt", 10, 4, 1),
    "MEN_inv_n":    ("EN_b", "EN", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "MEN_inv_p":    ("EN_b", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.5, 1),
    "MEN_buf_n":    ("EN_buf", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "MEN_buf_p":    ("EN_buf", "EN_b", "VDD", "VDD", "pfet_01v8", 1, 0.5, 1),
    "MEN_pbias":    ("pbias", "EN_buf", "VDD", "VDD", "pfet_01v8", 1, 0.5, 1),
    "MEN_nbias":    ("nbias", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "MEN_kick_top": ("kick_top", "EN_b", "VDD", "VDD", "pfet_01v8", 1, 0.5, 1),
    "MEN_kick":     ("kick", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
}
RES = {"RS": ("source", "VSS", "VSS", 1.41, 107)}  # plus, minus, body, w, l

PORTS = ("VDD", "VSS", "EN", "IB0", "IB1", "IB2", "IB3", "IB4", "IB5")
PROBED = ("source", "nbias", "pbias", "kick")   # inner nets that the benches read, labelled too
TRUNKS = ["VSS", "source", "nbias", "kick", "pbias", "EN_b", "EN_buf", "kick_top", "EN", "VDD",
          "IB0", "IB1", "IB2", "IB3", "IB4", "IB5"]

# MIRROR ROW
# Pairs of 10/4 units that share a drain, so neighbouring pairs share a VDD stripe and the
# row is one diffusion. Every output is mirrored about the row's centre, where MP3 and MP4
# sit either side of MOUT4.
PAIRS = ["MOUT0", "MOUT1", "MOUT2", "MOUT3", "MP3", "MOUT4", "MP4", "MOUT3", "MOUT2", "MOUT1", "MOUT0"]
RESISTOR_CLEARANCE = 1.0   # implants of RS to the tap strips either side


def pmos_row():
    units = [name for name in PAIRS for _ in range(2)]
    mirrored = {name for name, entry in MOS.items()
                if entry[1] == "pbias" and entry[4].startswith("pfet") and name not in switch_row()}
    assert set(units) == mirrored and all(units.count(name) == MOS[name][7] for name in mirrored)
    return [("dummy", "VDD")] + units + [("dummy", "VDD")]


def switch_row():
    """The start-up pull-up and the PMOS of the power-down, which share no net with the mirror,
    and the comparator's single unit, which needs no matching and would break the row's pairs."""
    return ["MPK", "MEN_kick_top", "MEN_pbias", "MEN_buf_p", "MEN_inv_p", "MOUT5"]


def nmos_row():
    """MN2's four units around MN1, then the start-up pair and the NMOS of the power-down."""
    return [("dummy", "source"), "MN2", "MN2", "MN1", "MN2", "MN2", ("dummy", "source"),
            "MNS", "MEN_nbias", "MNK", "MEN_kick", "MEN_inv_n", "MEN_buf_n"]


def main(path=GDS):
    opamp.check_netlist(NETLIST, MOS, RES, {})
    sheet = Sheet("bias")
    x0 = 1.6
    stack = Stack(sheet, x0, TRUNKS, MOS)

    # RESISTOR BETWEEN TAP STRIPS
    low_tap = stack.tap("VSS")
    stack.space(RESISTOR_CLEARANCE)
    plus, _, _, width, length = RES["RS"]
    resistor_y = stack.y
    (left_x, left_y), (right_x, right_y) = resistor(sheet, x0, resistor_y, width, length)
    stack.space(width + RESISTOR_CLEARANCE)
    stack.tap("VSS")

    # The VSS head drops on met1 to the tap strip below, and the source head takes a met2 track.
    sheet.rect("met1", left_x - 0.2, low_tap, left_x + 0.2, left_y)
    sheet.via(right_x, right_y)
    sheet.tracks.append((plus, right_y, right_x))

    # NMOS
    stack.row(nmos_row())
    stack.tap("VSS")

    # PMOS IN ONE N-WELL
    stack.space(1.0)
    well_start = stack.tap("VDD", well=True)
    stack.row(switch_row())
    stack.tap("VDD", well=True)
    stack.row(pmos_row())
    well_end = stack.tap("VDD", well=True)

    right = max(stack.right, right_x + 1.15) + 1.2   # the resistor may reach past the rows
    stack.finish(0.0, right)
    sheet.rect("nwell", -WELL, well_start - TAP / 2 - WELL, right + WELL, well_end + TAP / 2 + WELL)

    # TRUNKS
    column = right + 1.0
    xs = {net: column + index * 0.8 for index, net in enumerate(TRUNKS)}
    spans = trunks(sheet, xs)
    for net, (low, high) in spans.items():
        sheet.rect("met3", xs[net] - 0.2, low - 0.35, xs[net] + 0.2, high + 0.35)

    # LABELS
    for net in PORTS + PROBED:
        low, high = spans[net]
        sheet.label(net, xs[net], (low + high) / 2)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    box = sheet.cell.dbbox()
    print("bias: %.1f um x %.1f um" % (box.width(), box.height()))


if __name__ == "__main__":
    main(*sys.argv[1:])
