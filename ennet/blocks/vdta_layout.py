# VDTA layout
import math
from pathlib import Path

import klayout.db as db

from .. import kit, layout, magic
from ..primitives.ring import Ring
from . import khn

# drawing and label layers of the metals that the primitives label their ports on
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
LABELS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3"}

# vias from each port metal up to Metal4
STACKS = {"metal1": ["via1", "via2", "via3"], "metal2": ["via2", "via3"], "metal3": ["via3"]}

WIRE = 0.3
VIA = 0.3
PAD = 0.42
SPACE = 0.21

# gaps between the cells of a row and between rows, and about the rings
GAP_X = 1.0
GAP_ROW = 1.2
CLEARANCE = 0.5
NWELL_RING = 1.0
WELL_SURROUND = 0.31
WELL_TO_TAP = 1.5

# the GDS writer grows the tap implant 0.03 um past the substrate ring's diffusion
IMPLANT = 0.03

# Rows from top to bottom, each cell with its side (-1 left, 0 centred, 1 right). The cells
# are stacked in one column as wide as the folded bias mirror, so the block is about as high
# as the capacitor array beside it, and only the gm2 loads are narrow enough to sit side by
# side. The PMOS band is at the bottom, which puts the gm1 pair (node p in the biquad) near
# the foot of the p spine and the gm1 flips near the head of the z spine.
FLOORPLAN = [
    ("nmos", [("bias", 0)]),
    ("nmos", [("flip2b", 0)]),
    ("nmos", [("flip2a", 0)]),
    ("nmos", [("flip1b", 0)]),
    ("nmos", [("flip1a", 0)]),
    ("nmos", [("pair2", 0)]),
    ("nmos", [("pair1", 0)]),
    ("pmos", [("load2a", -1), ("load2b", 1)]),
    ("pmos", [("load1b", 0)]),
    ("pmos", [("load1a", 0)]),
]


def ports(gds):
    """Each port label of a cell's top, with the layer and the box of the metal under it."""
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cells()[0]
    found = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        layer = LABELS.get((info.layer, info.datatype))
        if layer is None:
            continue
        metal = db.Region(top.begin_shapes_rec(source.layer(*METALS[layer])))
        metal.merge()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            touching = [polygon for polygon in metal.each() if polygon.bbox().enlarged(1, 1).contains(point)]
            if not touching:
                raise ValueError(f"{gds}: label {shape.text.string} lies on no {layer}")
            box = touching[0].bbox().to_dtype(source.dbu)
            found.setdefault(shape.text.string, []).append((layer, (box.left, box.bottom, box.right, box.top)))
    return found


class Placed:
    """One primitive cell at its place, with its ports in block coordinates."""

    def __init__(self, role, gds, x, y):
        self.role, self.cell, self.x, self.y = role, Path(gds).stem, x, y
        left, bottom, right, top = layout.bbox(gds)
        self.box = (x + left, y + bottom, x + right, y + top)
        ring = layout.bbox(gds, "activ")
        self.ring = (x + ring[0], y + ring[1], x + ring[2], y + ring[3])
        self.ports = {name: [(layer, (x + box[0], y + box[1], x + box[2], y + box[3])) for layer, box in shapes]
                      for name, shapes in ports(gds).items()}


def place(cells):
    """Place every cell of the floorplan, rows from the top down, mirror-symmetric about x = 0."""
    placed = {}
    top = 0.0
    previous = None
    for kind, row in FLOORPLAN:
        boxes = {role: layout.bbox(cells[role]) for role, _ in row}
        half = max(max(-box[0], box[2]) for box in boxes.values())
        height_top = max(box[3] for box in boxes.values())
        height_bottom = min(box[1] for box in boxes.values())
        gap = GAP_ROW
        if previous and previous != kind:
            gap = CLEARANCE + NWELL_RING + WELL_SURROUND + WELL_TO_TAP
        y = kit.snap(top - (gap if previous else 0) - height_top)
        for role, side in row:
            x = kit.snap(side * (GAP_X / 2 + half))
            placed[role] = Placed(role, cells[role], x, y)
        top = y + height_bottom
        previous = kind
    return placed


# Trunks on Metal4 by net, x from the block's axis. A net on two trunks joins them on a
# Metal5 jog, numbered down from the top of the channel between the PMOS band and the pairs.
# The diode nodes keep to lanes of their own, at least 1.2 um from the outputs' lanes, since
# a few tens of femtofarads of coupling there lower the mirror poles. Every lane lands inside
# the straps of the narrowest cell it taps (gm2 on the a side left of the axis, b side right).
TRUNKS = {
    "XP": [-5.7], "A2": [-4.5], "FA2": [-3.9],
    "FA1": [-3.3], "FB1": [-2.7], "A1": [-2.1], "B1": [-1.5],
    "S1": [-0.9], "P": [0.0], "N": [0.0], "VCM": [0.0], "IBIAS": [0.0],
    "Z": [0.6], "ZN": [1.2], "ZC": [1.8], "S2": [2.4],
    "FB2": [3.9], "B2": [4.5], "XN": [5.7],
}
JOGS = {}

