# f0 sensitivity to bias
import argparse
import math
import sys
import tomllib
from pathlib import Path

from .. import ngspice, reports
from . import gmid
from .headroom import parse_subcircuits

# The tuning row binds at these corners: f0_high at ss_hot and f0_low at ff_cold.
CORNERS = ("tt", "ss_hot", "ff_cold")
STEP = 0.05


def predicted(table, sizing, process, temp):
    """S = d ln gm / d ln IBIAS of the pair at the nominal bias, from the gm/ID table.

    f0 goes as sqrt(gm1 gm2) with gm2 = 2 gm1 at one density, so its sensitivity is the pair's.
    The same 5 % steps as the tune bench's are taken either side of the nominal current.
    """
    pair = sizing["pair"]
    width = pair["w_um"] * pair["fingers"]
    current = sizing["bias"]["ibias_ua"] / 2

    def gm(scale):
        row = gmid.at_density(table, pair["device"], process, temp, pair["l_um"], current * scale / width)
        return row["gm_id_per_v"] * current * scale

    return math.log(gm(1 + STEP) / gm(1 - STEP)) / math.log((1 + STEP) / (1 - STEP))


def measured(spec, corners):
    """s_f0_ib that the tune bench printed at each corner."""
    figures = reports.bench_figures(spec, "tune", ["s_f0_ib"], corners)
    return {corner: values["s_f0_ib"] for corner, values in figures.items()}


# devices whose currents and gm the breakdown reads: (cell, drain port, gate port)
PARTS = {"tail1": ("vdta_bias", "OUT1", "IN"), "tail2": ("vdta_bias", "OUT2", "IN"),
         "gm1": ("vdta_pair1", "D1", "G1"), "gm2": ("vdta_pair2", "D1", "G1")}
ROLES = {"vdta_bias": "xbias", "vdta_pair1": "xpair1", "vdta_pair2": "xpair2"}


def fingers(netlist_text):
    """Probe paths of the fingers of each part, from the schematic netlist."""
    cells = parse_subcircuits(netlist_text)
    found = {}
    for part, (cell, drain, gate) in PARTS.items():
        if cell not in cells:
            raise ValueError(f"the netlist has no subcircuit {cell}")
        ports = cells[cell][0]
        names = [instance for instance, nets, _ in cells[cell][1]
                 if nets[0] == drain and nets[1] == gate and drain in ports]
        if not names:
            raise ValueError(f"{cell} has no finger with its drain on {drain} and its gate on {gate}")
        found[part] = [f"@n.xdut.xvdta.{ROLES[cell]}.{name.lower()}.nsg13_lv_nmos" for name in names]
    return found


