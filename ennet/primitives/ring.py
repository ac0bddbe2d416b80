# Guard rings
from dataclasses import dataclass

from .. import kit
from ..render import render

# Diffusion and contact types of each kind, and the narrowest ring the kit's deck takes
KINDS = {
    "substrate": {"diffusion": "psd", "contact": "psc", "well": None, "min_width": 0.3},
    "nwell": {"diffusion": "nsd", "contact": "nsc", "well": "nwell", "min_width": 1.0},
}
CONTACT = 0.16
DIFF_SURROUND = 0.07
WELL_SURROUND = 0.31

# The label goes on the first side, so a ring that loses another side keeps its port.
SIDES = ("bottom", "left", "top", "right")


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (kit.snap(x1 - amount), kit.snap(y1 - amount), kit.snap(x2 + amount), kit.snap(y2 + amount))


@dataclass
class Ring:
    """A closed ring of tap diffusion, contacts and Metal1 about an inner box."""
    kind: str
    net: str
    width: float
    height: float
    center: tuple = (0.0, 0.0)
    diffusion: float = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise kit.ParameterError(f"ring kind '{self.kind}' is unknown: use one of {sorted(KINDS)}")
        spec = KINDS[self.kind]
        if self.diffusion is None:
            self.diffusion = spec["min_width"]
        if self.diffusion < spec["min_width"]:
            raise kit.ParameterError(
                f"a {self.kind} ring of {self.diffusion} um is below its minimum width of {spec['min_width']} um")
        if self.width <= 0 or self.height <= 0:
            raise kit.ParameterError(f"a ring needs a positive inner size, not {self.width} x {self.height} um")
        for name, value in (("width", self.width), ("height", self.height), ("diffusion", self.diffusion),
                            ("centre x", self.center[0]), ("centre y", self.center[1])):
            if abs(kit.snap(2 * value) - 2 * value) > 1e-9:
                raise kit.ParameterError(f"ring {name} = {value} um puts an edge off the {kit.GRID} um grid")

    @property
    def inner(self):
        x, y = self.center
        return (kit.snap(x - self.width / 2), kit.snap(y - self.height / 2),
                kit.snap(x + self.width / 2), kit.snap(y + self.height / 2))

    @property
    def outer(self):
        return grow(self.inner, self.diffusion)

    def segments(self):
        """Diffusion rectangle of each side. Bottom and top run the full width, so the corners overlap."""
        ix1, iy1, ix2, iy2 = self.inner
        ox1, oy1, ox2, oy2 = self.outer
        return {
            "bottom": (ox1, oy1, ox2, iy1),
            "left": (ox1, oy1, ix1, oy2),
            "top": (ox1, iy2, ox2, oy2),
            "right": (ix2, oy1, ox2, oy2),
        }

    def contact_strip(self, side):
        """A strip of contact cuts along the centre line of one side, meeting the next side's strip."""
        half = self.diffusion / 2
        reach = half - CONTACT / 2
        x1, y1, x2, y2 = self.segments()[side]
        if side in ("bottom", "top"):
            middle = (y1 + y2) / 2
            return (x1 + reach, middle - CONTACT / 2, x2 - reach, middle + CONTACT / 2)
        middle = (x1 + x2) / 2
        return (middle - CONTACT / 2, y1 + reach, middle + CONTACT / 2, y2 - reach)

    def tcl(self):
        spec = KINDS[self.kind]
        lines = []

        def box(x1, y1, x2, y2):
            lines.append(f"box values {kit.snap(x1)}um {kit.snap(y1)}um {kit.snap(x2)}um {kit.snap(y2)}um")

        if spec["well"]:
            lines.append(f"# {self.kind} ring well")
            box(*grow(self.outer, WELL_SURROUND))
            lines.append(f"paint {spec['well']}")

        for side in SIDES:
            lines.append(f"# {self.kind} ring, {side} side")
            box(*self.segments()[side])
            lines.append(f"paint {spec['diffusion']}")
            lines.append("paint metal1")
            box(*self.contact_strip(side))
            lines.append(f"paint {spec['contact']}")

        lines.append("# ring label")
        x1, y1, x2, y2 = self.segments()[SIDES[0]]
        box((x1 + x2) / 2, (y1 + y2) / 2, (x1 + x2) / 2, (y1 + y2) / 2)
        lines.append(f"label {self.net} c metal1")
        lines.append("port make")
        return "\n".join(lines) + "\n"

    def record(self, encloses):
        """What the ring check needs: the kind, the net, the four sides and the box it must enclose."""
        return {"kind": self.kind, "net": self.net, "inner": list(self.inner), "outer": list(self.outer),
                "segments": {side: list(box) for side, box in self.segments().items()},
                "encloses": list(encloses)}


def ring_around(name, kind, net, inner_name, inner_spice, inner_tcl, inner_ports, bulk, bbox, metal1_bbox,
                clearance=0.5, diffusion=None):
    """Netlist, Magic Tcl and ring record of a cell drawn inside a guard ring.

    The inner cell is drawn flat from its own Tcl, whose bulk label must already read net. Its bulk
    port joins the ring net, and a Metal1 strap runs from its left Metal1 edge to the ring.
    """
    if bulk not in inner_ports:
        raise kit.ParameterError(f"{inner_name} has no port {bulk} to join to the ring")

    # inner box on the grid about the inner cell
    x1, y1, x2, y2 = grow(bbox, clearance)
    center = (kit.snap((x1 + x2) / 2), kit.snap((y1 + y2) / 2))
    width = kit.snap(2 * max(center[0] - x1, x2 - center[0]))
    height = kit.snap(2 * max(center[1] - y1, y2 - center[1]))
    ring = Ring(kind, net, width, height, center, diffusion)

    # strap from the inner cell's bulk ring to the guard ring
    left = ring.inner[0]
    mx1, my1, mx2, my2 = metal1_bbox
    y = kit.snap((my1 + my2) / 2)
    strap = (f"# strap from the bulk of {inner_name} to the ring\n"
             f"box values {kit.snap(left - 0.1)}um {kit.snap(y - 0.15)}um {kit.snap(mx1 + 0.1)}um "
             f"{kit.snap(y + 0.15)}um\npaint metal1\n")

    ports = [port for port in inner_ports if port != bulk] + [net]
    pins = [net if port == bulk else port for port in inner_ports]
    spice = inner_spice + render("ring.spice.j2", name=name, kind=kind, ports=ports, inner=inner_name, pins=pins)
    return spice, inner_tcl + strap + ring.tcl(), [ring.record(bbox)]
