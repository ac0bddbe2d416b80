# Kit facts
import os

KIT = "ihp-sg13g2"

DEVICES = {
    "nmos": {"model": "sg13_lv_nmos", "draw": "sg13g2::sg13_lv_nmos_draw",
             "defaults": "sg13g2::sg13_lv_nmos_defaults",
             "tap_contact": "psc"},
    "pmos": {"model": "sg13_lv_pmos", "draw": "sg13g2::sg13_lv_pmos_draw",
             "defaults": "sg13g2::sg13_lv_pmos_defaults",
             "tap_contact": "nsc"},
}

# Kit minimum gate size of the thin-oxide devices
MIN_W = 0.15
MIN_L = 0.13

# The routed rows keep the gate via clear of the diffusion stripes only above this length
ROUTED_MIN_L = 0.6

# Diffusion contact pitch of the generator: gate length plus twice gate_to_diffcont
GATE_TO_DIFFCONT = 0.19
GATE_TO_POLYCONT = 0.22
GRID = 0.005

# Area and perimeter terms of the cap_cmim model at its typical corner
MIM_AREA_F_UM2 = 1.5
MIM_EDGE_F_UM = 0.04


class ParameterError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(os.path.join(root, KIT)):
        raise ParameterError(f"PDK_ROOT={root} holds no {KIT}")
    return root


def check_kit(kit):
    if kit != KIT:
        raise ParameterError(f"kit '{kit}' is not supported: Ennet draws only on {KIT}")


def check_device(device):
    if device not in DEVICES:
        raise ParameterError(f"device '{device}' is unknown: use one of {sorted(DEVICES)}")
    return DEVICES[device]


def check_size(w, l):
    if w < MIN_W:
        raise ParameterError(f"w = {w} um is below the kit minimum of {MIN_W} um")
    if l < MIN_L:
        raise ParameterError(f"l = {l} um is below the kit minimum of {MIN_L} um")
    if l < ROUTED_MIN_L:
        raise ParameterError(f"l = {l} um is below {ROUTED_MIN_L} um, the shortest gate a routed row takes")
    for name, value in (("w", w), ("l", l)):
        if abs(round(value / GRID) * GRID - value) > 1e-9:
            raise ParameterError(f"{name} = {value} um is off the {GRID} um grid")


def snap(value):
    return round(round(value / GRID) * GRID, 4)
