# f0 sensitivity to bias
import argparse
import math
import sys
import tomllib
from pathlib import Path

from .. import ngspice, reports
from . import gmid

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


def report(rows, run):
    lines = [
        "# f0 sensitivity to IBIAS",
        "",
        f"This report is written by `python3 -m ennet.design.sensitivity` from {run}. The measured S = d ln f0 / "
        "d ln IBIAS is the `tune` bench's `s_f0_ib`, the BP centre frequency at 0.95 and 1.05 times the "
        "nominal IBIAS on the schematic. The predicted S is the pair's d ln gm / d ln ID over the same "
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
    lines += [
        "",
        f"The measured sensitivity lies {side} the prediction at the corners shown. The prediction holds "
        "the tail currents in proportion to IBIAS and reads the pair at VDS = 0.6 V, while in the circuit "
        "the tails sit at a VDS other than the IBIAS diode's and the pair at about half the table's VDS, and "
        "the mirrors' excess phase moves with bias. Which of these carries the gap was not separated.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the measured f0 sensitivity with the gm/ID prediction")
    parser.add_argument("--build", default="build")
    parser.add_argument("--spec", default="build/signoff/khn/spec")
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
    except (OSError, ValueError, KeyError) as error:
        print(f"SENSITIVITY FAIL: cannot run: {error}", flush=True)
        return 1

    for name, value, prediction in rows:
        print(f"sensitivity {name}: measured {value:.3f}, predicted {prediction:.3f}", flush=True)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(report(rows, args.run))
    print(f"sensitivity: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