def op_deck(found):
    """An op deck that prints each tail's current, each pair side's gm, and the gm1 pair's VDS and VSB."""
    lines = ["KHN biquad bias and pair gm", "vdd VDD 0 {vdd}", "vss VSS 0 0", "ibias VDD IBIAS dc {ibias}",
             "vref VCM VSS dc {vcm}", "iin VCM IN dc 0", "vlp LP VCM dc 0", "vbp BP VCM dc 0", "vhp HP VSS dc 0",
             "xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad", ".control", "set num_threads=1", "set numdgt=10", "op"]
    for part, probes in found.items():
        quantity = "ids" if part.startswith("tail") else "gm"
        lines.append(f"let {part} = " + " + ".join(f"{probe}[{quantity}]" for probe in probes))
        lines.append(f'echo "{part} = $&{part}"')
    first = found["gm1"][0]
    lines += [f"let pair_vds = {first}[vds]", 'echo "pair_vds = $&pair_vds"',
              "let pair_vsb = v(xdut.xvdta.s1)", 'echo "pair_vsb = $&pair_vsb"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slope(high, low):
    """d ln y / d ln IBIAS between the two steps."""
    return math.log(high / low) / math.log((1 + STEP) / (1 - STEP))


def breakdown(build, sizing, work):
    """Sensitivities of the tails to IBIAS and of each gm to its tail, on the schematic at tt."""
    build, work = Path(build), Path(work)
    netlist = build / "spice" / "khn_biquad.spice"
    found = fingers(netlist.read_text())
    deck_path = work / "op.sp"
    work.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(op_deck(found))
    names = list(found) + ["pair_vds", "pair_vsb"]
    nominal = sizing["bias"]["ibias_ua"]
    points = {}
    for label, scale in (("low", 1 - STEP), ("high", 1 + STEP)):
        folder = work / label
        if folder.exists():
            import shutil
            shutil.rmtree(folder)
        points[label] = ngspice.run(deck_path, folder, includes=[netlist], figures=names,
                                    params={"ibias": f"{nominal * scale:g}u", "vcm": sizing["bias"]["vcm_v"]},
                                    header=ngspice.corner("tt", 27))
    low, high = points["low"], points["high"]
    result = {part: slope(high[part], low[part]) for part in found}
    result["gm1_tail"] = math.log(high["gm1"] / low["gm1"]) / math.log(high["tail1"] / low["tail1"])
    result["gm2_tail"] = math.log(high["gm2"] / low["gm2"]) / math.log(high["tail2"] / low["tail2"])
    result["gm"] = (result["gm1"] + result["gm2"]) / 2
    result["pair_vds"] = (low["pair_vds"] + high["pair_vds"]) / 2
    result["pair_vsb"] = (low["pair_vsb"] + high["pair_vsb"]) / 2
    result["tail1_ua"] = (low["tail1"] + high["tail1"]) / 2 * 1e6
    return result


def predicted_at(build, sizing, vds, vsb, work):
    """The pair's d ln gm / d ln ID from one sweep at its own VDS and VSB, tt and 27 C."""
    pair = sizing["pair"]
    rows = gmid.run_one(Path(work), "nmos", "tt", 27, pair["l_um"], vds, vsb)
    width = pair["w_um"] * pair["fingers"]
    current = sizing["bias"]["ibias_ua"] / 2
    density, ratio = rows["id_w_ua_um"], rows["gm_id_per_v"]

    def gm(scale):
        import numpy as np
        return float(np.interp(math.log(current * scale / width), np.log(density), ratio)) * current * scale

    return math.log(gm(1 + STEP) / gm(1 - STEP)) / math.log((1 + STEP) / (1 - STEP))


def report(rows, run, parts, schematic, extracted, at_pair):
    lines = [
        "# f0 sensitivity to IBIAS",
        "",
        f"This report is written by `python3 -m ennet.design.sensitivity` from {run}. The measured S = d ln f0 / "
        "d ln IBIAS is the `tune` bench's `s_f0_ib`, the BP centre frequency at 0.95 and 1.05 times the "
        "nominal IBIAS on the extracted biquad. The predicted S is the pair's d ln gm / d ln ID over the same "
        "steps, from the gm/ID tables at VDS = 0.6 V, since f0 goes as sqrt(gm1·gm2) and gm2 = 2·gm1 at "
        "one density. The tuning row binds at ss_hot (highest f0) and at ff_cold (lowest f0).",
        "",
        "| corner | measured | predicted | measured − predicted |",
        "|---|---|---|---|",
    ]
    for corner, value, prediction in rows:
        lines.append(f"| {corner} | {value:.3f} | {prediction:.3f} | {value - prediction:+.3f} |")
    below = all(value < prediction for _, value, prediction in rows)
    above = all(value > prediction for _, value, prediction in rows)
    side = "below" if below else "above" if above else "on both sides of"
    lines += ["", f"The measured sensitivity lies {side} the prediction at the corners shown."]
    tt_prediction = next(prediction for corner, _, prediction in rows if corner == "tt")
    tails = (parts["tail1"] + parts["tail2"]) / 2
    pairs = (parts["gm1_tail"] + parts["gm2_tail"]) / 2
    lines += [
        "",
        "## Where the gap at tt comes from",
        "",
        "The schematic was run at tt and 27 C with IBIAS at 0.95 and 1.05 times the nominal, and each tail's "
        "current and each pair side's gm were read from the operating point (`op` decks in "
        "`build/sensitivity/`). f0 goes as sqrt(gm1·gm2), so the sensitivity that the transconductances "
        "carry is the mean of the two gm sensitivities, each the product of its tail's sensitivity to IBIAS "
        "and its gm's sensitivity to its tail.",
        "",
        "| quantity | gm1 stage | gm2 stage |",
        "|---|---|---|",
        f"| d ln tail / d ln IBIAS | {parts['tail1']:.4f} | {parts['tail2']:.4f} |",
        f"| d ln gm / d ln tail | {parts['gm1_tail']:.4f} | {parts['gm2_tail']:.4f} |",
        f"| d ln gm / d ln IBIAS | {parts['gm1']:.4f} | {parts['gm2']:.4f} |",
        "",
        f"The gm1 pair sits at VDS = {parts['pair_vds']:.3f} V and VSB = {parts['pair_vsb']:.3f} V with "
        f"{parts['tail1_ua']:.2f} uA in its tail. One more sweep of the pair's device at that VDS and VSB "
        f"(tt, 27 C) predicts d ln gm / d ln ID = {at_pair:.4f}, against {tt_prediction:.4f} from the table "
        "at VDS = 0.6 V and VSB = 0.",
        "",
        "| step | S | share of the gap |",
        "|---|---|---|",
    ]
    gap = extracted - tt_prediction
    steps = [
        ("prediction at VDS = 0.6 V, VSB = 0", tt_prediction),
        ("prediction at the pair's own VDS and VSB", at_pair),
        ("the pairs' gm against their tails, as read from the circuit", pairs),
        ("times the tails' sensitivity to IBIAS (the transconductances' S)", parts["gm"]),
        ("measured on the schematic (excess phase and the rest)", schematic),
        ("measured on the extracted biquad (the layout)", extracted),
    ]
    previous = None
    for label, value in steps:
        share = "" if previous is None else f"{100 * (value - previous) / gap:.0f} %"
        lines.append(f"| {label} | {value:.4f} | {share} |")
        previous = value
    lines += [
        "",
        f"The tails follow IBIAS at {tails:.3f} on average, so the bias mirror itself gives up "
        f"{1 - tails:.3f} of S. The step from the pairs' own gm to the measured schematic figure is what the "
        "transconductances do not explain, and is charged to the excess phase of the mirror poles, which "
        "moves with the bias. The step from the schematic to the extracted biquad is charged to the layout.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the measured f0 sensitivity with the gm/ID prediction")
    parser.add_argument("--build", default="build")
    parser.add_argument("--spec", default="build/signoff/khn/spec")
    parser.add_argument("--schematic-spec", default="build/signoff/khn.sim.tune/spec",
                        help="spec folder of signoff sim signoff/khn.toml tune --schematic --corner tt")
    parser.add_argument("--sizing", default="ennet/blocks/khn_sizing.toml")
    parser.add_argument("--limits", default="signoff/khn.limits.toml")
    parser.add_argument("--output", default="doc/reports/sensitivity.md")
    parser.add_argument("--run", default="the last signoff run of signoff/khn.toml")
    args = parser.parse_args(argv)

    try:
        sizing = tomllib.loads(Path(args.sizing).read_text())
        table = gmid.load(args.build)
        corners = {name: (process, temp) for name, process, temp, _, _ in ngspice.corners(args.limits)}
        values = measured(args.spec, CORNERS)
        rows = [(name, values[name], predicted(table, sizing, *corners[name])) for name in CORNERS]
        schematic = measured(args.schematic_spec, ["tt"])["tt"]
        work = Path(args.build) / "sensitivity"
        parts = breakdown(args.build, sizing, work)
        at_pair = predicted_at(args.build, sizing, parts["pair_vds"], parts["pair_vsb"], work)
    except (OSError, ValueError, KeyError, ngspice.SimulationError) as error:
        print(f"SENSITIVITY FAIL: cannot run: {error}", flush=True)
        return 1

    for name, value, prediction in rows:
        print(f"sensitivity {name}: measured {value:.3f}, predicted {prediction:.3f}", flush=True)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    for name in ("tail1", "tail2", "gm1_tail", "gm2_tail", "gm1", "gm2"):
        print(f"sensitivity breakdown {name}: {parts[name]:.4f}", flush=True)
    print(f"sensitivity: schematic {schematic:.4f}, extracted {values['tt']:.4f}, "
          f"predicted at the pair's VDS {at_pair:.4f}", flush=True)
    Path(args.output).write_text(report(rows, args.run, parts, schematic, values["tt"], at_pair))
    print(f"sensitivity: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
