# Verilog-A model against the extracted biquad
import argparse
import shutil
import sys
from pathlib import Path

from .. import ngspice

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ["f0_lp_mhz", "f0_bp_mhz", "q_bp"]
LIMIT = 0.05

# the nominal bias and both ends of the tuning list, as bench parameters
POINTS = {"nominal": {}, "lowest": {"ibias": "{tune_1}"}, "highest": {"ibias": "{tune_9}"}}


class CheckError(RuntimeError):
    pass


def run_model(osdi, wrapper, bias, run_dir, params):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise CheckError(f"no compiled model {osdi}: make build runs OpenVAF")
    return ngspice.run(ROOT / "benches" / "ac.sp", run_dir, includes=[bias, wrapper], figures=FIGURES,
                       params=params, init=[f"osdi {osdi.resolve()}"])


def run_netlist(netlist, bias, run_dir, params):
    if not Path(netlist).is_file():
        raise CheckError(f"no extracted netlist {netlist}: run signoff run signoff/khn.toml first")
    return ngspice.run(ROOT / "benches" / "ac.sp", run_dir, includes=[bias, netlist], figures=FIGURES,
                       params=params, header=ngspice.corner("tt", 27))


def differences(model, reference):
    """Relative difference of each figure, model against reference."""
    return {name: model[name] / reference[name] - 1 for name in FIGURES}


def verdict(rows, limit=LIMIT):
    """PASS when every figure of every point lies within the limit, with the worst difference."""
    worst = max(((abs(value), point, name) for point, _, _, found in rows for name, value in found.items()),
                key=lambda item: item[0])
    return ("PASS" if worst[0] <= limit else "FAIL"), worst


def compare(osdi, wrapper, netlist, bias, runs, points=POINTS, reference=None):
    """Model and netlist figures at each point, and their differences."""
    runs = Path(runs)
    if runs.exists():
        shutil.rmtree(runs)
    rows = []
    for point, params in points.items():
        print(f"model check: ac at tt, {point} bias, model", flush=True)
        model = run_model(osdi, wrapper, bias, runs / f"model_{point}", params)
        if reference is None:
            print(f"model check: ac at tt, {point} bias, extracted netlist", flush=True)
            measured = run_netlist(netlist, bias, runs / f"netlist_{point}", params)
        else:
            measured = reference[point]
        rows.append((point, model, measured, differences(model, measured)))
    return rows


def table(rows):
    lines = ["point    figure      model      netlist    difference"]
    for point, model, measured, found in rows:
        for name in FIGURES:
            lines.append(f"{point:8s} {name:10s} {model[name]:10.5g} {measured[name]:10.5g} {100 * found[name]:+9.2f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the Verilog-A model with the extracted biquad at tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--netlist", default="build/signoff/khn/netlists/khn_biquad.spice")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        rows = compare(build / "va" / "khn_biquad.osdi", ROOT / "models" / "khn_biquad_model.sp", args.netlist,
                       build / "spice" / "khn_bias.spice", build / "model_check")
    except (CheckError, ngspice.SimulationError, OSError) as error:
        print(f"model check: {error}", flush=True)
        print("MODEL CHECK FAIL", flush=True)
        return 1
    print(table(rows), flush=True)
    result, (worst, point, name) = verdict(rows)
    print(f"model check: worst {name} at the {point} bias, {100 * worst:.2f} % against {100 * LIMIT:g} %", flush=True)
    print(f"MODEL CHECK {result}", flush=True)
    return 0 if result == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
