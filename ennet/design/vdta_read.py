# Extracted VDTA inside the biquad
import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import layout, ngspice
from ..blocks import khn, vdta_layout
from ..primitives.cascode import CascodeMirror
from ..primitives.mirror import FoldedMirror, mirror, mirror_row
from ..primitives.pair import diffpair, pair_row
from ..render import render

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "doc" / "reports" / "vdta.md"
FIGURES = ["f0_lp_mhz", "f0_bp_mhz", "q_bp", "f0_split_pct"]

# nodes that set the mirror poles: the load diodes and the stacked flip diodes
DIODES = ["A1", "B1", "FA1", "FB1", "A2", "B2", "FA2", "FB2"]

# Capacitance of the kit's Magic extraction rules (first style): area to the substrate in
# aF/um2, fringe of each edge in aF/um, and the sidewall rule between two parallel edges,
# cap / (separation + offset) in aF/um.
WIRE_CAPACITANCE = {"gatpoly": (87.433, 44.537), "metal2": (18.180, 34.798), "metal3": (11.994, 31.352),
                    "metal4": (8.948, 29.083), "metal5": (7.136, 27.527)}
SIDEWALL = {"metal2": (40.981, -0.033), "metal3": (37.679, -0.045), "metal4": (49.526, 0.004),
            "metal5": (53.129, 0.021)}

# neighbours farther than this are left out of the sidewall sum
REACH = 1.5

# the own runner against signoff sim on the schematic
AGREEMENT = 0.001

# growth of the split, in points, and change of Q past which the nodes that carry it are named
SPLIT_GROWTH = 0.5
Q_CHANGE = 0.02

SIGNOFF_LINE = re.compile(r"^ac tt: (.*)$", re.MULTILINE)


class ReadError(RuntimeError):
    pass


def node_capacitance(spice, nets):
    """Extracted capacitance of each net to everything else, in fF, summed over its pieces."""
    totals = {net: 0.0 for net in nets}
    found = set()
    for line in spice.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        first, second = (word.split("__")[0].upper() for word in words[1:3])
        try:
            value = float(words[3])
        except ValueError:
            raise ReadError(f"capacitor line '{line.strip()}' has no value") from None
        for net in nets:
            if (first == net) != (second == net):
                totals[net] += value * 1e15
                found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise ReadError(f"the extracted netlist has no capacitance on {missing}")
    return totals


def wire_capacitance(layer, box):
    """Area and fringe capacitance of one straight wire to the substrate, in fF."""
    area, fringe = WIRE_CAPACITANCE[layer]
    width, length = sorted((box[2] - box[0], box[3] - box[1]))
    return (area * width * length + 2 * fringe * length) / 1000


def sidewall(layer, box, other):
    """Sidewall capacitance between two parallel wires on one layer, in fF, zero when not beside each other."""
    cap, offset = SIDEWALL[layer]
    horizontal = box[2] - box[0] > box[3] - box[1]
    if horizontal:
        overlap = min(box[2], other[2]) - max(box[0], other[0])
        gap = max(other[1] - box[3], box[1] - other[3])
    else:
        overlap = min(box[3], other[3]) - max(box[1], other[1])
        gap = max(other[0] - box[2], box[0] - other[2])
    if overlap <= 0 or gap <= 0 or gap > REACH:
        return 0.0
    return cap / (gap + offset) * overlap / 1000


def rows(sizing):
    """The finger rows of each cell of the VDTA whose gates carry nets of the block, with their drawn files."""
    found = {}
    for role, (function, arguments) in khn.vdta_parts(sizing).items():
        device = arguments["device"]
        others = {key: value for key, value in arguments.items() if key != "device"}
        if function is diffpair:
            found[role] = [(pair_row(device, **others), f"vdta_{role}")]
        elif function is mirror and others.get("rows", 1) > 1:
            folded = FoldedMirror(device, **others)
            cells, _ = folded.row_cells(f"vdta_{role}")
            found[role] = list(zip(folded.rows, cells))
        elif function is mirror:
            others.pop("rows", None)
            found[role] = [(mirror_row(device, **others), f"vdta_{role}")]
        else:
            found[role] = [(CascodeMirror(device, **others).cascode, f"vdta_{role}_cascode")]
    return found


def gates(net, sizing, placed, build):
    """Gate strips and the gate poly outside the channels of every finger on a net, as wires."""
    found = []
    for role, nets in khn.vdta_instances().items():
        for row, cell in rows(sizing)[role]:
            fingers = [index for index, gate in enumerate(row.gates) if nets.get(gate) == net]
            if not fingers:
                continue

            # gate strip, drawn from the first to the last finger of the net
            strip = (row.finger_x(min(fingers)) - 0.15, 0.0, row.finger_x(max(fingers)) + 0.15, 0.26)
            found.append(("metal2", strip))

            # The poly outside the channel is read from the drawn row and shared evenly by its fingers.
            source, top = layout.read(Path(build) / "gds" / f"{cell}.gds")
            poly = layout.region(source, top, "gatpoly")
            outside = (poly - layout.region(source, top, "activ")).area() * source.dbu ** 2
            piece = outside / row.fingers / row.l
            found += [("gatpoly", (0.0, 0.0, row.l, piece))] * len(fingers)
    return found


