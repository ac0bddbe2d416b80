# KHN biquad layout
from pathlib import Path

from .. import kit, layout, magic
from ..primitives.caps import PLATE_SURROUND, TOP_INSET, TOP_WIDTH, CapArray, cap_array, mim
from . import khn, vdta_layout
from .vdta_layout import SPACE, Wiring, near

# spines on Metal4 in the gap between the VDTA and the array, x from the VDTA's right edge
SPINES = {"IN": 1.0, "Z": 2.5, "VSS": 4.5}
SPINE = 0.5

# The Z and VSS spines carry C2's current, and their resistance gives z a lead that grows with
# f0, which the feed-forward capacitor's lead does not, so they are wide.
SPINE_WIDTH = {"IN": SPINE, "Z": 1.5, "VSS": 1.5}
GAP = 8.0

# The feed-forward capacitor stands in the gap over the spines, above the highest line that
# crosses it: its Metal5 plate from the VDTA's edge plus PLATE_LEFT, and its MIM from the Z line
# plus MIM_ABOVE. TopMetal1 keeps its wide spacing from the Z stack at the top.
PLATE_LEFT = 0.5
MIM_ABOVE = 2.0
TOP_METAL1_SPACE = 1.64

# Stacks from TopMetal2 down to Metal4 at a spine's end. The three vias are set side by side,
# since Magic drops the lower cut where TopVia2, TopVia1 and Via4 are painted on one spot.
TOP_PAD = 2.0
LOW_PAD = 1.0
TOP_METAL1 = 1.2
VIA4 = 0.5
MID_STEP = 1.5
TOP_STEP = 2.5

# lines on Metal5 out of the VDTA: the pin or spine each net reaches and the trunks it takes.
# A trunk is (VDTA net, -1 for the leftmost of its trunks, 1 for the rightmost).
EXITS = [
    ("IN", ["P", ("ZN", -1), ("XN", -1)], ("pin", "IN")),
    ("VCM", ["N"], ("pin", "VCM")),
    ("VCM", ["VCM"], ("pin", None)),
    ("IBIAS", ["IBIAS"], ("pin", "IBIAS")),
    ("BP", [("ZC", -1)], ("pin", "BP")),
    ("LP", [("XP", -1)], ("pin", "LP")),
    ("Z", [("Z", 1)], ("spine", "Z")),
]

# The IN line also runs on to its spine, so node p is one straight line across the VDTA.
THROUGH = {"IN"}

# the array bus at the far end of each signal spine: C1's top plate for p and C2's for z
ENDS = {"IN": "T1", "Z": "T2"}

# supply taps on the VDTA's rings: the ring, its side and what the tap reaches
TAPS = [("pmos", "left", "VDD"), ("nmos", "left", "VSS"),
        ("nmos", "right", "spine"), ("nmos", "right", "spine"), ("nmos", "right", "spine")]

# the Metal4 bar that joins the two VCM lines, clear of the pins' ends
JOIN_X = 0.6

# least height between a tap line to the VSS spine and a stack's centre: half the stack's Metal5 pad,
# half a line and the Metal5 spacing, with a little to spare
STACK_CLEAR = 1.0

LINE = 0.3
STEP = 0.05


