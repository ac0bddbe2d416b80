# Ratioed current mirror
import functools
from pathlib import Path

from .. import kit, layout, magic
from ..render import render
from .row import BULK, STRAP_WIDTH, STRIPE_HALF, VIA_BOX_X, VIA_BOX_Y, Row

# guard ring diffusion width, the gap between two stacked rows' rings and the tap between them
RING = 0.3
RING_GAP = 0.3
TAP = {"nmos": "psd", "pmos": "nsd"}

# Metal2 lanes over the end dummies that join the rows of a folded mirror
LANE = 0.3
LANE_PITCH = 0.6
LANE_CLEAR = 0.5


def spread(counts):
    """Names in an order that spreads each one's count evenly over the whole."""
    length = sum(counts.values())
    slots = []
    for name, count in counts.items():
        for index in range(count):
            slots.append(((index + 0.5) * length / count, name))
    return [name for _, name in sorted(slots, key=lambda slot: (slot[0], list(counts).index(slot[1])))]


def unit_order(pairs):
    """Palindromic order of finger pairs, each device spread evenly over each half."""
    left = spread({name: count // 2 for name, count in pairs.items()})
    middle = [name for name, count in pairs.items() if count % 2]
    return left + middle + left[::-1]


def fold_order(units):
    """Palindromic order of units with the reference's in the middle and the outputs spread outside them."""
    odd = [name for name, count in units.items() if count % 2]
    if len(odd) > 1:
        raise kit.ParameterError(
            f"{' and '.join(odd)} have an odd number of finger pairs: a fold has one middle unit, so at most one may")
    outputs = spread({name: count // 2 for name, count in units.items() if name != "IN"})
    half = outputs + ["IN"] * (units["IN"] // 2)
    return half + odd + half[::-1]


def unit_counts(reference, outputs):
    """Unit fingers of each branch by port, checked even."""
    if not outputs:
        raise kit.ParameterError("a mirror needs at least one output")
    counts = {"IN": reference}
    for index, count in enumerate(outputs, start=1):
        counts[f"OUT{index}"] = count
    for name, count in counts.items():
        if count < 2 or count % 2:
            raise kit.ParameterError(
                f"{name} has {count} unit fingers: each count must be even, since two fingers share a drain")
    return counts


def finger_row(device, w, l, order, straps):
    """One row of S D S finger pairs in the given order between two end dummies, gates on IN."""
    contacts, gates = ["S", "S"], [BULK]
    for name in order:
        contacts += [name, "S"]
        gates += ["IN", "IN"]
    contacts.append("S")
    gates.append(BULK)
    return Row(device=device, w=w, l=l, contacts=contacts, gates=gates,
               gate_sides={"IN": "top"}, straps=straps, dummies={0, len(gates) - 1})


def mirror_row(device, w, l, reference, outputs):
    counts = unit_counts(reference, outputs)
    order = unit_order({name: count // 2 for name, count in counts.items()})
    return finger_row(device, w, l, order, list(counts) + ["S"])


class FoldedMirror:
    """A mirror whose finger pairs are folded into rows stacked in y, in common-centroid order over the grid.

    The units fill the rows top to bottom and left to right in a palindromic order, so every
    branch has its centroid at the cell's centre in x and in y, with the reference in the middle.
    """

    def __init__(self, device, w, l, reference, outputs, rows):
        kit.check_device(device)
        kit.check_size(w, l)
        self.device = device
        self.counts = unit_counts(reference, outputs)
        units = {name: count // 2 for name, count in self.counts.items()}
        total = sum(units.values())
        if not isinstance(rows, int) or isinstance(rows, bool):
            raise kit.ParameterError(f"rows = {rows!r} must be a whole number")
        if rows < 2 or total % rows:
            raise kit.ParameterError(f"{total} finger pairs cannot fill {rows} rows evenly")
        order = fold_order(units)
        width = total // rows
        self.order = [order[index * width:(index + 1) * width] for index in range(rows)]
        self.rows = [finger_row(device, w, l, names, [name for name in self.counts if name in names] + ["S"])
                     for names in self.order]
        for row in self.rows:
            row.check_straps()
        self.lanes = self.lane_offsets()

    @property
    def ports(self):
        return list(self.counts) + ["S", BULK]

    def devices(self):
        return [device for row in self.rows for device in row.devices()]

    def lane_offsets(self):
        """x of each net's lane over the left end dummy, the reference innermost; the right lanes mirror them."""
        row = self.rows[0]
        inner = row.contact_x(1) - STRIPE_HALF - LANE_CLEAR
        outer = row.contact_x(0) + STRIPE_HALF + LANE_CLEAR
        nets = list(self.counts) + ["S"]
        lanes = {net: kit.snap(inner - index * LANE_PITCH) for index, net in enumerate(nets)}
        if min(lanes.values()) < outer:
            raise kit.ParameterError(
                f"the end dummies at l = {row.l} um leave no room for {len(nets)} lanes of {LANE} um")
        return lanes

    def row_y(self, index, pitch):
        return kit.snap(((len(self.rows) - 1) / 2 - index) * pitch)

    def row_cells(self, name):
        """The cell of each row, one cell for each kind of row, and each kind's first row."""
        kinds = {}
        for row in self.rows:
            kinds.setdefault(tuple(row.contacts), (f"{name}_row{len(kinds) + 1}", row))
        return [kinds[tuple(row.contacts)][0] for row in self.rows], list(kinds.values())

    def tcl(self, name, build, bulk_label=BULK):
        """Draw each kind of row as a cell of its own, and return the Tcl that stacks and joins them."""
        build = Path(build)
        cells, kinds = self.row_cells(name)
        boxes = []
        for cell, kind in kinds:
            _, gds = magic.draw(cell, kind.tcl(), build)
            boxes.append(layout.bbox(gds, "activ"))
        ring = (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))
        pitch = kit.snap(ring[3] - ring[1] + RING_GAP)

        lines = []

        paint = functools.partial(magic.paint, lines)
        port = functools.partial(magic.port, lines)

        lines.append("# rows from the top down")
        lines.append("box values 0 0 0 0")
        for index, cell in enumerate(cells):
            lines.append(f"getcell {cell} child 0 0 parent 0um {self.row_y(index, pitch)}um")

        # Two rings that overlap put their contact rows too close, so the rings stand apart
        # and a strip of tap diffusion joins them.
        lines.append("# taps between the rings")
        for index in range(len(self.rows) - 1):
            low = self.row_y(index + 1, pitch) + ring[3] - RING
            high = self.row_y(index, pitch) + ring[1] + RING
            paint(TAP[self.device], ring[0], low, ring[2], high)
            paint("metal1", ring[0], low, ring[2], high)

        # every tap of each net: the y of its strap in each row, and of the gate strips for IN
        taps = {net: [] for net in self.lanes}
        for index, row in enumerate(self.rows):
            y = self.row_y(index, pitch)
            for strap, net in enumerate(row.straps):
                taps[net].append(("strap", y + row.strap_y(strap)))
            taps["IN"].append(("gate", y + row.w / 2 + kit.GATE_TO_POLYCONT))

        lines.append("# lanes over the end dummies")
        for net, x in self.lanes.items():
            ys = [y for _, y in taps[net]]
            for sign in (-1, 1):
                paint("metal2", sign * x - LANE / 2, min(ys) - STRAP_WIDTH / 2,
                      sign * x + LANE / 2, max(ys) + STRAP_WIDTH / 2)

        lines.append("# straps down to their lanes")
        for net, x in self.lanes.items():
            for kind, y in taps[net]:
                if kind != "strap":
                    continue
                for sign in (-1, 1):
                    paint("via2", sign * x - LANE / 2, y - STRAP_WIDTH / 2, sign * x + LANE / 2, y + STRAP_WIDTH / 2)

        lines.append("# gate strips out to the reference lanes")
        for index, row in enumerate(self.rows):
            y = self.row_y(index, pitch) + row.w / 2 + kit.GATE_TO_POLYCONT
            for sign in (-1, 1):
                paint("metal2", sign * (row.finger_x(row.fingers - 2) + VIA_BOX_X / 2), y - VIA_BOX_Y / 2,
                      sign * (self.lanes["IN"] - LANE / 2), y + VIA_BOX_Y / 2)

        # The router takes one shape per port, so each net is labelled once, on its topmost strap.
        lines.append("# ports")
        left = self.rows[0].contact_x(0) - STRIPE_HALF + STRAP_WIDTH / 2
        for net in self.lanes:
            y = max(y for kind, y in taps[net] if kind == "strap")
            port(net, "metal3", left, y, STRAP_WIDTH / 2)
        port(bulk_label, "metal1", ring[0] + RING / 2, self.row_y(0, pitch), 0.08)
        return "\n".join(lines) + "\n"


def mirror(name, device, w, l, reference, outputs, kit_name=kit.KIT, bulk_label="B", rows=1):
    """Netlist and Magic Tcl of a mirror with ports IN OUT1..OUTn S B.

    bulk_label renames the layout's bulk port, for a cell that joins the bulk to another net.
    With rows above one, the finger pairs are folded into that many stacked rows, and the layout
    is a function of the build folder, since its rows are drawn first as cells of their own.
    """
    kit.check_kit(kit_name)
    if rows != 1:
        cell = FoldedMirror(device, w, l, reference, list(outputs), rows)
        ports, devices = cell.ports, cell.devices()
        drawing = functools.partial(cell.tcl, name, bulk_label=bulk_label)
    else:
        row = mirror_row(device, w, l, reference, list(outputs))
        row.bulk_label = bulk_label
        ports = ["IN"] + [f"OUT{index}" for index in range(1, len(outputs) + 1)] + ["S", "B"]
        devices, drawing = row.devices(), row.tcl()
    spice = render("mirror.spice.j2", name=name, ports=ports, model=kit.DEVICES[device]["model"],
                   w=w, l=l, devices=devices)
    return spice, drawing
