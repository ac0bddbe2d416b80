# Finger row
from dataclasses import dataclass, field

from .. import kit

STRAP_WIDTH = 0.3
STRAP_PITCH = 0.6
VIA_BOX_X = 0.30
VIA_BOX_Y = 0.26
STRIPE_HALF = 0.1
PAD_HALF_X = 0.3
PAD_HALF_Y = 0.08
GUARD_Y = 0.6
BULK = "B"


def stripe_coverage(w):
    # Keep the stripe tops well over one M2 space below the gate via boxes
    return int(100 * (w - 0.5) / (w - 0.15))


def stripe_half(w):
    return stripe_coverage(w) / 100 * (w - 0.15) / 2


def strap_width(count):
    """Narrowest finger, on a 0.05 um step, whose contact stripes reach every one of count straps."""
    span = (count * STRAP_PITCH - (STRAP_PITCH - STRAP_WIDTH)) / 2 + 0.05
    width = 1.0
    while span > stripe_half(width):
        width = kit.snap(width + 0.05)
    return width


@dataclass
class Row:
    """One row of unit fingers sharing diffusion, and the nets of its contacts and gates."""
    device: str
    w: float
    l: float
    contacts: list
    gates: list
    gate_sides: dict
    straps: list
    dummies: set = field(default_factory=set)
    source: str = "S"
    bulk_label: str = BULK

    def __post_init__(self):
        kit.check_device(self.device)
        kit.check_size(self.w, self.l)
        if len(self.contacts) != len(self.gates) + 1:
            raise kit.ParameterError("a row needs one more contact than fingers")

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def pitch(self):
        return self.l + 2 * kit.GATE_TO_DIFFCONT

    def contact_x(self, index):
        return (index - self.fingers / 2) * self.pitch

    def finger_x(self, index):
        return (index + 0.5 - self.fingers / 2) * self.pitch

    def devices(self):
        """Drain, gate and source of every finger, for the netlist."""
        rows = []
        for index, gate in enumerate(self.gates):
            left, right = self.contacts[index], self.contacts[index + 1]
            drain, source = (right, left) if left == self.source else (left, right)
            rows.append({"d": drain, "g": gate, "s": source, "dummy": index in self.dummies})
        return rows

    def stripe_coverage(self, w=None):
        return stripe_coverage(self.w if w is None else w)

    def stripe_half(self, w=None):
        return stripe_half(self.w if w is None else w)

    def strap_y(self, index):
        return ((len(self.straps) - 1) / 2 - index) * STRAP_PITCH

    def check_straps(self):
        need = strap_width(len(self.straps))
        if self.w < need:
            raise kit.ParameterError(
                f"w = {self.w} um cannot carry {len(self.straps)} straps: it needs w >= {need:.2f} um")

    def gate_strips(self):
        """Each gate strip as (net, side, first finger, last finger, fingers with a via)."""
        strips = []
        for side in ("top", "bottom"):
            nets = []
            for index, gate in enumerate(self.gates):
                if index in self.dummies or self.gate_sides.get(gate) != side:
                    continue
                if gate not in nets:
                    nets.append(gate)
            for net in nets:
                fingers = [i for i, g in enumerate(self.gates) if g == net and i not in self.dummies]
                strips.append((net, side, min(fingers), max(fingers), fingers))
        return strips

    def tcl(self):
        self.check_straps()
        spec = kit.DEVICES[self.device]
        lines = []
        box = lambda x1, y1, x2, y2: lines.append(
            f"box values {kit.snap(x1)}um {kit.snap(y1)}um {kit.snap(x2)}um {kit.snap(y2)}um")
        has_bottom = any(side == "bottom" for side in self.gate_sides.values())
        coverage = self.stripe_coverage()

        lines.append("# devices from the kit generator")
        lines.append("box values 0 0 0 0")
        parameters = (f"w {self.w} l {self.l} nf {self.fingers} m 1 guard 1 gate_ring 0 conn_gates 0 "
                      f"topc 1 botc {1 if has_bottom else 0} viagate 0 viasrc {coverage} viadrn {coverage} "
                      f"doports 0 full_metal 1 set_y_to_guard {GUARD_Y}")
        lines.append(f"set parameters [dict merge [{spec['defaults']}] {{{parameters}}}]")
        lines.append(f"{spec['draw']} $parameters")

        pad_y = self.w / 2 + kit.GATE_TO_POLYCONT
        half = self.stripe_half()

        # The generator's poly contact pad is L - 0.04 um wide and 0.16 um tall, under the
        # 0.09 um^2 of rule M1.d at L = 0.6 um where no via lands on it; 0.6 um of width holds it.
        lines.append("# gate pads")
        for sign in (1, -1) if has_bottom else (1,):
            for index in range(self.fingers):
                fx = self.finger_x(index)
                y1, y2 = sorted((sign * (pad_y - PAD_HALF_Y), sign * (pad_y + PAD_HALF_Y)))
                box(fx - PAD_HALF_X, y1, fx + PAD_HALF_X, y2)
                lines.append("paint metal1")

        lines.append("# gate strips")
        for net, side, first, last, fingers in self.gate_strips():
            sign = 1 if side == "top" else -1
            y1, y2 = sorted((sign * (pad_y - VIA_BOX_Y / 2), sign * (pad_y + VIA_BOX_Y / 2)))
            x1 = self.finger_x(first) - VIA_BOX_X / 2
            x2 = self.finger_x(last) + VIA_BOX_X / 2
            box(x1, y1, x2, y2)
            lines.append("paint metal2")
            lines.append(f"label {net} c metal2")
            lines.append("port make")
            for index in fingers:
                box(self.finger_x(index) - VIA_BOX_X / 2, y1, self.finger_x(index) + VIA_BOX_X / 2, y2)
                lines.append("paint via1")
            # tie matching contacts up to the strip, as for a diode-connected reference
            for index, contact in enumerate(self.contacts):
                x = self.contact_x(index)
                if contact == net and x1 < x < x2:
                    ya, yb = sorted((sign * (half - 0.3), sign * (pad_y - VIA_BOX_Y / 2)))
                    box(x - STRIPE_HALF, ya, x + STRIPE_HALF, yb)
                    lines.append("paint metal2")

        lines.append("# guard ring extent")
        lines.append("select top cell")
        lines.append(f"select area {spec['tap_contact']}")
        lines.append("set ring [select bbox]")
        lines.append("select clear")
        lines.append("set ring_top [expr {[lindex $ring 3] - 0.04}]")

        # A dummy's gate goes up to the bulk ring. An end dummy's outer contact joins its
        # inner one, so it carries no current even where the kit leaks most. A dummy inside
        # the row parts two nets that sit at one voltage.
        lines.append("# dummies off on the bulk ring")
        for index in sorted(self.dummies):
            ends = index in (0, self.fingers - 1)
            if self.gates[index] != BULK or (ends and self.contacts[index] != self.contacts[index + 1]):
                raise kit.ParameterError(
                    f"dummy finger {index} needs its gate on {BULK}"
                    + (" and both contacts on one net" if ends else ""))
            fx = self.finger_x(index)
            lines.append(f"box values {kit.snap(fx - 0.13)}um {kit.snap(pad_y - 0.08)}um "
                         f"{kit.snap(fx + 0.13)}um ${{ring_top}}um")
            lines.append("paint metal1")

        lines.append("# straps over the diffusion")
        x_left = self.contact_x(0) - STRIPE_HALF
        x_right = self.contact_x(self.fingers) + STRIPE_HALF
        for index, net in enumerate(self.straps):
            y = self.strap_y(index)
            box(x_left, y - STRAP_WIDTH / 2, x_right, y + STRAP_WIDTH / 2)
            lines.append("paint metal3")
            lines.append(f"label {net} c metal3")
            lines.append("port make")
            for contact_index, contact in enumerate(self.contacts):
                if contact == net:
                    x = self.contact_x(contact_index)
                    box(x - STRIPE_HALF, y - STRAP_WIDTH / 2, x + STRIPE_HALF, y + STRAP_WIDTH / 2)
                    lines.append("paint via2")

        lines.append("# bulk label on the guard ring")
        lines.append("set ring_x [expr {[lindex $ring 0] + 0.04}]")
        lines.append("set ring_y [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]")
        lines.append("box values ${ring_x}um ${ring_y}um ${ring_x}um ${ring_y}um")
        lines.append(f"label {self.bulk_label} c metal1")
        lines.append("port make")
        return "\n".join(lines) + "\n"