# the trunk that carries each port's label
PORTS = {"P": 0, "N": 0, "VCM": 0, "IBIAS": 0, "Z": 0, "ZC": 0, "ZN": 0, "XP": 0, "XN": 0}

STUB = 1.0
JOG_PITCH = 0.6


class Wiring:
    """Rectangles of the block's own wiring by layer, each with its net, checked as they are added."""

    def __init__(self):
        self.shapes = []

    def add(self, layer, net, x1, y1, x2, y2):
        box = (kit.snap(min(x1, x2)), kit.snap(min(y1, y2)), kit.snap(max(x1, x2)), kit.snap(max(y1, y2)))
        if layer in ("metal4", "metal5"):
            for other_layer, other_net, other in self.shapes:
                if other_layer == layer and other_net != net and near(box, other, SPACE):
                    raise kit.ParameterError(f"{layer} of {net} at {box} comes within {SPACE} um of {other_net}")
        self.shapes.append((layer, net, box))

    def via(self, layers, net, x, y):
        for layer in layers:
            self.add(layer, net, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

        # A metal that only joins two vias of a stack needs a pad of the kit's least area.
        for layer in layers[1:]:
            metal = f"metal{layer[3:]}"
            self.add(metal, net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def near(first, second, space):
    return (first[0] < second[2] + space and second[0] < first[2] + space
            and first[1] < second[3] + space and second[1] < first[3] + space)


def tap(placed, role, port):
    """The metal of a port where a trunk lands: its Metal3 strap if it has one."""
    shapes = placed[role].ports.get(port)
    if not shapes:
        raise kit.ParameterError(f"{placed[role].cell} has no label {port}")
    shapes = sorted(shapes, key=lambda shape: ["metal3", "metal2", "metal1"].index(shape[0]))
    return shapes[0]


def route(placed, wiring, channel_top):
    """Trunks, jogs and via stacks of every signal net; returns the label place of each port."""
    instances = khn.vdta_instances()
    taps = {}
    for role, nets in instances.items():
        for port, net in nets.items():
            if net in TRUNKS:
                taps.setdefault(net, []).append((role, port))
    labels = {}
    for net, trunks in TRUNKS.items():
        if net not in taps:
            raise kit.ParameterError(f"net {net} has trunks but no instance port")
        spans = [[] for _ in trunks]
        for role, port in taps[net]:
            layer, (x1, y1, x2, y2) = tap(placed, role, port)
            fits = [index for index, x in enumerate(trunks) if x1 + VIA / 2 <= x <= x2 - VIA / 2]
            if not fits:
                raise kit.ParameterError(f"no trunk of {net} at {trunks} lands on {role}.{port} ({x1}..{x2})")
            index = fits[0]
            y = (y1 + y2) / 2
            wiring.via(STACKS[layer], net, trunks[index], y)
            spans[index].append(y)
        if net in JOGS:
            y = channel_top - WIRE / 2 - JOGS[net] * JOG_PITCH
            for index, x in enumerate(trunks):
                spans[index].append(y)
                wiring.via(["via4"], net, x, y)
            wiring.add("metal5", net, min(trunks) - VIA / 2, y - WIRE / 2, max(trunks) + VIA / 2, y + WIRE / 2)
        for index, x in enumerate(trunks):
            if not spans[index]:
                raise kit.ParameterError(f"trunk {x} of {net} meets nothing")
            low, high = min(spans[index]), max(spans[index])
            if high - low < STUB:
                high = low + STUB
            wiring.add("metal4", net, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
        if net in PORTS:
            x = trunks[PORTS[net]]
            labels[net] = ("metal4", x, (min(spans[PORTS[net]]) + max(spans[PORTS[net]])) / 2)
    return labels


def union(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def ring_about(kind, net, box, diffusion):
    """A ring whose inner box holds box, on the grid."""
    center = (kit.snap((box[0] + box[2]) / 2), kit.snap((box[1] + box[3]) / 2))
    step = 2 * kit.GRID
    width = kit.snap(math.ceil(2 * max(center[0] - box[0], box[2] - center[0]) / step) * step)
    height = kit.snap(math.ceil(2 * max(center[1] - box[1], box[3] - center[1]) / step) * step)
    return Ring(kind, net, width, height, center, diffusion)


def supplies(placed, wiring, rings):
    """Tie each cell's bulk ring on Metal1, and its source strap on Metal3, to the ring of its band."""
    instances = khn.vdta_instances()
    for kind, row in FLOORPLAN:
        ring = rings[kind]
        for role, side in row:
            cell = placed[role]
            net = ring.net
            sources = [port for port, port_net in instances[role].items() if port_net == net and port != "S"]
            if sources != ["B"]:
                raise kit.ParameterError(f"{cell.cell} has its bulk on {sources}, not on {net}")
            source = instances[role]["S"] == net
            y = (cell.ring[1] + cell.ring[3]) / 2
            if source:
                _, strap = tap(placed, role, "S")
                y = (strap[1] + strap[3]) / 2
            for direction in ([side] if side else [-1, 1]):
                inner = ring.inner[0] if direction < 0 else ring.inner[2]
                edge = cell.ring[0] + 0.23 if direction < 0 else cell.ring[2] - 0.23
                outer = ring.outer[0] if direction < 0 else ring.outer[2]
                wiring.add("metal1", net, outer, y - WIRE / 2, edge, y + WIRE / 2)
                if source:
                    middle = (inner + (cell.ring[0] if direction < 0 else cell.ring[2])) / 2
                    end = strap[0] if direction < 0 else strap[2]
                    wiring.via(["via1", "via2"], net, middle, y)
                    wiring.add("metal3", net, middle - VIA / 2 * direction, y - WIRE / 2, end, y + WIRE / 2)


def plan(cells):
    """Places, rings and wiring of the VDTA about its axis, from the drawn primitive cells."""
    placed = place(cells)

    # n-well ring round the PMOS band, substrate ring round the whole
    pmos = union(placed[role].box for kind, row in FLOORPLAN if kind == "pmos" for role, _ in row)
    nwell = ring_about("nwell", "VDD", grow(pmos, CLEARANCE), NWELL_RING)
    content = union([grow(cell.box, CLEARANCE) for cell in placed.values()]
                    + [grow(nwell.outer, WELL_SURROUND + WELL_TO_TAP)])
    substrate = ring_about("substrate", "VSS", content, NWELL_RING)
    rings = {"pmos": nwell, "nmos": substrate}

    wiring = Wiring()
    supplies(placed, wiring, rings)

    # jogs run in the channel between the PMOS band and the row next to it on the pairs' side
    above = [cell.box[1] for cell in placed.values() if cell.box[1] >= pmos[3]]
    channel_top = (min(above) if above else pmos[1]) - SPACE
    labels = route(placed, wiring, channel_top)
    return placed, rings, wiring, labels, pmos


def cell_files(build, name="vdta"):
    """The primitive cells of the VDTA called name, by role."""
    return {role: Path(build) / "gds" / f"{name}_{role}.gds" for role in khn.vdta_instances()}


def moved(plan_rings):
    """Rings and shift that put the block's lower-left corner at the origin."""
    dx, dy = IMPLANT - plan_rings["nmos"].outer[0], IMPLANT - plan_rings["nmos"].outer[1]
    rings = {kind: Ring(ring.kind, ring.net, ring.width, ring.height,
                        (kit.snap(ring.center[0] + dx), kit.snap(ring.center[1] + dy)), ring.diffusion)
             for kind, ring in plan_rings.items()}
    return rings, dx, dy


def drawn(build, name="vdta"):
    """Rings and own wiring of the drawn VDTA called name, in its cell's coordinates."""
    _, plan_rings, wiring, _, _ = plan(cell_files(build, name))
    rings, dx, dy = moved(plan_rings)
    shapes = [(layer, net, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, net, (x1, y1, x2, y2) in wiring.shapes]
    return rings, shapes


def draw(sizing, build, name="vdta"):
    """Draw the VDTA's primitive cells, and return the Tcl of the block and its ring records."""
    build = Path(build)
    for role, (_, tcl) in khn.vdta_cells(sizing, name).items():
        if callable(tcl):
            tcl = tcl(build)
        magic.draw(f"{name}_{role}", tcl, build)
    placed, rings, wiring, labels, pmos = plan(cell_files(build, name))

    # lower-left corner at the origin
    moved_rings, dx, dy = moved(rings)
    lines = ["# primitive cells"]
    for cell in placed.values():
        lines.append("box values 0 0 0 0")
        lines.append(f"getcell {cell.cell} child 0 0 parent {kit.snap(cell.x + dx)}um {kit.snap(cell.y + dy)}um")
    lines.append("# rings")
    text = "\n".join(lines) + "\n" + moved_rings["pmos"].tcl() + moved_rings["nmos"].tcl()
    lines = ["# wiring"]
    for layer, net, (x1, y1, x2, y2) in wiring.shapes:
        lines.append(f"box values {kit.snap(x1 + dx)}um {kit.snap(y1 + dy)}um {kit.snap(x2 + dx)}um {kit.snap(y2 + dy)}um")
        lines.append(f"paint {layer}")
    lines.append("# ports")
    for net, (layer, x, y) in labels.items():
        x, y = kit.snap(x + dx), kit.snap(y + dy)
        lines.append(f"box values {x}um {y}um {x}um {y}um")
        lines.append(f"label {net} c {layer}")
        lines.append("port make")
    shift = (dx, dy, dx, dy)
    records = [moved_rings["pmos"].record(tuple(v + d for v, d in zip(pmos, shift))),
               moved_rings["nmos"].record(tuple(v + d for v, d in zip(union(cell.box for cell in placed.values()), shift)))]
    return text + "\n".join(lines) + "\n", records