def wires(placed, wiring):
    """Every straight wire of the block with its net: the block's own and the primitives' Metal3 straps."""
    found = [(layer, net, box) for layer, net, box in wiring.shapes if layer in WIRE_CAPACITANCE]
    for role, nets in khn.vdta_instances().items():
        for port, net in nets.items():
            found += [(layer, net, box) for layer, box in placed[role].ports.get(port, []) if layer == "metal3"]
    return found


def wire_estimate(net, placed, wiring, sizing, build):
    """Hand estimate of a net's wires and gate poly: to the substrate or well, and to other nets beside them."""
    every = wires(placed, wiring)
    ground, coupling, length = 0.0, 0.0, 0.0
    for layer, wire_net, box in every:
        if wire_net != net:
            continue
        ground += wire_capacitance(layer, box)
        length += max(box[2] - box[0], box[3] - box[1])
        coupling += sum(sidewall(layer, box, other) for other_layer, other_net, other in every
                        if other_layer == layer and other_net != net)
    gate = sum(wire_capacitance(layer, box) for layer, box in gates(net, sizing, placed, build))
    return ground, coupling, gate, length


def biquad_netlist(sizing, vdta_spice):
    """The biquad with the given VDTA subcircuit in place of the schematic's."""
    return vdta_spice + khn.biquad_cells(sizing) + render("khn_biquad.spice.j2", name="khn_biquad", vdta="vdta",
                                                          caps="khn_caps", feedforward="khn_cff")


def run_ac(netlist, bias, run_dir):
    return ngspice.run(ROOT / "benches" / "ac.sp", run_dir, includes=[bias, netlist], figures=FIGURES,
                       header=ngspice.corner("tt", 27))


def signoff_figures(text):
    """Figures of the ac bench at tt from the output of signoff sim."""
    match = SIGNOFF_LINE.search(text)
    if not match:
        raise ReadError("signoff sim printed no line 'ac tt: ...'")
    figures = {}
    for item in match.group(1).split(","):
        name, _, value = item.strip().partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReadError(f"signoff sim printed '{item.strip()}'") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReadError(f"signoff sim printed no {missing}")
    return figures


def disagreement(reference, other):
    """Largest relative difference of f0 and Q between two runs of the ac bench, and its figure."""
    differences = {name: abs(other[name] / reference[name] - 1) for name in FIGURES if name != "f0_split_pct"}
    name = max(differences, key=differences.get)
    return differences[name], name


