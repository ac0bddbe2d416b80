# KHN biquad and its VDTA
import tomllib
from pathlib import Path

from ..primitives.caps import cap_array
from ..primitives.cascode import cascode_mirror
from ..primitives.mirror import mirror
from ..primitives.pair import diffpair
from ..render import render

SIZING = Path(__file__).resolve().parent / "khn_sizing.toml"

# points of the tune bench's IBIAS list
TUNE_POINTS = 9


def load_sizing(path=SIZING):
    return tomllib.loads(Path(path).read_text())


def vdta_cells(sizing):
    """Netlists of the primitive cells of the VDTA by role, the gm2 stage at twice the gm1 units."""
    pair, load, flip, cascode, tail = (sizing[group] for group in ("pair", "load", "flip", "cascode", "tail"))
    units = {}
    for stage in (1, 2):
        pair_fingers = pair["fingers"] * stage
        load_fingers = load["fingers"] * stage
        flip_fingers = flip["fingers"] * stage
        units[f"pair{stage}"] = diffpair(f"vdta_pair{stage}", "nmos", pair["w_um"], pair["l_um"], pair_fingers)[0]

        # The gm1 stage's first load feeds its flip, Z and ZC, and the second its flip and ZN.
        # The gm2 stage's loads feed their flips and XP or XN.
        outputs_a = [load_fingers] * (3 if stage == 1 else 2)
        units[f"load{stage}a"] = mirror(f"vdta_load{stage}a", "pmos", load["w_um"], load["l_um"],
                                        load_fingers, outputs_a)[0]
        units[f"load{stage}b"] = mirror(f"vdta_load{stage}b", "pmos", load["w_um"], load["l_um"],
                                        load_fingers, [load_fingers, load_fingers])[0]
        outputs_b = [flip_fingers] * (2 if stage == 1 else 1)
        units[f"flip{stage}a"] = cascode_mirror(f"vdta_flip{stage}a", "nmos", flip["w_um"], flip["l_um"],
                                                cascode["l_um"], flip_fingers, [flip_fingers])
        units[f"flip{stage}b"] = cascode_mirror(f"vdta_flip{stage}b", "nmos", flip["w_um"], flip["l_um"],
                                                cascode["l_um"], flip_fingers, outputs_b)
    units["bias"] = mirror("vdta_bias", "nmos", tail["w_um"], tail["l_um"], tail["fingers"],
                           [tail["fingers"], 2 * tail["fingers"]])[0]
    return units


def vdta(sizing, name="vdta"):
    """Netlist of the VDTA with its primitive cells, ports VDD VSS IBIAS VCM P N Z ZC ZN XP XN."""
    units = vdta_cells(sizing)
    names = {role: f"vdta_{role}" for role in units}
    return "".join(units.values()) + render("vdta.spice.j2", name=name, cells=names)


def khn_biquad(sizing, name="khn_biquad"):
    """Netlist of the biquad, ports VDD VSS IBIAS VCM IN LP BP HP."""
    caps = sizing["caps"]
    spice, _ = cap_array("khn_caps", caps["unit_um"], tuple(caps["counts"]), caps["rows"])
    return vdta(sizing) + spice + render("khn_biquad.spice.j2", name=name, vdta="vdta", caps="khn_caps")


def bias(sizing):
    """Parameters of the biquad's benches: the nominal IBIAS, VCM and the tuning list."""
    values = sizing["bias"]
    tune = values["tune_ua"]
    if len(tune) != TUNE_POINTS or tune != sorted(tune):
        raise ValueError(f"the tune bench takes {TUNE_POINTS} rising IBIAS values, not {tune}")
    lines = ["* bias of the KHN biquad benches, written by ennet.build from ennet/blocks/khn_sizing.toml",
             f".param ibias = {values['ibias_ua']:g}u",
             f".param vcm = {values['vcm_v']:g}"]
    lines += [f".param tune_{index} = {value:g}u" for index, value in enumerate(tune, start=1)]
    return "\n".join(lines) + "\n"
