import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def main(source, target):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kit_rules_case")
    with open(source) as handle:
        for count, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 5 or words[0] not in LAYERS:
                raise SystemExit(f"{source}: line {count} is not 'LAYER X1 Y1 X2 Y2'")
            left, bottom, right, top_edge = (float(word) for word in words[1:])
            index = layout.layer(*LAYERS[words[0]])
            top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
