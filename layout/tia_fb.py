import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import opamp
from opamp import Sheet, TAP, resistor, plate, stack_via, tap_strip

GDS = os.path.join(opamp.ROOT, "build", "gds", "tia_fb.gds")
NETLIST = os.path.join(opamp.ROOT, "cells", "tia_fb.spice")

# DEVICES
RES = {"Rf1": ("IN", "rf_mid", "VSS", 1.41, 20.505),    # plus, minus, body, w, l
       "Rf2": ("rf_mid", "OUT", "VSS", 1.41, 20.505)}
CAPS = {"Cf1": ("IN", "OUT", 25.83, 25.83),             # top, bottom, w, l
        "Cf2": ("IN", "OUT", 25.83, 25.83)}

# PLACEMENT, um
MARGIN = 1.0               # met3 bottom plate beyond the capm
PLATE_GAP = 2.0
RESISTOR_X = 1.0
RESISTOR_RISE = 0.5        # met3 plate to the lower resistor's poly
RESISTOR_GAP = 0.48        # poly to poly, implants merged between
TAP_CLEARANCE = 1.0        # resistor implants to the tap strip
STUB = 0.6
STUB_RISE = 0.6            # stub end above the tap strip
OUT_STUB_X = 8.0
VSS_STUB_X = 20.0


def main(path=GDS):
    opamp.check_netlist(NETLIST, {}, RES, CAPS)
    sheet = Sheet("tia_fb")

    # FEEDBACK CAPACITOR
    # One met3 bottom plate (OUT) under both capms, one met4 (IN) over both.
    _, _, width, length = CAPS["Cf1"]
    assert len(set(CAPS.values())) == 1
    cap_x = cap_y = MARGIN
    height = 2 * length + PLATE_GAP
    plate_right = cap_x + width + MARGIN
    plate_top = cap_y + height + MARGIN
    sheet.rect("met3", 0.0, 0.0, plate_right, plate_top)
    for index in range(2):
        plate(sheet, cap_x, cap_y + index * (length + PLATE_GAP), width, length)
    sheet.rect("met4", cap_x, cap_y, cap_x + width, cap_y + height)

    # FEEDBACK RESISTOR
    # Rf2 (OUT) lies next to the plates and Rf1 (IN) above it, both heads of rf_mid on the right.
    _, _, _, res_w, res_l = RES["Rf1"]
    out_y = plate_top + RESISTOR_RISE
    in_y = out_y + res_w + RESISTOR_GAP
    (out_x, out_mid), (mid_low_x, _) = resistor(sheet, RESISTOR_X, out_y, res_w, RES["Rf2"][4])
    (in_x, in_mid), (mid_high_x, _) = resistor(sheet, RESISTOR_X, in_y, res_w, res_l)
    res_right = mid_high_x + 1.15
    for layer in ("rpm", "psdm", "npc"):
        sheet.rect(layer, RESISTOR_X - 0.2, out_y - 0.2, res_right + 0.2, in_y + res_w + 0.2)
    sheet.rect("met1", mid_low_x - 0.2, out_mid, mid_high_x + 0.2, in_mid)

    # The OUT head drops on met3 to the bottom plate at the head's left end, and IN's met4
    # rises from the plates to the IN head's right end, so the two never overlap.
    out_via = out_x - 0.65
    stack_via(sheet, out_via, out_mid, 3)
    sheet.rect("met3", out_via - 0.3, plate_top - 0.5, out_via + 0.3, out_mid + 0.3)
    in_via = in_x + 0.65
    stack_via(sheet, in_via, in_mid, 4)
    sheet.rect("met4", in_via - 0.5, cap_y + height - 0.5, in_via + 0.5, in_mid + 0.3)

    # SUBSTRATE TAP
    tap_y = in_y + res_w + 0.2 + TAP_CLEARANCE + TAP / 2
    tap_strip(sheet, 0.0, plate_right, tap_y, "VSS", False)
    sheet.rect("met2", 0.0, tap_y - 0.15, plate_right, tap_y + 0.15)
    sheet.square("via2", VSS_STUB_X, tap_y, 0.2)

    # PIN STUBS
    top = tap_y + TAP / 2 + STUB_RISE
    stubs = {"IN": (in_via, in_mid - 0.3), "OUT": (OUT_STUB_X, plate_top - 0.5), "VSS": (VSS_STUB_X, tap_y - 0.3)}
    for net, (x, bottom) in stubs.items():
        sheet.rect("met3", x - STUB / 2, bottom, x + STUB / 2, top)
        sheet.label(net, x, top - 0.3)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.layout.write(path)
    box = sheet.cell.dbbox()
    print("tia_fb: %.2f um x %.2f um" % (box.width(), box.height()))
    for net, (x, _) in stubs.items():
        print("  %s: met3 x %.2f to %.2f at the top edge, y %.2f" % (net, x - STUB / 2, x + STUB / 2, top))


if __name__ == "__main__":
    main(*sys.argv[1:])
