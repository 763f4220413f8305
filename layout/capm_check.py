import sys

import klayout.db as db

CAPM = (89, 44)
# Layers whose edges must not lie under a MIM's top plate (rule capm.10)
UNDER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "met1": (68, 20)}


def violations(layout, cell):
    """Edges of the layers of UNDER that lie under capm, by layer name, flattened from cell."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    capm = region(CAPM).merged()
    found = {}
    for name, layer in UNDER.items():
        edges = region(layer).merged().edges() & capm
        if not edges.is_empty():
            found[name] = [edge.bbox() for edge in edges.each()]
    return found, capm.count()


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: capm_check.py GDS CELL")
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except RuntimeError as error:
        raise SystemExit(f"capm_check: {error}") from None
    cell = layout.cell(sys.argv[2])
    if cell is None:
        raise SystemExit(f"capm_check: no cell {sys.argv[2]} in {sys.argv[1]}")
    found, plates = violations(layout, cell)
    if plates == 0:
        raise SystemExit(f"capm_check: {sys.argv[2]} has no capm")
    for name, boxes in found.items():
        for box in boxes:
            print(f"capm.10: {name} edge under capm at {box.to_dtype(layout.dbu)}")
    print(f"capm.10: {plates} capm shapes, {sum(len(boxes) for boxes in found.values())} edges under them")
    if found:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
