# Fourth-order low-pass layout
from pathlib import Path

from .. import kit, layout, magic
from . import khn, khn_layout, vdta_layout
from .vdta_layout import Wiring

# The sections stand side by side with their pins facing each other across a channel: section 2
# on the left, mirrored, so its pins are on its right edge, and section 1 on the right as drawn,
# its pins on its left edge. LP of section 1 then reaches IN of section 2 across the channel.

# Metal4 bars in the channel, x from the channel's left edge (section 2's side), and their widths.
# MID is the wire from LP of section 1 to IN of section 2, node p of section 2, nearest to
# section 2 and away from the supply bars.
BARS = {"MID": 1.5, "VCM": 3.5, "IBIAS": 5.5, "VDD": 7.5, "VSS": 9.5}
BAR_WIDTH = {"MID": 0.5, "VCM": 0.5, "IBIAS": 0.5, "VDD": 1.0, "VSS": 1.0}
CHANNEL = 11.0

# Each section pin and the channel bar it lands on; IN of section 1 and LP of section 2 are the
# block's own pins and end in the channel on a stub of their own. BP goes to VCM, where the
# biquad's benches hold it.
LANDS = {
    1: {"IN": None, "LP": "MID", "BP": "VCM", "VCM": "VCM", "IBIAS": "IBIAS", "VDD": "VDD", "VSS": "VSS"},
    2: {"IN": "MID", "LP": None, "BP": "VCM", "VCM": "VCM", "IBIAS": "IBIAS", "VDD": "VDD", "VSS": "VSS"},
}

# nets of the channel that are labelled by name but are no pins of the block
INTERNAL = {"MID"}

# the block's pins that end on a stub, and the stub's length into the channel
STUBS = {(1, "IN"): "IN", (2, "LP"): "LP"}
STUB = 1.0

LINE = 0.3

# C1's current returns to the VSS pin on a line of its own along the block's foot: C1 takes the whole
# input current above f3, and through a wire that the VDTA's VSS shares it raised LP at 4*f3 by 8 dB
# (40.6 dB of attenuation at tt on the extracted block, 48.1 dB with HP returned apart).
RETURN_Y = 1.0
RETURN_WIDTH = 2.0
RETURN_VIA = 1.0

# height of the sections' lowest edge, above the return lines
SECTIONS_Y = 3.2
# section 2 is moved up in steps of this much until no two lines in the channel come too near
SHIFT = 0.25
SHIFTS = 200


class Section:
    """One drawn section at its place: its box, pins and VSS spine in the block's coordinates."""

    def __init__(self, index, block, box, x, y, mirrored):
        """The section's box, box in its own cell, has its lower-left corner at x, y in the block."""
        self.index, self.block, self.mirrored = index, block, mirrored
        self.x, self.y = x, y
        self.cell_box = box
        self.box = (x, y, x + box[2] - box[0], y + box[3] - box[1])

        # where the cell's origin goes; Magic then mirrors the cell about its box's centre
        self.origin = (x - box[0], y - box[1])

    def point(self, x, y):
        """A point of the section's cell in the block."""
        x0, y0, x1, _ = self.cell_box
        return (self.x + (x1 - x if self.mirrored else x - x0), self.y + y - y0)

    def rect(self, box):
        (x1, y1), (x2, y2) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pin(self, net):
        """The height of a pin's line and the x of the section's edge where it ends."""
        _, x, y = self.block.labels[net]
        edge = self.point(0.0, y)
        return edge[0], edge[1]


def channel(sections, left):
    """Bars, stubs and labels of the channel, or an error where two lines come too near."""
    wiring = Wiring()
    labels = {}
    bars = {}
    for index, section in sections.items():
        for pin, target in LANDS[index].items():
            edge, y = section.pin(pin)
            if target is None:
                net = STUBS[(index, pin)]
                # section 1's pins face left, section 2's right
                end = edge - STUB if index == 1 else edge + STUB
                wiring.add("metal5", net, min(edge, end), y - LINE / 2, max(edge, end), y + LINE / 2)
                labels[net] = ("metal5", (edge + end) / 2, y)
                continue
            x = left + BARS[target]
            wiring.add("metal5", target, min(edge, x), y - LINE / 2, max(edge, x), y + LINE / 2)
            wiring.via(["via4"], target, x, y)
            bars.setdefault(target, []).append(y)
    for net, heights in bars.items():
        x, half = left + BARS[net], BAR_WIDTH[net] / 2
        low, high = min(heights) - LINE, max(heights) + LINE
        wiring.add("metal4", net, x - half, low, x + half, high)
        labels[net] = ("metal4", x, (low + high) / 2)
    return wiring, labels