def command(arguments):
    print("$ " + " ".join(arguments), flush=True)
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ReadError(f"{arguments[:3]} exited {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return result.stdout


def write_report(path, run, figures, nodes, area, wiring_ff):
    schematic, runner, extracted = figures["signoff"], figures["schematic"], figures["extracted"]
    lines = [
        "# Extracted VDTA",
        "",
        f"This report is written by `python3 -m ennet.design.vdta_read` ({run}). It extracts the drawn "
        "VDTA with R-C parasitics (`signoff extract signoff/khn.toml vdta`), puts it in place of the "
        "schematic VDTA inside the biquad, and runs the `ac` bench at tt with the project's ngspice runner. "
        "The capacitor array stays the schematic's, so the change is the VDTA's layout alone.",
        "",
        "## Response at tt",
        "",
        "| figure | schematic, signoff sim | schematic, own runner | extracted VDTA | change |",
        "|---|---|---|---|---|",
    ]
    for name in FIGURES:
        change = extracted[name] - runner[name]
        unit = " points" if name == "f0_split_pct" else ""
        relative = "" if unit else f" ({100 * change / runner[name]:+.2f} %)"
        lines.append(f"| `{name}` | {schematic[name]:.5g} | {runner[name]:.5g} | {extracted[name]:.5g} | "
                     f"{change:+.4f}{unit}{relative} |")
    worst, _ = disagreement(schematic, runner)
    growth = extracted["f0_split_pct"] - runner["f0_split_pct"]
    q_change = extracted["q_bp"] / runner["q_bp"] - 1
    if growth > SPLIT_GROWTH or abs(q_change) > Q_CHANGE:
        heaviest = sorted(nodes, key=lambda net: nodes[net][0], reverse=True)[:3]
        verdict = (f"The split grew by {growth:.2f} points and Q moved by {100 * q_change:+.2f} %, past the "
                   f"{SPLIT_GROWTH} points and {100 * Q_CHANGE:.0f} % that the layout may cost. The diode nodes "
                   f"with the most extracted capacitance are {', '.join(heaviest)} (table below).")
    else:
        verdict = (f"The split grew by {growth:.2f} points and Q moved by {100 * q_change:+.2f} %, inside the "
                   f"{SPLIT_GROWTH} points and {100 * Q_CHANGE:.0f} % that the layout may cost.")
    lines += [
        "",
        verdict,
        "",
        f"The own runner agrees with `signoff sim signoff/khn.toml ac --schematic --corner tt --samples 0` "
        f"within {100 * worst:.3f} % on f0 and Q, against the 0.1 % asked of it.",
        "",
        "## Area and wiring",
        "",
        f"The VDTA is {area:.0f} um² ({area / 1e6:.4f} mm²), and signoff's R-C extraction gives "
        f"{wiring_ff:.1f} fF of wiring capacitance in all (`vdta.area_um2` and `vdta.wiring_fF` of "
        "`signoff run signoff/khn.toml`).",
        "",
        "## Diode nodes",
        "",
        "The mirror poles are set at the gates and drains of the diodes. Each node's extracted capacitance "
        "is the sum of every extracted capacitor from one of its pieces to another net, coupling included. "
        "The hand estimate has three parts, each from the capacitance per um and per um² of the kit's Magic "
        "extraction rules. The wires are the node's Metal3 straps and its Metal4 and Metal5 block wiring "
        "(via pads included), with their area and fringe capacitance to the substrate or the well, and "
        f"the sidewall capacitance at the actual gap to each wire of another net beside them within {REACH} um. "
        "The gates are the Metal2 gate strip and the poly outside the channel of every finger on the node, "
        "to the substrate or the well. The contact stripes over the diffusion and the coupling of the gate "
        "strips and poly are left out.",
        "",
        "| node | extracted (fF) | wires (um) | wires down (fF) | wires beside (fF) | gates (fF) | "
        "estimate (fF) | extracted / estimate |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for net, (extracted_ff, ground, coupling, gate, length) in nodes.items():
        estimate = ground + coupling + gate
        lines.append(f"| {net} | {extracted_ff:.1f} | {length:.0f} | {ground:.1f} | {coupling:.1f} | {gate:.1f} | "
                     f"{estimate:.1f} | {extracted_ff / estimate:.2f} |")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the extracted VDTA inside the biquad, ac at tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", default="a run of python3 -m ennet.design.vdta_read")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()
    sizing = khn.load_sizing()
    bias = build / "spice" / "khn_bias.spice"

    try:
        # extract the VDTA
        command(["signoff", "extract", "signoff/khn.toml", "vdta", "--out", str(build / "vdta_read" / "extract"),
                 "--to", str(build / "vdta_read" / "extracted")])
        extracted_vdta = (build / "vdta_read" / "extracted" / "vdta.spice").read_text()

        # the schematic through signoff and through the own runner, then the extracted VDTA
        run_dir = build / "vdta_read" / "runs"
        shutil.rmtree(run_dir, ignore_errors=True)
        run_dir.mkdir(parents=True)
        figures = {"signoff": signoff_figures(command(["signoff", "sim", "signoff/khn.toml", "ac", "--schematic",
                                                       "--corner", "tt", "--samples", "0"]))}
        figures["schematic"] = run_ac(build / "spice" / "khn_biquad.spice", bias, run_dir / "schematic")
        netlist = run_dir / "khn_biquad_extracted.spice"
        netlist.write_text(biquad_netlist(sizing, extracted_vdta))
        figures["extracted"] = run_ac(netlist, bias, run_dir / "extracted")
        for key, values in figures.items():
            print(f"{key:10s} " + "  ".join(f"{name} = {values[name]:.5g}" for name in FIGURES), flush=True)
        worst, name = disagreement(figures["signoff"], figures["schematic"])
        if worst > AGREEMENT:
            raise ReadError(f"the own runner differs from signoff sim by {100 * worst:.3f} % on {name}")

        # diode nodes
        placed, _, wiring, _, _ = vdta_layout.plan(vdta_layout.cell_files(build))
        capacitance = node_capacitance(extracted_vdta, DIODES)
        nodes = {}
        for net in DIODES:
            ground, coupling, gate, length = wire_estimate(net, placed, wiring, sizing, build)
            nodes[net] = (capacitance[net], ground, coupling, gate, length)
            print(f"{net:4s} extracted {capacitance[net]:5.1f} fF; wires of {length:3.0f} um {ground:4.1f} fF down and "
                  f"{coupling:4.1f} fF beside, gates {gate:4.1f} fF", flush=True)

        # area and wiring from the last sign-off run
        values = json.loads((build / "signoff" / "khn" / "report.json").read_text())["figures"]
        area, wiring_ff = values["vdta.area_um2"], values["vdta.wiring_fF"]
    except (ReadError, ngspice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"VDTA READ FAIL: {error}", flush=True)
        return 1

    write_report(Path(args.report), args.run, figures, nodes, area, wiring_ff)
    print(f"wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
