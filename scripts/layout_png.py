import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity; drawn in this order
LAYERS = [
    ((64, 20), "#c8e6c9", 0.6),   # nwell
    ((65, 20), "#66bb6a", 0.8),   # diffusion
    ((66, 20), "#e53935", 0.7),   # poly
    ((86, 20), "#ff8a65", 0.4),   # poly resistor marker
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#8e24aa", 0.35),  # met2
    ((70, 20), "#00acc1", 0.30),  # met3
    ((89, 44), "#fdd835", 0.35),  # MIM
    ((71, 20), "#6d4c41", 0.30),  # met4
    ((72, 20), "#37474f", 0.45),  # met5
]


def main(gds, cell_name, out, width_inches=6.0, dpi=110):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.cells if c.name == cell_name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure = plt.figure(figsize=(width_inches, width_inches * (y1 - y0) / (x1 - x0)), dpi=dpi)
    axes = figure.add_axes([0, 0, 1, 1])
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(out, dpi=dpi)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *[float(a) for a in sys.argv[4:]])
