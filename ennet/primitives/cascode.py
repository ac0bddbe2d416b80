# Cascoded current mirror
from .. import kit
from ..render import render


def cascode_devices(reference, outputs, l, cascode_l):
    """Every finger of the mirror and of its cascodes, the reference a stack of two diodes."""
    branches = [("IN", reference)] + [(f"OUT{index}", count) for index, count in enumerate(outputs, start=1)]
    for name, count in branches:
        if count < 2 or count % 2:
            raise kit.ParameterError(
                f"{name} has {count} unit fingers: each count must be even, since two fingers share a drain")
    devices = []
    for name, count in branches:
        middle = "R" if name == "IN" else f"M{name[3:]}"
        for finger in range(count):
            devices.append({"name": f"{name}_{finger}", "d": middle, "g": "R", "s": "S", "l": l})
            devices.append({"name": f"{name}_C{finger}", "d": name, "g": "IN", "s": middle, "l": cascode_l})
    return devices


def cascode_mirror(name, device, w, l, cascode_l, reference, outputs, kit_name=kit.KIT):
    """Netlist of a cascoded mirror with ports IN OUT1..OUTn S B.

    IN takes the reference current into a cascode diode stacked on the mirror diode, so the
    cascode gates sit one gate voltage above the mirror's and each output copies its diode's VDS.
    Its layout is drawn with the VDTA's.
    """
    kit.check_kit(kit_name)
    spec = kit.check_device(device)
    kit.check_size(w, l)
    kit.check_size(w, cascode_l)
    if not outputs:
        raise kit.ParameterError("a mirror needs at least one output")
    ports = ["IN"] + [f"OUT{index}" for index in range(1, len(outputs) + 1)] + ["S", "B"]
    return render("cascode_mirror.spice.j2", name=name, ports=ports, model=spec["model"], w=w,
                  devices=cascode_devices(reference, list(outputs), l, cascode_l))
