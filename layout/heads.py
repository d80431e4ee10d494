import sys

import klayout.db as db

POLY = (66, 20)
BODY = (66, 13)
RPM = (86, 20)
LICON = (66, 44)


def open_heads(gds):
    """Heads of res_high_po units (poly under rpm, off the body) that no licon lands on."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    poly = region(POLY)
    heads = (poly & region(RPM)) - region(BODY)
    if heads.is_empty() and not region(BODY).is_empty():
        raise ValueError(f"{gds}: resistor bodies but no heads")
    contacted = heads.interacting(region(LICON))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in (heads - contacted).each()], heads.count()


def main(paths):
    status = 0
    for path in paths:
        missing, count = open_heads(path)
        for box in missing:
            print(f"{path}: resistor head without licon at {box.left:.3f}, {box.bottom:.3f} um")
            status = 1
        print(f"{path}: {count - len(missing)} of {count} resistor heads contacted")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) if len(sys.argv) > 1 else 2)