def hp_return(section, bar):
    """C1's bottom plate bus, which carries HP, down to a Metal5 line under the block and along it to the
    foot of the VSS bar, where the VSS pin is, so C1's current shares no wire with the VDTA's VSS, and the
    VSS spine down to the same line."""
    _, bus = section.block.bus("B1")
    x1, y1, x2, y2 = section.rect(bus)

    # the drop leaves the bus at its end nearest the channel
    near = (x2 - RETURN_WIDTH, x2) if section.mirrored else (x1, x1 + RETURN_WIDTH)
    low = RETURN_Y - RETURN_WIDTH / 2
    middle = (near[0] + near[1]) / 2
    shapes = [("metal4", "VSS", (near[0], low, near[1], y1 + RETURN_WIDTH / 2)),
              ("metal5", "VSS", (min(middle, bar), low, max(middle, bar), low + RETURN_WIDTH))]

    # The VSS spine, which takes C2's bottom plate bus, also runs down to the line, so C2's current
    # reaches the pin there rather than round the VDTA's substrate ring, about 65 ohm away: in series
    # with the low-Q section's C2 of about 90 pF that moved its f0 up and its Q down at the top of the
    # tuning list (f0 16 % up and Q 8 % down at tt on the extracted section alone).
    block = section.block
    spine = block.spines["VSS"]
    half = khn_layout.SPINE_WIDTH["VSS"] / 2
    foot = min(box[1] for layer, net, box in block.wiring.shapes if (layer, net) == ("metal4", "VSS")
               and box[0] <= spine <= box[2])
    x1, _, x2, y2 = section.rect((spine - half, foot, spine + half, foot + half))
    shapes.append(("metal4", "VSS", (x1, low, x2, y2)))
    for x in (middle, (x1 + x2) / 2):
        shapes.append(("via4", "VSS", (x - RETURN_VIA / 2, RETURN_Y - RETURN_VIA / 2,
                                       x + RETURN_VIA / 2, RETURN_Y + RETURN_VIA / 2)))
    return shapes


def plan(blocks, boxes):
    """Places of both sections and the channel's wiring, section 2 moved up until the channel fits."""
    width2 = kit.snap(boxes[2][2] - boxes[2][0])
    left = width2
    x1 = kit.snap(width2 + CHANNEL)
    last = None
    for step in range(SHIFTS + 1):
        for sign in (1, -1):
            dy = kit.snap(sign * step * SHIFT)
            base = max(0.0, -dy) + SECTIONS_Y
            sections = {1: Section(1, blocks[1], boxes[1], x1, base, False),
                        2: Section(2, blocks[2], boxes[2], 0.0, kit.snap(base + dy), True)}
            try:
                wiring, labels = channel(sections, left)
            except kit.ParameterError as error:
                last = error
                continue
            return sections, wiring, labels
    raise kit.ParameterError(f"no shift of section 2 lets the channel fit: {last}")


def draw(sections, build, name="khn_lp4"):
    """Draw both sections, high-Q first, and return the Tcl of the low-pass."""
    build = Path(build)
    blocks, boxes, cells = {}, {}, {}
    for index, sizing in enumerate(sections, start=1):
        cell = f"{name}_s{index}"
        names = khn.section_cells(cell)
        tcl, records = vdta_layout.draw(sizing, build, names["vdta"])
        magic.draw(names["vdta"], tcl, build)
        layout.write_rings(build, names["vdta"], records)
        tcl, block = khn_layout.section(sizing, build, cell)
        magic.draw(cell, tcl, build)
        blocks[index], boxes[index], cells[index] = block, layout.bbox(build / "gds" / f"{cell}.gds"), cell
    placed, wiring, labels = plan(blocks, boxes)

    lines = ["# sections, section 2 mirrored left to right"]
    for index, section in placed.items():
        lines.append("box values 0 0 0 0")
        x, y = section.origin
        lines.append(f"getcell {cells[index]} child 0 0 parent {kit.snap(x)}um {kit.snap(y)}um")
        if section.mirrored:
            lines.append("sideways")
    lines.append("# channel")
    shapes = list(wiring.shapes)
    bar = kit.snap(placed[2].box[2] + BARS["VSS"])
    for section in placed.values():
        shapes += hp_return(section, bar)

    # the VSS bar runs down to the returns, and the pin sits where they meet it
    x1, _, x2, y2 = next(box for layer, net, box in wiring.shapes if (layer, net) == ("metal4", "VSS"))
    low = RETURN_Y - RETURN_WIDTH / 2
    shapes.append(("metal4", "VSS", (x1, low, x2, y2)))
    shapes.append(("via4", "VSS", (bar - RETURN_VIA / 2, RETURN_Y - RETURN_VIA / 2,
                                   bar + RETURN_VIA / 2, RETURN_Y + RETURN_VIA / 2)))
    labels["VSS"] = ("metal4", bar, RETURN_Y)
    for layer, net, (x1, y1, x2, y2) in shapes:
        lines.append(f"box values {kit.snap(x1)}um {kit.snap(y1)}um {kit.snap(x2)}um {kit.snap(y2)}um")
        lines.append(f"paint {layer}")
    lines.append("# pins, and the name of the wire from section 1 to section 2, which is no pin")
    for net, (layer, x, y) in labels.items():
        lines.append(f"box values {kit.snap(x)}um {kit.snap(y)}um {kit.snap(x)}um {kit.snap(y)}um")
        lines.append(f"label {net} c {layer}")
        if net not in INTERNAL:
            lines.append("port make")
    return "\n".join(lines) + "\n"
