import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import opamp
from opamp import Sheet, Stack, WELL, TAP, trunks

GDS = os.path.join(opamp.ROOT, "build", "gds", "pulldown.gds")
NETLIST = os.path.join(opamp.ROOT, "cells", "pulldown.spice")

# DEVICES
# Drain, gate, source, bulk, model, total w, l and the fingers drawn, as in the op-amp.
MOS = {
    "Minv_n": ("EN_b", "EN", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "Minv_p": ("EN_b", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.5, 1),
    "Mout":   ("OUT", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "Mvmid":  ("VMID", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
    "Mtia":   ("TIA_OUT", "EN_b", "VSS", "VSS", "nfet_01v8", 1, 0.5, 1),
}

PORTS = ("VDD", "VSS", "EN", "OUT", "VMID", "TIA_OUT")
TRUNKS = ["VSS", "EN", "EN_b", "OUT", "VMID", "TIA_OUT", "VDD"]

# PINS
# Every port ends in a met3 stub at the top edge, where the channel's straps land. The
# pitch keeps 0.5 um of clear met3 beside each stub.
STUB = 0.6
TRUNK_PITCH = 1.2
STUB_RISE = 0.5            # stub end above the rest of the cell


def main(path=GDS):
    opamp.check_netlist(NETLIST, MOS, {}, {})
    sheet = Sheet("pulldown")
    stack = Stack(sheet, 1.6, TRUNKS, MOS)

    # SWITCHES AND INVERTER NMOS
    # Mout and Mvmid share a VSS stripe, Mtia shares one with the inverter.
    stack.tap("VSS")
    stack.row(["Mout", "Mvmid", "Mtia", "Minv_n"])
    stack.tap("VSS")

    # INVERTER PMOS
    stack.space(1.0)
    well_start = stack.tap("VDD", well=True)
    stack.row(["Minv_p"])
    well_end = stack.tap("VDD", well=True)

    right = stack.right + 1.2
    stack.finish(0.0, right)
    well_top = well_end + TAP / 2 + WELL
    sheet.rect("nwell", -WELL, well_start - TAP / 2 - WELL, right + WELL, well_top)

    # TRUNKS AND PIN STUBS
    column = right + 1.2
    xs = {net: column + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    spans = trunks(sheet, xs)
    top = well_top + STUB_RISE
    for net, (low, high) in spans.items():
        if net in PORTS:
            sheet.rect("met3", xs[net] - STUB / 2, low - 0.35, xs[net] + STUB / 2, top)
            sheet.label(net, xs[net], top - 0.3)
        else:
            sheet.rect("met3", xs[net] - 0.2, low - 0.35, xs[net] + 0.2, high + 0.35)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    box = sheet.cell.dbbox()
    print("pulldown: %.2f um x %.2f um" % (box.width(), box.height()))
    for net in PORTS:
        print("  %s: met3 x %.2f to %.2f at the top edge, y %.2f" % (net, xs[net] - STUB / 2, xs[net] + STUB / 2, top))


if __name__ == "__main__":
    main(*sys.argv[1:])
