# Interleaved MIM capacitor array
import functools

from .. import kit, magic
from ..render import render
from .mirror import unit_order

# Unit geometry of sg13g2::cap_cmim_draw: Metal5 plate 0.6 um beyond the MIM, TopMetal1 plate 0.2 um inside
PLATE_SURROUND = 0.6
TOP_INSET = 0.2
SPACING = 0.6

# The generator widens a narrower top plate to the TopMetal1 minimum width.
TOP_WIDTH = 1.64

# The largest plate that needs no Metal5 slit, and the smallest that holds the exit vias
MAX_UNIT = 28.8
MIN_UNIT = 4.0

LINK = 2.0
EXIT = 3.0
VIA_BORDER = 0.5
BUS_GAP = 1.0
TIE = 2.0
TIE_REACH = 3.0

# MIM width of the dummy frame, the narrowest whose top plate carries a whole 2 um link
FRAME = 2.4

# The generator's smallest cap_cmim side (wmin and lmin of sg13g2::cap_cmim_defaults)
MIN_FRAME = 2.0


def columns(counts, rows):
    """Column of each capacitor in a palindromic order, so both centroids lie on the middle column."""
    for index, count in enumerate(counts, start=1):
        if count < rows or count % rows:
            raise kit.ParameterError(f"C{index} has {count} units: each count must be a multiple of rows = {rows}")
    order = unit_order({"C1": counts[0] // rows, "C2": counts[1] // rows})
    if order != order[::-1]:
        raise kit.ParameterError(
            f"{counts[0] // rows} and {counts[1] // rows} columns cannot be placed symmetrically: "
            "at most one capacitor may have an odd number of columns")
    return order


def on_grid(value):
    return abs(kit.snap(value) - value) < 1e-9


def check_side(name, value, noun, edges):
    """A MIM side in um: a number, at least the generator's minimum, with its edges on the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise kit.ParameterError(f"{name} = {value!r} is not a {noun} in um")
    if value < MIN_FRAME - 1e-9:
        raise kit.ParameterError(f"{name} = {value} um is below the kit minimum of {MIN_FRAME} um")
    if not on_grid(value / 2):
        raise kit.ParameterError(f"{name} = {value} um puts the {edges} off the {kit.GRID} um grid")


class CapArray:
    """Units on a grid, capacitor columns inside a frame of narrow dummy units."""

    def __init__(self, unit, counts, rows, frame=FRAME):
        if not MIN_UNIT <= unit <= MAX_UNIT:
            raise kit.ParameterError(f"unit = {unit} um is outside {MIN_UNIT} to {MAX_UNIT} um")
        if not on_grid(unit / 2):
            raise kit.ParameterError(f"unit = {unit} um puts the plate edges off the {kit.GRID} um grid")
        check_side("frame", frame, "width", "frame edges")
        if rows < 1:
            raise kit.ParameterError(f"rows = {rows} must be at least 1")
        self.unit = unit
        self.frame = frame
        self.counts = tuple(counts)
        self.rows = rows
        self.order = columns(counts, rows)
        self.pitch = kit.snap(unit + 2 * PLATE_SURROUND + SPACING)

        # Every MIM edge faces its neighbour across one unit spacing, the frame's included.
        self.spacing = kit.snap(self.pitch - unit)
        self.reach = kit.snap(unit / 2 + self.spacing + frame / 2)

        # The frame's lower-left corner sits clear of the origin, where every unit is drawn before it is moved.
        self.start = kit.snap(self.pitch + frame / 2 + self.reach)

        # Top plates of the frame are narrow, so their links are too.
        self.frame_link = min(LINK, max(frame - 2 * TOP_INSET, TOP_WIDTH))

    @property
    def plate(self):
        return self.unit / 2 + PLATE_SURROUND

    def position(self, index, count):
        """Centre along one axis of site index, where 0 and count + 1 are the frame."""
        if index == 0:
            return kit.snap(self.start - self.reach)
        if index == count + 1:
            return kit.snap(self.start + (count - 1) * self.pitch + self.reach)
        return kit.snap(self.start + (index - 1) * self.pitch)

    def center(self, row, column):
        return (self.position(column, len(self.order)), self.position(row, self.rows))

    def size(self, row, column):
        """MIM width (x) and length (y) of the unit at a site."""
        width = self.frame if column in (0, len(self.order) + 1) else self.unit
        length = self.frame if row in (0, self.rows + 1) else self.unit
        return width, length

    def outline(self, row, column):
        """The MIM box of the unit at a site."""
        (x, y), (width, length) = self.center(row, column), self.size(row, column)
        return (kit.snap(x - width / 2), kit.snap(y - length / 2), kit.snap(x + width / 2), kit.snap(y + length / 2))

    def sites(self):
        """Every site as (row, column, capacitor or None for a dummy)."""
        for row in range(self.rows + 2):
            for column in range(len(self.order) + 2):
                inside = 0 < row <= self.rows and 0 < column <= len(self.order)
                yield row, column, self.order[column - 1] if inside else None

    def units(self):
        """Top net, bottom net, width and length of every unit, capacitors first, for the netlist."""
        nets = {"C1": ("T1", "B1"), "C2": ("T2", "B2"), None: ("VSS", "VSS")}
        placed = [(row, column, cap) for row, column, cap in self.sites() if cap]
        placed += [(row, column, cap) for row, column, cap in self.sites() if not cap]
        return [nets[cap] + self.size(row, column) for row, column, cap in placed]

    def dummy_links(self):
        last_row, last_column = self.rows + 1, len(self.order) + 1
        ring = [(0, column) for column in range(last_column + 1)]
        ring += [(row, last_column) for row in range(1, last_row + 1)]
        ring += [(last_row, column) for column in range(last_column - 1, -1, -1)]
        ring += [(row, 0) for row in range(last_row - 1, 0, -1)]
        return list(zip(ring, ring[1:]))

    def exits(self):
        """Side, unit row, far bus edge and column centres of C1 (bottom) and C2 (top)."""
        top_edge = self.outline(self.rows + 1, 0)[3] + PLATE_SURROUND
        bottom_edge = self.outline(0, 0)[1] - PLATE_SURROUND
        found = []
        for cap, sign, row, edge in (("C1", -1, 1, bottom_edge), ("C2", 1, self.rows, top_edge)):
            far = kit.snap(edge + sign * (BUS_GAP + EXIT))
            xs = [self.center(row, index + 1)[0] for index, name in enumerate(self.order) if name == cap]
            found.append((sign, row, far, xs))
        return found

    def tie(self):
        """Centre height and outer plate edge of the frame corner that takes the VSS tie."""
        x1, y1, _, y2 = self.outline(0, 0)
        return kit.snap((y1 + y2) / 2), kit.snap(x1 - PLATE_SURROUND)

    def buses(self):
        """Layer and box of each port's bus, and of the dummy tie's outer end."""
        found = {}
        for (sign, _, far, xs), (top, bottom) in zip(self.exits(), (("T1", "B1"), ("T2", "B2"))):
            near = far - sign * EXIT
            box = (min(xs) - EXIT / 2, min(near, far), max(xs) + EXIT / 2, max(near, far))
            found[top], found[bottom] = ("metal7", box), ("metal4", box)
        y, edge = self.tie()
        found["VSS"] = ("metal5", (edge - TIE_REACH, y - TIE / 2, edge + 0.2, y + TIE / 2))
        return found

    def tcl(self):
        lines = []

        def box(x1, y1, x2, y2):
            lines.append(f"box values {kit.snap(x1)}um {kit.snap(y1)}um {kit.snap(x2)}um {kit.snap(y2)}um")

        paint = functools.partial(magic.paint, lines)

        # The generator always draws about the origin, so each unit is drawn there and moved to its site.
        lines.append("# units and frame pieces from the kit generator")
        shapes = {(self.unit, self.unit): "unit", (self.unit, self.frame): "edge",
                  (self.frame, self.unit): "side", (self.frame, self.frame): "corner"}
        for (width, length), name in shapes.items():
            parameters = (f"w {width} l {length} nx 1 ny 1 guard 0 doports 0 "
                          "bconnect 0 tconnect 0 upcontact 0")
            lines.append(f"set {name} [dict merge [sg13g2::cap_cmim_defaults] {{{parameters}}}]")
        for row, column, _ in self.sites():
            x, y = self.center(row, column)
            width, length = self.size(row, column)
            lines.append("box values 0 0 0 0")
            lines.append(f"sg13g2::cap_cmim_draw ${shapes[(width, length)]}")
            box(-width / 2 - PLATE_SURROUND, -length / 2 - PLATE_SURROUND,
                width / 2 + PLATE_SURROUND, length / 2 + PLATE_SURROUND)
            lines.append("select area")
            lines.append(f"move e {x}um")
            lines.append(f"move n {y}um")
            lines.append("select clear")

        def link(first, second, bottom, top):
            (x1, y1), (x2, y2) = self.center(*first), self.center(*second)
            for layer, width in (("metal5", bottom), ("metal6", top)):
                half = width / 2
                if x1 == x2:
                    paint(layer, x1 - half, y1, x1 + half, y2)
                else:
                    paint(layer, x1, y1 - half, x2, y1 + half)

        lines.append("# plates joined down each column")
        for index in range(len(self.order)):
            for row in range(1, self.rows):
                link((row, index + 1), (row + 1, index + 1), LINK, LINK)

        lines.append("# dummy plates joined round the frame")
        for first, second in self.dummy_links():
            link(first, second, LINK, self.frame_link)

        lines.append("# dummy top plates tied to their bottom plates")
        x = self.center(0, 0)[0]
        y, edge = self.tie()
        paint("metal5", edge - TIE_REACH, y - TIE / 2, edge + 0.2, y + TIE / 2)
        paint("metal6", x, y - self.frame_link / 2, edge - TIE_REACH, y + self.frame_link / 2)
        paint("via5", edge - TIE_REACH / 2 - 0.5, y - 0.5, edge - TIE_REACH / 2 + 0.5, y + 0.5)
        lines.append("label VSS c metal5")
        lines.append("port make")

        # C1 leaves by the bottom and C2 by the top, its top plate on TopMetal2 over the frame and
        # its bottom plate on Metal4 under it, to a bus of each outside the frame.
        for cap, (sign, row, far, xs), (top, bottom) in zip(("C1", "C2"), self.exits(), (("T1", "B1"), ("T2", "B2"))):
            lines.append(f"# {cap} exits and buses")
            for x in xs:
                y = self.center(row, 0)[1]
                inner = self.unit / 2 - TOP_INSET - VIA_BORDER
                paint("via6", x - EXIT / 2, y - inner, x + EXIT / 2, y + inner)
                paint("metal7", x - EXIT / 2, y, x + EXIT / 2, far)
                rim = y + sign * self.unit / 2
                paint("via4", x - EXIT / 2, rim + sign * 0.1, x + EXIT / 2, rim + sign * 0.5)
                paint("metal4", x - EXIT / 2, rim + sign * 0.1, x + EXIT / 2, far)
            buses = self.buses()
            paint("metal7", *buses[top][1])
            lines.append(f"label {top} c metal7")
            lines.append("port make")
            paint("metal4", *buses[bottom][1])
            lines.append(f"label {bottom} c metal4")
            lines.append("port make")
        return "\n".join(lines) + "\n"


def cap_array(name, unit, counts, rows, kit_name=kit.KIT, frame=FRAME):
    """Netlist and Magic Tcl of two interleaved MIM capacitors with ports T1 B1 T2 B2 VSS."""
    kit.check_kit(kit_name)
    array = CapArray(unit, counts, rows, frame)
    spice = render("cap_array.spice.j2", name=name, unit=unit, frame=frame, counts=array.counts,
                   units=array.units())
    return spice, array.tcl()


def mim(name, width, length, kit_name=kit.KIT):
    """Netlist and Magic Tcl of one MIM capacitor with ports T (top plate) and B (bottom plate)."""
    kit.check_kit(kit_name)
    for side, value in (("width", width), ("length", length)):
        check_side(side, value, "size", "plate edges")
    spice = render("mim.spice.j2", name=name, width=width, length=length)

    # Draw the capacitor about the origin, and label each plate where only that plate lies.
    parameters = f"w {width} l {length} nx 1 ny 1 guard 0 doports 0 bconnect 0 tconnect 0 upcontact 0"
    lines = [f"set mim [dict merge [sg13g2::cap_cmim_defaults] {{{parameters}}}]",
             "box values 0 0 0 0",
             "sg13g2::cap_cmim_draw $mim"]
    magic.port(lines, "T", "metal6", 0.0, 0.0, TOP_WIDTH / 2)
    magic.port(lines, "B", "metal5", 0.0, kit.snap(-length / 2 - PLATE_SURROUND / 2), 0.2)
    return spice, "\n".join(lines) + "\n"
