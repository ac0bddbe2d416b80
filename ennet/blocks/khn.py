# KHN biquad and its VDTA
import tomllib
from pathlib import Path

from ..primitives.caps import cap_array, mim
from ..primitives.cascode import cascode_mirror
from ..primitives.mirror import mirror
from ..primitives.pair import diffpair
from ..render import render

SIZING = Path(__file__).resolve().parent / "khn_sizing.toml"

# sizings of the fourth-order low-pass's sections, the high-Q section first
LP4_SECTIONS = [Path(__file__).resolve().parent / f"khn_lp4_{section}.toml" for section in ("high_q", "low_q")]

# points of the tune bench's IBIAS list
TUNE_POINTS = 9

VDTA_PORTS = ["VDD", "VSS", "IBIAS", "VCM", "P", "N", "Z", "ZC", "ZN", "XP", "XN"]

# Each instance of the VDTA by role, with the net on each port of its primitive
VDTA = {
    "bias: the IBIAS diode and both tails, the gm2 tail twice the gm1 tail": {
        "bias": {"IN": "IBIAS", "OUT1": "S1", "OUT2": "S2", "S": "VSS", "B": "VSS"},
    },
    "gm1 stage: pair, PMOS loads and copies, NMOS flips and cascoded sinks": {
        "pair1": {"D1": "A1", "D2": "B1", "G1": "P", "G2": "N", "S": "S1", "B": "VSS"},
        "load1a": {"IN": "A1", "OUT1": "FA1", "OUT2": "Z", "OUT3": "ZC", "S": "VDD", "B": "VDD"},
        "load1b": {"IN": "B1", "OUT1": "FB1", "OUT2": "ZN", "S": "VDD", "B": "VDD"},
        "flip1a": {"IN": "FA1", "OUT1": "ZN", "S": "VSS", "B": "VSS"},
        "flip1b": {"IN": "FB1", "OUT1": "Z", "OUT2": "ZC", "S": "VSS", "B": "VSS"},
    },
    "gm2 stage: gm2/gm1 units of every gm1 device": {
        "pair2": {"D1": "A2", "D2": "B2", "G1": "Z", "G2": "VCM", "S": "S2", "B": "VSS"},
        "load2a": {"IN": "A2", "OUT1": "FA2", "OUT2": "XP", "S": "VDD", "B": "VDD"},
        "load2b": {"IN": "B2", "OUT1": "FB2", "OUT2": "XN", "S": "VDD", "B": "VDD"},
        "flip2a": {"IN": "FA2", "OUT1": "XN", "S": "VSS", "B": "VSS"},
        "flip2b": {"IN": "FB2", "OUT1": "XP", "S": "VSS", "B": "VSS"},
    },
}


def vdta_instances():
    """Role and nets of every instance of the VDTA."""
    return {role: nets for group in VDTA.values() for role, nets in group.items()}


def load_sizing(path=SIZING):
    return tomllib.loads(Path(path).read_text())


def gm2_units(sizing):
    """Units of every gm1 device in the gm2 stage: two, unless the sizing's [stages] says otherwise."""
    units = sizing.get("stages", {}).get("gm2_units", 2)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"gm2_units = {units!r} is not a whole count of units")
    return units


