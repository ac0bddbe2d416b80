# GDS reading
import json
from pathlib import Path

import klayout.db as db

# GDS layer numbers of the kit
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "mim": (36, 0), "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}


def read(gds):
    """The layout and top cell of a GDS file, or an error naming the file."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def bbox(gds, layer=None):
    """Bounding box in um of a whole cell, or of one of its layers."""
    layout, cell = read(gds)
    box = cell.dbbox() if layer is None else region(layout, cell, layer).bbox().to_dtype(layout.dbu)
    if box.empty():
        raise ValueError(f"{gds} has nothing on {layer or 'any layer'}")
    return (box.left, box.bottom, box.right, box.top)


def write_rings(build, cell, records):
    """The ring list of a drawn cell, written with its layout so that a ring lost from the drawing is still listed."""
    listing = {"cell": cell, "gds": f"gds/{cell}.gds", "rings": records}
    (Path(build) / "rings").mkdir(parents=True, exist_ok=True)
    (Path(build) / "rings" / f"{cell}.json").write_text(json.dumps(listing, indent=1) + "\n")
