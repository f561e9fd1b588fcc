"""A small picture of a drawn block from its GDS, for the datasheet."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.collections  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# drawing order, bottom first: layer, datatype, colour, opacity
LAYERS = (
    (64, 20, "#d8d0a0", 0.5),
    (65, 20, "#3a9a3a", 0.7),
    (65, 44, "#7a5a2a", 0.7),
    (66, 20, "#c83030", 0.7),
    (67, 20, "#8a8ad0", 0.5),
    (68, 20, "#3050c0", 0.45),
    (69, 20, "#c040c0", 0.4),
    (70, 20, "#30a0a0", 0.35),
    (89, 44, "#e08020", 0.45),
    (71, 20, "#606060", 0.35),
)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="sieve_core")
    args = parser.parse_args(argv)

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"no cell {args.cell} in {args.gds}")
    shapes = cells[args.cell].get_polygons()
    if not shapes:
        raise SystemExit(f"{args.cell} has no shapes")

    (x0, y0), (x1, y1) = cells[args.cell].bounding_box()
    figure, axes = plt.subplots(figsize=(8, 1.2 + 6.5 * (y1 - y0) / (x1 - x0)), dpi=110)
    for layer, datatype, colour, alpha in LAYERS:
        points = [shape.points for shape in shapes if shape.layer == layer and shape.datatype == datatype]
        axes.add_collection(matplotlib.collections.PolyCollection(points, facecolors=colour,
                                                                  edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