class Block:
    """Places of the VDTA and the array, and the biquad's own wiring, in the block's coordinates."""

    def __init__(self, sizing, build, names=khn.BIQUAD_CELLS):
        build = Path(build)
        caps = sizing["caps"]
        self.array = CapArray(caps["unit_um"], tuple(caps["counts"]), caps["rows"])
        vdta = build / "gds" / f"{names['vdta']}.gds"
        if not vdta.is_file():
            raise FileNotFoundError(f"{vdta} does not exist: build {names['vdta']} before its biquad")
        self.vdta_box = layout.bbox(vdta)
        if self.vdta_box[:2] != (0, 0):
            raise kit.ParameterError(f"{names['vdta']}'s lower-left corner is at {self.vdta_box[:2]}, not at 0 0")
        self.caps_box = layout.bbox(build / "gds" / f"{names['caps']}.gds")
        feedforward = sizing["feedforward"]
        self.feedforward = (feedforward["w_um"], feedforward["l_um"])
        self.feedforward_at = None

        # array right of the VDTA, both centred on one line
        width, height = self.vdta_box[2], self.vdta_box[3]
        caps_height = self.caps_box[3] - self.caps_box[1]
        self.caps_at = (kit.snap(width + GAP - self.caps_box[0]), kit.snap(-self.caps_box[1]))
        self.vdta_at = (0.0, kit.snap((caps_height - height) / 2))
        self.spines = {net: kit.snap(width + offset) for net, offset in SPINES.items()}

        rings, shapes = vdta_layout.drawn(build, names["vdta"])
        dy = self.vdta_at[1]
        self.rings = {kind: ring_box(ring, dy) for kind, ring in rings.items()}
        self.vdta_shapes = [(layer, net, (x1, y1 + dy, x2, y2 + dy)) for layer, net, (x1, y1, x2, y2) in shapes]
        self.wiring = Wiring()
        self.wiring.shapes = [shape for shape in self.vdta_shapes if shape[0] in ("metal4", "metal5")]
        self.own = len(self.wiring.shapes)
        self.labels = {}

    def bus(self, port):
        layer, (x1, y1, x2, y2) = self.array.buses()[port]
        x, y = self.caps_at
        return layer, (x1 + x, y1 + y, x2 + x, y2 + y)

    def trunk(self, net, side=0):
        """The x and span of one of a VDTA net's Metal4 trunks."""
        trunks = [box for layer, name, box in self.vdta_shapes if layer == "metal4" and name == net
                  and box[2] - box[0] < LINE + 0.01 and box[3] - box[1] > LINE + 0.01]
        if not trunks:
            raise kit.ParameterError(f"the VDTA has no Metal4 trunk of {net}")
        trunks.sort(key=lambda box: box[0])
        box = trunks[0] if side < 0 else trunks[-1]
        if side == 0 and len({box[0] for box in trunks}) > 1:
            raise kit.ParameterError(f"{net} has trunks at {sorted({box[0] for box in trunks})}: name a side")
        return (box[0] + box[2]) / 2, box[1], box[3]

    def fits(self, layer, net, box):
        return not any(other_layer == layer and other_net != net and near(box, other, SPACE)
                       for other_layer, other_net, other in self.wiring.shapes)

    def line(self, net, xs, x1, x2, spans, toward=None):
        """The first Metal5 line from x1 to x2 at a height that every trunk reaches and no other net comes near.

        toward is the height of the array bus that the net's spine runs to, if it has one.
        """
        low = max(span[0] for span in spans) + LINE
        high = min(span[1] for span in spans) - LINE
        steps = int((high - low) / STEP)
        if steps < 0:
            raise kit.ParameterError(f"the trunks of {net} share no height")

        # Try heights nearest the spine's bus first, so the spine is short, or else from the middle outwards.
        middle = steps // 2
        indexes = [middle + (offset + 1) // 2 * (1 if offset % 2 else -1) for offset in range(steps + 1)]
        if toward is not None:
            indexes = sorted(range(steps + 1), key=lambda index: abs(low + index * STEP - toward))
        for index in indexes:
            if not 0 <= index <= steps:
                continue
            y = kit.snap(low + index * STEP)
            box = (min(x1, x2), y - LINE / 2, max(x1, x2), y + LINE / 2)
            if self.fits("metal5", net, (box[0] - 0.1, box[1], box[2] + 0.1, box[3])):
                return y
        raise kit.ParameterError(f"no Metal5 line of {net} fits between {x1} and {x2}")

    def exits(self):
        """Metal5 lines from the VDTA's trunks to the pins on its left edge and the spines on its right."""
        rows = {}
        for net, trunks, (kind, target) in EXITS:
            found = [self.trunk(trunk) if isinstance(trunk, str) else self.trunk(*trunk) for trunk in trunks]
            xs = [x for x, _, _ in found]
            if kind == "pin":
                x1, x2 = 0.0, max(xs)
                if net in THROUGH:
                    x2 = self.spines[net] + SPINE / 2
            else:
                x1, x2 = min(xs), self.spines[target] + SPINE / 2
            toward = None
            if net in ENDS:
                _, (_, y1, _, y2) = self.bus(ENDS[net])
                toward = (y1 + y2) / 2
            y = self.line(net, xs, x1, x2, [(low, high) for _, low, high in found], toward)
            self.wiring.add("metal5", net, x1, y - LINE / 2, x2, y + LINE / 2)
            for x in xs:
                self.wiring.via(["via4"], net, x, y)
            if net in self.spines:
                self.wiring.via(["via4"], net, self.spines[net], y)
            rows.setdefault(net, []).append(y)
            if kind == "pin" and target:
                self.labels[net] = ("metal5", 0.15, y)
        return rows

    def supplies(self):
        """Taps on the VDTA's rings to the VDD and VSS pins and to the VSS spine."""
        taps = []

        # The stacks at the feet of the IN and Z spines come later, at the heights of C1's and C2's top
        # plate buses, so no tap line to the spine may come near those.
        stacks = [(box[1] + box[3]) / 2 for box in (self.bus("T1")[1], self.bus("T2")[1])]
        for kind, side, target in TAPS:
            ring = self.rings[kind]
            segment = ring["segments"][side]
            x = kit.snap((segment[0] + segment[2]) / 2)
            net = ring["net"]
            x1, x2 = (0.0, x) if target != "spine" else (x, self.spines["VSS"] + SPINE / 2)

            # Spread the taps on one side over the ring's lower half, away from every other line.
            low = segment[1] + 1.0
            high = (segment[1] + segment[3]) / 2
            y = None
            for index in range(int((high - low) / STEP) + 1):
                candidate = kit.snap(low + index * STEP)
                box = (x1 - 0.1, candidate - 0.3, x2 + 0.1, candidate + 0.3)
                if (self.fits("metal5", net, box)
                        and all(abs(candidate - other) > 6.0 for other, other_x in taps if other_x == x)
                        and (target != "spine" or all(abs(candidate - stack) > STACK_CLEAR for stack in stacks))):
                    y = candidate
                    break
            if y is None:
                raise kit.ParameterError(f"no tap on the {side} side of the {kind} ring fits")
            taps.append((y, x))
            self.wiring.via(["via1", "via2", "via3", "via4"], net, x, y)
            self.wiring.add("metal5", net, x1, y - LINE / 2, x2, y + LINE / 2)
            if target != "spine":
                self.labels[target] = ("metal5", 0.15, y)
        return [y for y, x in taps if x > self.vdta_box[2] / 2]

    def stack(self, net, x, y):
        """TopMetal2 down to Metal4 in three steps towards the VDTA, ending on a spine at x."""
        top, middle = x + TOP_STEP + MID_STEP, x + MID_STEP
        self.wiring.add("metal6", net, middle - TOP_METAL1, y - TOP_METAL1, top + TOP_PAD / 2, y + TOP_METAL1)
        self.wiring.add("metal5", net, x - LOW_PAD / 2, y - LOW_PAD / 2, middle + LOW_PAD, y + LOW_PAD / 2)
        self.wiring.add("metal4", net, x - LOW_PAD / 2, y - LOW_PAD / 2, x + LOW_PAD / 2, y + LOW_PAD / 2)
        self.wiring.add("via6", net, top - TOP_PAD / 2, y - TOP_PAD / 2, top + TOP_PAD / 2, y + TOP_PAD / 2)
        self.wiring.add("via5", net, middle - LOW_PAD / 2, y - LOW_PAD / 2, middle + LOW_PAD / 2, y + LOW_PAD / 2)
        self.wiring.add("via4", net, x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
        return top

    def spine_wiring(self, rows, ring_taps):
        """Spines from the array's buses to the VDTA's lines, and the array's VSS to the spine."""
        # node p: C1's top plate bus on TopMetal2 to the IN spine's foot
        _, (x1, y1, x2, y2) = self.bus("T1")
        foot = (y1 + y2) / 2
        top = self.stack("IN", self.spines["IN"], foot)
        self.wiring.add("metal7", "IN", top - TOP_PAD / 2, y1, x1 + 1.0, y2)
        self.spine("IN", foot, max(rows["IN"]))

        # node z: C2's top plate bus down to the Z spine's head
        _, (x1, y1, x2, y2) = self.bus("T2")
        head = (y1 + y2) / 2
        x = self.spines["Z"]
        top = self.stack("Z", x, head)
        self.wiring.add("metal7", "Z", top - TOP_PAD / 2, y1, x1 + 1.0, y2)
        self.spine("Z", min(rows["Z"]), head)

        # VSS: C2's bottom plate bus, the dummy tie and the VDTA's substrate ring
        _, (bx1, by1, bx2, by2) = self.bus("B2")
        x = self.spines["VSS"]
        self.wiring.add("metal4", "VSS", x, by1, bx1 + 1.0, by2)
        _, (tx1, ty1, tx2, ty2) = self.bus("VSS")
        tie = (ty1 + ty2) / 2
        self.wiring.add("metal5", "VSS", x - SPINE / 2, ty1 + 0.5, tx1 + 0.5, ty2 - 0.5)
        self.wiring.add("via4", "VSS", x - SPINE / 2, tie - SPINE / 2, x + SPINE / 2, tie + SPINE / 2)
        for y in ring_taps:
            self.wiring.via(["via4"], "VSS", x, y)
        self.spine("VSS", min([tie] + ring_taps), (by1 + by2) / 2)

        # HP: a piece of C1's bottom plate bus in the top cell, for its pin
        _, (x1, y1, x2, y2) = self.bus("B1")
        self.wiring.add("metal4", "HP", x1, y1, x2, y2)
        self.labels["HP"] = ("metal4", (x1 + x2) / 2, (y1 + y2) / 2)

    def spine(self, net, low, high):
        x, half = self.spines[net], SPINE_WIDTH[net] / 2
        self.wiring.add("metal4", net, x - half, low - SPINE / 2, x + half, high + SPINE / 2)

    def join_vcm(self, rows):
        low, high = min(rows["VCM"]), max(rows["VCM"])
        self.wiring.add("metal4", "VCM", JOIN_X - LINE / 2, low - LINE / 2, JOIN_X + LINE / 2, high + LINE / 2)
        for y in rows["VCM"]:
            self.wiring.via(["via4"], "VCM", JOIN_X, y)

    def feedforward_wiring(self, rows):
        """The feed-forward capacitor over the spines: its plate on the Z line, its top plate down to the IN line."""
        width, length = self.feedforward
        plate = width / 2 + PLATE_SURROUND
        x = kit.snap(self.vdta_box[2] + PLATE_LEFT + plate)
        line = max(rows["Z"] + rows["IN"])
        y = kit.snap(line + LINE / 2 + MIM_ABOVE + length / 2)
        self.feedforward_at = (x, y)

        # Check the plate against the array and the top plate against the Z stack.
        _, (_, y1, _, y2) = self.bus("T2")
        if x + plate + SPACE > self.vdta_box[2] + GAP:
            raise kit.ParameterError(f"the feed-forward plate, {2 * plate} um wide, does not fit the {GAP} um gap")
        if y + length / 2 - TOP_INSET + TOP_METAL1_SPACE > (y1 + y2) / 2 - TOP_METAL1:
            raise kit.ParameterError(f"the feed-forward capacitor, {length} um long, runs into the Z stack")
        self.wiring.add("metal5", "Z", x - plate, y - length / 2 - PLATE_SURROUND,
                        x + plate, y + length / 2 + PLATE_SURROUND)

        # Join the plate to the Z line where it meets its spine.
        spine = self.spines["Z"]
        z_line = max(rows["Z"])
        self.wiring.add("metal5", "Z", spine - SPINE / 2, z_line - LINE / 2, spine + SPINE / 2,
                        y - length / 2 - PLATE_SURROUND)

        # Take the top plate down to the IN line's end on TopMetal1, and through TopVia1 to Metal5.
        spine = self.spines["IN"]
        p_line = max(rows["IN"])
        # The strap overlaps the top plate by TopMetal1's least width each way, so no notch is narrower.
        top_plate = (x - width / 2 + TOP_INSET, y - length / 2 + TOP_INSET)
        self.wiring.add("metal6", "IN", spine - TOP_METAL1, p_line - TOP_METAL1,
                        max(spine + TOP_METAL1, top_plate[0] + TOP_WIDTH), top_plate[1] + TOP_WIDTH)
        self.wiring.add("metal5", "IN", spine - LOW_PAD / 2, p_line - LOW_PAD / 2, spine + LOW_PAD / 2,
                        p_line + LOW_PAD / 2)
        self.wiring.add("via5", "IN", spine - LOW_PAD / 2, p_line - LOW_PAD / 2, spine + LOW_PAD / 2,
                        p_line + LOW_PAD / 2)

    def route(self):
        rows = self.exits()
        self.join_vcm(rows)
        ring_taps = self.supplies()
        self.spine_wiring(rows, ring_taps)
        self.feedforward_wiring(rows)
        return self.wiring.shapes[self.own:]


def ring_box(ring, dy):
    record = ring.record((0, 0, 0, 0))
    record["segments"] = {side: (x1, y1 + dy, x2, y2 + dy) for side, (x1, y1, x2, y2) in record["segments"].items()}
    return record


def draw(sizing, build, name="khn_biquad"):
    """Draw the capacitor array, and return the Tcl of the biquad or section called name with its VDTA beside
    it. The VDTA is drawn first, under the name that khn.section_cells gives it."""
    return section(sizing, build, name)[0]


def section(sizing, build, name):
    """The Tcl of the biquad or section called name, and its routed Block, whose labels give its pins."""
    build = Path(build)
    names = khn.section_cells(name)
    caps = sizing["caps"]
    _, tcl = cap_array(names["caps"], caps["unit_um"], tuple(caps["counts"]), caps["rows"])
    magic.draw(names["caps"], tcl, build)
    feedforward = sizing["feedforward"]
    _, tcl = mim(names["feedforward"], feedforward["w_um"], feedforward["l_um"])
    magic.draw(names["feedforward"], tcl, build)
    block = Block(sizing, build, names)
    shapes = block.route()

    lines = ["# cells"]
    for cell, (x, y) in ((names["vdta"], block.vdta_at), (names["caps"], block.caps_at),
                         (names["feedforward"], block.feedforward_at)):
        lines.append("box values 0 0 0 0")
        lines.append(f"getcell {cell} child 0 0 parent {kit.snap(x)}um {kit.snap(y)}um")
    lines.append("# wiring")
    for layer, net, (x1, y1, x2, y2) in shapes:
        lines.append(f"box values {kit.snap(x1)}um {kit.snap(y1)}um {kit.snap(x2)}um {kit.snap(y2)}um")
        lines.append(f"paint {layer}")
    lines.append("# pins")
    for net, (layer, x, y) in block.labels.items():
        lines.append(f"box values {kit.snap(x)}um {kit.snap(y)}um {kit.snap(x)}um {kit.snap(y)}um")
        lines.append(f"label {net} c {layer}")
        lines.append("port make")
    return "\n".join(lines) + "\n", block
