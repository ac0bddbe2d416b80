# Ratioed current mirror
from .. import kit
from ..render import render
from .row import Row


def unit_order(pairs):
    """Palindromic order of finger pairs, each device spread evenly over each half."""
    half = {name: count // 2 for name, count in pairs.items()}
    length = sum(half.values())
    slots = []
    for name, count in half.items():
        for index in range(count):
            slots.append(((index + 0.5) * length / count, name))
    left = [name for _, name in sorted(slots, key=lambda slot: (slot[0], list(pairs).index(slot[1])))]
    middle = [name for name, count in pairs.items() if count % 2]
    return left + middle + left[::-1]


def mirror_row(device, w, l, reference, outputs):
    counts = {"IN": reference}
    for index, count in enumerate(outputs, start=1):
        counts[f"OUT{index}"] = count
    if not outputs:
        raise kit.ParameterError("a mirror needs at least one output")
    for name, count in counts.items():
        if count < 2 or count % 2:
            raise kit.ParameterError(
                f"{name} has {count} unit fingers: each count must be even, since two fingers share a drain")

    # S D S per finger pair, pairs in common-centroid order
    order = unit_order({name: count // 2 for name, count in counts.items()})
    contacts, gates = ["S", "S"], ["B"]
    for name in order:
        contacts += [name, "S"]
        gates += ["IN", "IN"]
    contacts.append("S")
    gates.append("B")
    ends = {0, len(gates) - 1}
    straps = ["IN"] + [f"OUT{index}" for index in range(1, len(outputs) + 1)] + ["S"]
    return Row(device=device, w=w, l=l, contacts=contacts, gates=gates,
               gate_sides={"IN": "top"}, straps=straps, dummies=ends)


def mirror(name, device, w, l, reference, outputs, kit_name=kit.KIT, bulk_label="B"):
    """Netlist and Magic Tcl of a mirror with ports IN OUT1..OUTn S B.

    bulk_label renames the layout's bulk port, for a cell that joins the bulk to another net.
    """
    kit.check_kit(kit_name)
    row = mirror_row(device, w, l, reference, list(outputs))
    row.bulk_label = bulk_label
    ports = ["IN"] + [f"OUT{index}" for index in range(1, len(outputs) + 1)] + ["S", "B"]
    spice = render("mirror.spice.j2", name=name, ports=ports, model=kit.DEVICES[device]["model"],
                   w=w, l=l, devices=row.devices())
    return spice, row.tcl()
