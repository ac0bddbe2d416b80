# Cascoded current mirror
import functools
from pathlib import Path

from .. import kit, layout, magic
from ..render import render
from .mirror import unit_order
from .row import BULK, STRAP_WIDTH, STRIPE_HALF, Row

# kit guard ring diffusion width, the gap between the two rows' rings, and the spacing
# of Metal2 and Metal3 with some room
RING = 0.3
RING_GAP = 0.3
SPACE = 0.26
TRACK_PITCH = 0.6

# least centre distance of two Metal2 exits of different nets
EXIT_CLEAR = 0.45

# How far the cascode row may shift, in its own gate pitches. A long mirror and a short cascode
# have exits at different pitches, and with many finger pairs, such as the low-Q section's gm2
# flips of eight fingers, the first clear shift can lie beyond one pitch (1.71 um against 0.98).
OFFSET_PITCHES = 3

TAP = {"nmos": "psd", "pmos": "nsd"}


class CascodeMirror:
    """A mirror row of unit fingers with a row of cascodes stacked on it.

    IN takes the reference current into a cascode diode stacked on the mirror diode, so the
    cascode gates sit one gate voltage above the mirror's and each output copies its diode's VDS.
    The mirror's drains (R for the diode, M1..Mn for the copies) leave their row upwards on
    Metal2 and meet the cascodes' sources on Metal3 tracks in the channel between the rows.
    """

    def __init__(self, device, w, l, cascode_l, reference, outputs):
        kit.check_device(device)
        kit.check_size(w, l)
        kit.check_size(w, cascode_l)
        if not outputs:
            raise kit.ParameterError("a mirror needs at least one output")
        self.device = device
        self.counts = {"IN": reference}
        self.middle = {"IN": "R"}
        for index, count in enumerate(outputs, start=1):
            self.counts[f"OUT{index}"] = count
            self.middle[f"OUT{index}"] = f"M{index}"
        for name, count in self.counts.items():
            if count < 2 or count % 2:
                raise kit.ParameterError(
                    f"{name} has {count} unit fingers: each count must be even, since two fingers share a drain")
        order = unit_order({name: count // 2 for name, count in self.counts.items()})

        # mirror row: S D S for each finger pair, gates on the diode R below the row
        contacts, gates = ["S", "S"], [BULK]
        for name in order:
            contacts += [self.middle[name], "S"]
            gates += ["R", "R"]
        contacts.append("S")
        gates.append(BULK)
        self.mirror = Row(device=device, w=w, l=l, contacts=contacts, gates=gates, gate_sides={"R": "bottom"},
                          straps=["S"], dummies={0, len(gates) - 1})

        # Cascode sources differ from branch to branch, so a dummy parts two branches.
        first = self.middle[order[0]]
        contacts, gates, dummies = [first, first], [BULK], {0}
        for index, name in enumerate(order):
            if index and name != order[index - 1]:
                dummies.add(len(gates))
                gates.append(BULK)
                contacts.append(self.middle[name])
            contacts += [name, self.middle[name]]
            gates += ["IN", "IN"]
        dummies.add(len(gates))
        gates.append(BULK)
        contacts.append(self.middle[order[-1]])
        self.cascode = Row(device=device, w=w, l=cascode_l, contacts=contacts, gates=gates,
                           gate_sides={"IN": "top"}, straps=list(self.counts), dummies=dummies)
        self.cascode.check_straps()

    @property
    def ports(self):
        return list(self.counts) + ["S", BULK]

    def devices(self):
        """Every finger of both rows, drains on the output side, with its own gate length."""
        devices = []
        for row in (self.mirror, self.cascode):
            for device in row.devices():
                if device["d"] in self.middle.values() and device["s"] in self.counts:
                    device["d"], device["s"] = device["s"], device["d"]
                devices.append(dict(device, l=row.l))
        return devices

    def exits(self, row, offset=0.0):
        """x and net of every contact of row that leaves it for a track."""
        return [(offset + row.contact_x(index), net) for index, net in enumerate(row.contacts)
                if net in self.middle.values()]

    def cascode_offset(self):
        """Smallest shift of the cascode row, up to a few of its gate pitches, that keeps its exits clear of
        the mirror row's."""
        below = self.exits(self.mirror)
        pitch = self.cascode.pitch
        for step in range(int(OFFSET_PITCHES * pitch / kit.GRID) + 1):
            for offset in (step * kit.GRID, -step * kit.GRID):
                above = self.exits(self.cascode, offset)
                if all(net_a == net_b or abs(x_a - x_b) >= EXIT_CLEAR for x_a, net_a in below for x_b, net_b in above):
                    return kit.snap(offset)
        raise kit.ParameterError("no shift of the cascode row keeps its exits clear of the mirror row's")

    def tcl(self, name, build):
        """Draw both rows as cells of their own, and return the Tcl that stacks and joins them."""
        build = Path(build)
        rows = {"mirror": self.mirror, "cascode": self.cascode}
        boxes, stripes = {}, {}
        for part, row in rows.items():
            _, gds = magic.draw(f"{name}_{part}", row.tcl(), build)
            boxes[part] = layout.bbox(gds, "activ")
            stripes[part] = layout.bbox(gds, "metal2")

        # Stack the cascode row on the mirror row. Two rings that overlap put their contact
        # rows too close, so the rings stand apart and a strip of tap diffusion joins them.
        # The kit's contact stripes reach past their nominal coverage, so their ends are read
        # from the drawn rows: the mirror row has no Metal2 above its stripes, and the
        # cascode row none below.
        nets = list(self.middle.values())
        low = stripes["mirror"][3] + SPACE + STRAP_WIDTH / 2
        need = low + (len(nets) - 1) * TRACK_PITCH + SPACE + STRAP_WIDTH / 2 - stripes["cascode"][1]
        merged = boxes["mirror"][3] + RING_GAP - boxes["cascode"][1]
        lift = kit.snap(max(need, merged) + kit.GRID / 2)
        shift = self.cascode_offset()
        high = lift + stripes["cascode"][1] - SPACE - STRAP_WIDTH / 2
        step = (high - low) / (len(nets) - 1) if len(nets) > 1 else 0.0
        tracks = {net: kit.snap(low + index * step if len(nets) > 1 else (low + high) / 2)
                  for index, net in enumerate(nets)}

        lines = []

        paint = functools.partial(magic.paint, lines)
        port = functools.partial(magic.port, lines)

        lines.append("# rows")
        lines.append("box values 0 0 0 0")
        lines.append(f"getcell {name}_mirror child 0 0 parent 0um 0um")
        lines.append(f"getcell {name}_cascode child 0 0 parent {shift}um {lift}um")

        lower, upper = boxes["mirror"], boxes["cascode"]
        gap_bottom = lower[3] - RING
        gap_top = lift + upper[1] + RING
        lines.append("# tap between the two rings")
        x1, x2 = max(lower[0], upper[0] + shift), min(lower[2], upper[2] + shift)
        paint(TAP[self.device], x1, gap_bottom, x2, gap_top)
        paint("metal1", x1, gap_bottom, x2, gap_top)

        lines.append("# drains up and cascode sources down to their tracks")
        for x, net in self.exits(self.mirror):
            paint("metal2", x - STRIPE_HALF, 0, x + STRIPE_HALF, tracks[net] + STRAP_WIDTH / 2)
            paint("via2", x - STRIPE_HALF, tracks[net] - STRAP_WIDTH / 2, x + STRIPE_HALF, tracks[net] + STRAP_WIDTH / 2)
        # An exit close to one of its own net from the other row joins it at the track and
        # shares its via, since two vias or a narrow gap there break the spacing rules.
        for x, net in self.exits(self.cascode, shift):
            paint("metal2", x - STRIPE_HALF, tracks[net] - STRAP_WIDTH / 2, x + STRIPE_HALF, lift)
            twins = [other for other, other_net in self.exits(self.mirror)
                     if other_net == net and abs(other - x) < EXIT_CLEAR]
            if twins:
                paint("metal2", min(x, *twins) - STRIPE_HALF, tracks[net] - STRAP_WIDTH / 2,
                      max(x, *twins) + STRIPE_HALF, tracks[net] + STRAP_WIDTH / 2)
                continue
            paint("via2", x - STRIPE_HALF, tracks[net] - STRAP_WIDTH / 2, x + STRIPE_HALF, tracks[net] + STRAP_WIDTH / 2)

        lines.append("# tracks")
        for net, y in tracks.items():
            places = [x for x, exit_net in self.exits(self.mirror) + self.exits(self.cascode, shift) if exit_net == net]
            paint("metal3", min(places) - STRIPE_HALF, y - STRAP_WIDTH / 2, max(places) + STRIPE_HALF, y + STRAP_WIDTH / 2)

        lines.append("# ports on the straps and the ring")
        left = self.cascode.contact_x(0) - STRIPE_HALF + STRAP_WIDTH / 2
        for index, net in enumerate(self.cascode.straps):
            port(net, "metal3", shift + left, lift + self.cascode.strap_y(index), STRAP_WIDTH / 2)
        port("S", "metal3", self.mirror.contact_x(0) - STRIPE_HALF + STRAP_WIDTH / 2, 0, STRAP_WIDTH / 2)
        port(BULK, "metal1", lower[0] + RING / 2, 0, 0.08)
        self.tracks, self.lift, self.shift = tracks, lift, shift
        return "\n".join(lines) + "\n"


def cascode_mirror(name, device, w, l, cascode_l, reference, outputs, kit_name=kit.KIT):
    """Netlist and layout of a cascoded mirror with ports IN OUT1..OUTn S B.

    The layout is a function of the build folder, since its rows are drawn first as cells of their own.
    """
    kit.check_kit(kit_name)
    cell = CascodeMirror(device, w, l, cascode_l, reference, list(outputs))
    spice = render("cascode_mirror.spice.j2", name=name, ports=cell.ports, model=kit.DEVICES[device]["model"],
                   w=w, devices=cell.devices())
    return spice, lambda build: cell.tcl(name, build)
