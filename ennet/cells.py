# Sign-off cells of the primitives
from pathlib import Path

from . import layout
from .primitives.caps import cap_array
from .primitives.mirror import mirror
from .primitives.pair import diffpair
from .primitives.ring import ring_around

# Representative sizes until the gm/ID study fixes the VDTA's own
PAIR = {"w": 4.0, "l": 1.0, "fingers": 2}
MIRROR_N = {"w": 4.0, "l": 2.0, "reference": 4, "outputs": [4, 8]}
MIRROR_P = {"w": 4.0, "l": 2.0, "reference": 4, "outputs": [4, 4]}

# The biquad's ratio C1:C2 = 1:4, small enough to extract quickly
CAPS = {"unit": 10.0, "counts": (2, 8), "rows": 2}


def ringed(name, build, kind, net, inner, draw, ports):
    """A built primitive drawn again inside a guard ring, with its bulk joined to the ring."""
    gds = Path(build) / "gds" / f"{inner}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist: build {inner} before {name}")
    spice, _ = draw(inner)
    _, tcl = draw(inner, bulk_label=net)
    return ring_around(name, kind, net, inner, spice, tcl, ports, "B",
                       layout.bbox(gds), layout.bbox(gds, "metal1"))


# Each entry takes the cell name and the build folder. Ringed cells follow the cell they enclose.
CELLS = {
    "pair_n": lambda name, build: diffpair(name, "nmos", **PAIR),
    "pair_p": lambda name, build: diffpair(name, "pmos", **PAIR),
    "mirror_n": lambda name, build: mirror(name, "nmos", **MIRROR_N),
    "mirror_p": lambda name, build: mirror(name, "pmos", **MIRROR_P),
    "cap_array": lambda name, build: cap_array(name, **CAPS),
    "ring_sub_pair_n": lambda name, build: ringed(
        name, build, "substrate", "VSS", "pair_n",
        lambda cell, **label: diffpair(cell, "nmos", **PAIR, **label), ["D1", "D2", "G1", "G2", "S", "B"]),
    "ring_nw_mirror_p": lambda name, build: ringed(
        name, build, "nwell", "VDD", "mirror_p",
        lambda cell, **label: mirror(cell, "pmos", **MIRROR_P, **label), ["IN", "OUT1", "OUT2", "S", "B"]),
}