def vdta_parts(sizing):
    """Primitive function and arguments of each cell of the VDTA by role, the gm2 stage at gm2/gm1 units."""
    pair, load, flip, cascode, tail = (sizing[group] for group in ("pair", "load", "flip", "cascode", "tail"))
    ratio = gm2_units(sizing)
    parts = {}
    for stage, units in ((1, 1), (2, ratio)):
        pair_fingers = pair["fingers"] * units
        load_fingers = load["fingers"] * units
        flip_fingers = flip["fingers"] * units
        parts[f"pair{stage}"] = (diffpair, dict(device="nmos", w=pair["w_um"], l=pair["l_um"],
                                                fingers=pair_fingers))

        # The gm1 stage's first load feeds its flip, Z and ZC, and the second its flip and ZN.
        # The gm2 stage's loads feed their flips and XP or XN.
        outputs_a = [load_fingers] * (3 if stage == 1 else 2)
        for side, outputs in (("a", outputs_a), ("b", [load_fingers, load_fingers])):
            parts[f"load{stage}{side}"] = (mirror, dict(device="pmos", w=load["w_um"], l=load["l_um"],
                                                        reference=load_fingers, outputs=outputs))
        outputs_b = [flip_fingers] * (2 if stage == 1 else 1)
        for side, outputs in (("a", [flip_fingers]), ("b", outputs_b)):
            parts[f"flip{stage}{side}"] = (cascode_mirror, dict(device="nmos", w=flip["w_um"], l=flip["l_um"],
                                                                cascode_l=cascode["l_um"], reference=flip_fingers,
                                                                outputs=outputs))

    # The bias mirror is folded one finger pair to a row, so that its 8 um gates stack in y.
    outputs = [tail["fingers"], ratio * tail["fingers"]]
    parts["bias"] = (mirror, dict(device="nmos", w=tail["w_um"], l=tail["l_um"], reference=tail["fingers"],
                                  outputs=outputs, rows=(tail["fingers"] + sum(outputs)) // 2))
    return parts


def vdta_cells(sizing, prefix="vdta"):
    """Netlist and layout of each primitive cell of the VDTA by role."""
    return {role: function(f"{prefix}_{role}", **arguments) for role, (function, arguments) in vdta_parts(sizing).items()}


def vdta(sizing, name="vdta"):
    """Netlist of the VDTA with its primitive cells, named after it, ports VDD VSS IBIAS VCM P N Z ZC ZN XP XN."""
    units = vdta_cells(sizing, name)
    groups = {title: {role: list(nets.values()) for role, nets in group.items()} for title, group in VDTA.items()}
    return "".join(spice for spice, _ in units.values()) + render("vdta.spice.j2", name=name, ports=VDTA_PORTS,
                                                                     groups=groups)


# names of the biquad's own cells; a section of another block prefixes them with its name
BIQUAD_CELLS = {"vdta": "vdta", "caps": "khn_caps", "feedforward": "khn_cff"}


def section_cells(name):
    """Cell names of a biquad or of a section named name."""
    if name == "khn_biquad":
        return dict(BIQUAD_CELLS)
    return {role: f"{name}_{role}" for role in BIQUAD_CELLS}


def biquad_cells(sizing, names=BIQUAD_CELLS):
    """Netlists of the biquad's capacitor array and its feed-forward capacitor."""
    caps, feedforward = sizing["caps"], sizing["feedforward"]
    array, _ = cap_array(names["caps"], caps["unit_um"], tuple(caps["counts"]), caps["rows"])
    single, _ = mim(names["feedforward"], feedforward["w_um"], feedforward["l_um"])
    return array + single


def khn_biquad(sizing, name="khn_biquad"):
    """Netlist of the biquad or of a section, ports VDD VSS IBIAS VCM IN LP BP HP."""
    names = section_cells(name)
    return vdta(sizing, names["vdta"]) + biquad_cells(sizing, names) + render(
        "khn_biquad.spice.j2", name=name, **names)


def khn_lp4(sections, name="khn_lp4"):
    """Netlist of the fourth-order low-pass from the sizings of its two sections, high-Q first; ports VDD VSS IBIAS VCM IN LP."""
    first, second = (f"{name}_s{index}" for index in (1, 2))
    return (khn_biquad(sections[0], first) + khn_biquad(sections[1], second)
            + render("khn_lp4.spice.j2", name=name, first=first, second=second))


def lp4_sizings(paths=None):
    """The low-pass's section sizings, high-Q first."""
    return [load_sizing(path) for path in (paths or LP4_SECTIONS)]


def source_name(source):
    """A sizing file's path from the top of the checkout, or whole when it lies elsewhere."""
    source = Path(source).resolve()
    root = SIZING.parents[2]
    return source.relative_to(root).as_posix() if source.is_relative_to(root) else source.as_posix()


def tune_points(values):
    """The tuning list of a sizing's [bias], which the tune bench takes as nine rising values."""
    tune = values["tune_ua"]
    if len(tune) != TUNE_POINTS or tune != sorted(tune):
        raise ValueError(f"the tune bench takes {TUNE_POINTS} rising IBIAS values, not {tune}")
    return tune


def lp4_bias_values(sections):
    """The low-pass's nominal IBIAS and tuning list in uA, and VCM: each section's currents added, since the
    sections' bias diodes share the pin."""
    tunes = [tune_points(values["bias"]) for values in sections]
    vcm = {values["bias"]["vcm_v"] for values in sections}
    if len(vcm) != 1:
        raise ValueError(f"the sections ask for different VCM: {sorted(vcm)}")
    ibias = sum(values["bias"]["ibias_ua"] for values in sections)
    return ibias, vcm.pop(), [sum(points) for points in zip(*tunes)]


def lp4_bias(sections, sources=None):
    """Parameters of the low-pass's benches, from its sections' sizings."""
    ibias, vcm, tune = lp4_bias_values(sections)
    names = " and ".join(source_name(source) for source in (sources or LP4_SECTIONS))
    lines = [f"* bias of the fourth-order low-pass benches, written by ennet.build from {names}",
             f".param ibias = {ibias:.6g}u",
             f".param vcm = {vcm:g}"]
    lines += [f".param tune_{index} = {value:.6g}u" for index, value in enumerate(tune, start=1)]
    return "\n".join(lines) + "\n"


def bias(sizing, source=SIZING):
    """Parameters of the biquad's benches: the nominal IBIAS, VCM and the tuning list, from the file source."""
    values = sizing["bias"]
    tune = tune_points(values)
    name = source_name(source)
    lines = [f"* bias of the KHN biquad benches, written by ennet.build from {name}",
             f".param ibias = {values['ibias_ua']:g}u",
             f".param vcm = {values['vcm_v']:g}"]
    lines += [f".param tune_{index} = {value:g}u" for index, value in enumerate(tune, start=1)]
    return "\n".join(lines) + "\n"
