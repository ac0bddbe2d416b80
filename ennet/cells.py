# Sign-off cells of the primitives
from .mirror import mirror
from .pair import diffpair

# Representative sizes until the gm/ID study fixes the VDTA's own
CELLS = {
    "pair_n": lambda name: diffpair(name, "nmos", w=4.0, l=1.0, fingers=2),
    "pair_p": lambda name: diffpair(name, "pmos", w=4.0, l=1.0, fingers=2),
    "mirror_n": lambda name: mirror(name, "nmos", w=4.0, l=2.0, reference=4, outputs=[4, 8]),
    "mirror_p": lambda name: mirror(name, "pmos", w=4.0, l=2.0, reference=4, outputs=[4, 4]),
}
