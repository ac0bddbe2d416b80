# Sign-off cells of the primitives
from pathlib import Path

from . import layout
from .blocks import khn
from .primitives.caps import cap_array, mim
from .primitives.cascode import cascode_mirror
from .primitives.mirror import mirror
from .primitives.pair import diffpair
from .primitives.ring import ring_around


def sizes(role):
    """Arguments of one of the VDTA's cells, less its device type."""
    _, arguments = khn.vdta_parts(khn.load_sizing())[role]
    return {key: value for key, value in arguments.items() if key != "device"}


# the VDTA's gm1 pair, gm2 load, bias mirror (1:1:2) and gm1 flip (1:1:1)
PAIR = sizes("pair1")
MIRROR_P = sizes("load2a")
MIRROR_N = sizes("bias")
CASCODE_N = sizes("flip1b")

# The biquad's ratio C1:C2 = 1:4, small enough to extract quickly
CAPS = {"unit": 10.0, "counts": (2, 8), "rows": 2}


def feedforward():
    """Width and length of the biquad's feed-forward capacitor."""
    values = khn.load_sizing()["feedforward"]
    return {"width": values["w_um"], "length": values["l_um"]}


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
    "cascode_n": lambda name, build: cascode_mirror(name, "nmos", **CASCODE_N),
    "cap_array": lambda name, build: cap_array(name, **CAPS),
    "mim": lambda name, build: mim(name, **feedforward()),
    "ring_sub_pair_n": lambda name, build: ringed(
        name, build, "substrate", "VSS", "pair_n",
        lambda cell, **label: diffpair(cell, "nmos", **PAIR, **label), ["D1", "D2", "G1", "G2", "S", "B"]),
    "ring_nw_mirror_p": lambda name, build: ringed(
        name, build, "nwell", "VDD", "mirror_p",
        lambda cell, **label: mirror(cell, "pmos", **MIRROR_P, **label), ["IN", "OUT1", "OUT2", "S", "B"]),
}
