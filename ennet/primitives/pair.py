# Common-centroid differential pair
from .. import kit
from ..render import render
from .row import Row


def pair_row(device, w, l, fingers):
    """ABBA row with one finger a letter and one dummy at each end."""
    if fingers < 2 or fingers % 2:
        raise kit.ParameterError(f"fingers = {fingers} per side must be even and at least 2 for the ABBA pattern")

    # D1 S D2 S D1 ... gives A B B A with one finger a letter
    contacts = []
    for index in range(2 * fingers + 1):
        if index % 2:
            contacts.append("S")
        else:
            contacts.append("D1" if (index // 2) % 2 == 0 else "D2")
    gates = []
    for index in range(2 * fingers):
        drain = contacts[index] if index % 2 == 0 else contacts[index + 1]
        gates.append("G1" if drain == "D1" else "G2")

    # dummies on each end, off on the bulk, both contacts on D1
    contacts = ["D1"] + contacts + ["D1"]
    gates = ["B"] + gates + ["B"]
    ends = {0, len(gates) - 1}
    return Row(device=device, w=w, l=l, contacts=contacts, gates=gates,
               gate_sides={"G1": "top", "G2": "bottom"}, straps=["D1", "S", "D2"], dummies=ends)


def diffpair(name, device, w, l, fingers, kit_name=kit.KIT, bulk_label="B"):
    """Netlist and Magic Tcl of a common-centroid pair with ports D1 D2 G1 G2 S B.

    bulk_label renames the layout's bulk port, for a cell that joins the bulk to another net.
    """
    kit.check_kit(kit_name)
    row = pair_row(device, w, l, fingers)
    row.bulk_label = bulk_label
    spice = render("diffpair.spice.j2", name=name, model=kit.DEVICES[device]["model"],
                   w=w, l=l, devices=row.devices())
    return spice, row.tcl()
