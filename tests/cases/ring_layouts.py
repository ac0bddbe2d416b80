# Ring check layout cases
import json
import math
from pathlib import Path

import klayout.db as db

from ennet.layout import LAYERS
from ennet.primitives.ring import Ring

CELL = "ring_case"
GATE = (-1.0, -0.5, 1.0, 0.5)


def spread(start, stop, pitch):
    """Points from start to stop inclusive, spaced evenly and at most one pitch apart."""
    count = math.ceil((stop - start) / pitch - 1e-6)
    return [start + (stop - start) * index / count for index in range(count + 1)]


def ring(kind="substrate", width=8.0, height=6.0):
    return Ring(kind, "VSS" if kind == "substrate" else "VDD", width=width, height=height, diffusion=1.0)


def write(build, record, drop=(), cut=None, metal_cut=None, pitch=0.34, bare_sides=(), drawn_kind=None,
          draw_ring=True, cell=CELL):
    """Draw one case with klayout.db into build/gds and list its ring in build/rings.

    drop leaves sides out, cut opens every layer of the bottom side over (x1, x2) and metal_cut only its
    Metal1, bare_sides carry no contacts, and drawn_kind draws the other kind of tap than the one listed.
    """
    build = Path(build)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "rings").mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def add(layer, box):
        x1, y1, x2, y2 = box
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def subtract(layer, box):
        index = layout.layer(*LAYERS[layer])
        shapes = db.Region(top.shapes(index)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(shapes)

    # a gate for the ring to guard
    add("activ", GATE)
    add("gatpoly", (-0.2, GATE[1] - 0.2, 0.2, GATE[3] + 0.2))

    kind = drawn_kind or record["kind"]
    if draw_ring:
        if kind == "nwell":
            x1, y1, x2, y2 = record["outer"]
            add("nwell", (x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31))
        for side, box in record["segments"].items():
            if side in drop:
                continue
            add("activ", box)
            add("metal1", box)
            if kind == "substrate":
                add("psd", box)
            if side in bare_sides:
                continue

            # Cuts of 0.16 um run along the centre line, evenly spaced at most one pitch apart. The corner
            # cuts belong to the left and right sides, so no two cuts overlap.
            x1, y1, x2, y2 = box
            if side in ("bottom", "top"):
                y = (y1 + y2) / 2
                places = [(x, y) for x in spread(x1 + 0.5, x2 - 0.5, pitch)[1:-1]]
            else:
                x = (x1 + x2) / 2
                places = [(x, y) for y in spread(y1 + 0.5, y2 - 0.5, pitch)]
            for x, y in places:
                add("cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        bottom = record["segments"]["bottom"]
        if cut:
            for layer in ("activ", "psd", "metal1", "cont"):
                subtract(layer, (cut[0], bottom[1] - 1, cut[1], bottom[3] + 1))
        if metal_cut:
            subtract("metal1", (metal_cut[0], bottom[1] - 1, metal_cut[1], bottom[3] + 1))

    gds = build / "gds" / f"{cell}.gds"
    layout.write(str(gds))
    listing = {"cell": cell, "gds": f"gds/{cell}.gds", "rings": [record]}
    (build / "rings" / f"{cell}.json").write_text(json.dumps(listing, indent=1))
    return gds
