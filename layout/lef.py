import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "channel.gds")
LEF = os.path.join(ROOT, "build", "lef", "channel.lef")

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
LABELS = {(71, 5): "met4", (72, 5): "met5"}
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"IIN": "INPUT", "REF": "INPUT", "EN": "INPUT", "CAL_EN": "INPUT", "OUT": "OUTPUT", "VMID": "OUTPUT",
              "CMP": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT", **{f"TRIM{bit}": "INPUT" for bit in range(7)}}
ACCESS = 6.0        # depth of the signal pins from the left edge


def rects(region, dbu):
    return [box.to_dtype(dbu) for box in region.decompose_trapezoids_to_region().each() for box in [box.bbox()]]


def abstract(gds=GDS):
    """A LEF macro of the top cell: signal pins on met4 at the left edge, the supply rings on
    met5, and obstructions over everything else. Shapes keep the layout's coordinates; ORIGIN
    moves the layout's lower-left corner to the placement point, so SIZE is a box that holds
    every shape."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    box = top.bbox()
    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged() for name, pair in METALS.items()}

    pins = {}
    for pair, metal in LABELS.items():
        for shape in top.shapes(layout.layer(*pair)).each():
            if not shape.is_text():
                continue
            at = db.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1,
                        shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1)
            net = regions[metal].interacting(db.Region(at))
            if net.is_empty():
                raise SystemExit(f"{gds}: the label {shape.text_string} lies on no {metal}")
            if shape.text_string not in SUPPLIES:
                net &= db.Region(db.Box(box.left, box.bottom, box.left + round(ACCESS / dbu), box.top))
            pins.setdefault(shape.text_string, []).append((metal, net))

    # Signal pins are their tracks' first microns at the left edge. Beyond that everything on
    # met4 and below is an obstruction, and so is met4 between the pins.
    covered = db.Region()
    for shapes in pins.values():
        for metal, region in shapes:
            if metal == "met4":
                covered += region
    edge = db.Region(db.Box(box.left, box.bottom, box.left + round(ACCESS / dbu), box.top))
    obstructions = {name: db.Region(box) for name in ("li1", "met1", "met2", "met3")}
    obstructions["met4"] = db.Region(box) - edge + (regions["met4"] & edge - covered)
    for name, pair in METALS.items():
        if name != "met5" and (regions[name] & edge - covered - obstructions[name]).count():
            raise SystemExit(f"{gds}: {name} at the left edge is under no pin or obstruction")
    supplies = db.Region()
    for net in SUPPLIES:
        for metal, region in pins.get(net, []):
            if metal == "met5":
                supplies += region
    if not (regions["met5"] - supplies).is_empty():
        raise SystemExit(f"{gds}: met5 other than the supply rings")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]
    for net in sorted(pins, key=lambda name: (name in SUPPLIES, name)):
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        if net not in DIRECTIONS:
            raise SystemExit(f"{gds}: pin {net} has no direction")
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[net]} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in pins[net]:
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {r.left:.3f} {r.bottom:.3f} {r.right:.3f} {r.top:.3f} ;" for r in rects(region, dbu)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for name, region in obstructions.items():
        lines.append(f"    LAYER {name} ;")
        lines += [f"      RECT {r.left:.3f} {r.bottom:.3f} {r.right:.3f} {r.top:.3f} ;" for r in rects(region.merged(), dbu)]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(gds=GDS, lef=LEF):
    text = abstract(gds)
    os.makedirs(os.path.dirname(lef), exist_ok=True)
    with open(lef, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
