# Low-pass Verilog-A model against its netlist
import argparse
import re
import shutil
import sys
from pathlib import Path

from .. import ngspice

ROOT = Path(__file__).resolve().parents[2]
RESPONSE = ROOT / "benches" / "lp4" / "response.sp"
MODEL = ROOT / "models" / "khn_lp4_model.sp"
FIGURES = ["f3_mhz", "peak_db", "atten_db"]

# f3 and atten_db as a fraction of the netlist's, peak_db in dB
LIMITS = {"f3_mhz": 0.05, "peak_db": 0.2, "atten_db": 0.05}
RELATIVE = {"f3_mhz", "atten_db"}

# The nominal bias is judged. Both ends of the tuning list are shown beside it.
POINTS = {"nominal": {}, "lowest": {"ibias": "{tune_1}"}, "highest": {"ibias": "{tune_9}"}}
JUDGED = ("nominal",)


# an instance of the section model: six pins, the model, then name=number fields
INSTANCE = re.compile(r"^N\w*(\s+\S+){7}", re.IGNORECASE)
FIELD = re.compile(r"^(\w+)=(\S+)$")


class CheckError(RuntimeError):
    pass


def read_model(path):
    """The instance values of each section of a model file.

    ngspice reads a number with trailing letters, such as 0.8x, as the number alone, so every field is
    parsed here first and anything other than name=number fails.
    """
    sections = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            raise CheckError(f"{path}: continuation lines are not read: {line}")
        if not INSTANCE.match(line):
            continue
        words = line.split()
        values = {}
        for field in words[8:]:
            match = FIELD.match(field)
            try:
                values[match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError):
                raise CheckError(f"{path}: unparsed field '{field}' in {words[0]}") from None
        sections[words[0]] = values
    if len(sections) != 2:
        raise CheckError(f"{path} holds {len(sections)} section instances, not 2")
    return sections


def run_model(osdi, model, bias, run_dir, params, bench=RESPONSE):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise CheckError(f"no compiled model {osdi}: make build runs OpenVAF")
    if not Path(model).is_file():
        raise CheckError(f"no model {model}: python3 -m ennet.design.lp4_model_fit writes it")
    read_model(model)
    return ngspice.run(bench, run_dir, includes=[bias, model], figures=FIGURES, params=params,
                       init=[f"osdi {osdi.resolve()}"])


def run_netlist(netlist, bias, run_dir, params, bench=RESPONSE):
    if not Path(netlist).is_file():
        raise CheckError(f"no netlist {netlist}")
    return ngspice.run(bench, run_dir, includes=[bias, netlist], figures=FIGURES, params=params,
                       header=ngspice.corner("tt", 27))


def differences(model, reference):
    """Each figure's difference, relative for f3 and atten_db and in dB for peak_db."""
    found = {}
    for name in FIGURES:
        if name not in model or name not in reference:
            raise CheckError(f"figure {name} is missing")
        if name in RELATIVE:
            if reference[name] <= 0:
                raise CheckError(f"the netlist's {name} = {reference[name]} cannot scale a difference")
            found[name] = model[name] / reference[name] - 1
        else:
            found[name] = model[name] - reference[name]
    return found


def verdict(rows, judged=JUDGED):
    """PASS when every judged figure lies within its limit, with the worst as (share of limit, point, figure)."""
    found = [(abs(value) / LIMITS[name], point, name)
             for point, _, _, values in rows if point in judged for name, value in values.items()]
    if not found:
        raise CheckError("no judged point")
    worst = max(found, key=lambda item: item[0])
    return ("PASS" if worst[0] <= 1 else "FAIL"), worst


def compare(osdi, model, netlist, bias, runs, points=POINTS, reference=None, bench=RESPONSE):
    """Model and netlist figures at each point, and their differences."""
    runs = Path(runs)
    if runs.exists():
        shutil.rmtree(runs)
    rows = []
    for point, params in points.items():
        print(f"lp4 model check: response at tt, {point} bias, model", flush=True)
        found = run_model(osdi, model, bias, runs / f"model_{point}", params, bench)
        if reference is None:
            print(f"lp4 model check: response at tt, {point} bias, netlist", flush=True)
            measured = run_netlist(netlist, bias, runs / f"netlist_{point}", params, bench)
        else:
            measured = reference[point]
        rows.append((point, found, measured, differences(found, measured)))
    return rows


def shown(name, value):
    return f"{100 * value:+8.2f} %" if name in RELATIVE else f"{value:+8.3f} dB"


def table(rows, judged=JUDGED):
    lines = ["point    figure      model      netlist    difference  limit"]
    for point, found, measured, values in rows:
        for name in FIGURES:
            limit = shown(name, LIMITS[name]).lstrip("+ ") if point in judged else "not judged"
            lines.append(f"{point:8s} {name:10s} {found[name]:10.5g} {measured[name]:10.5g} "
                         f"{shown(name, values[name])}  {limit}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the low-pass's Verilog-A model with its netlist at tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--model", default=str(MODEL))
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        rows = compare(build / "va" / "khn_section.osdi", args.model, args.netlist,
                       build / "spice" / "khn_lp4_bias.spice", build / "lp4_model_check")
        result, (share, point, name) = verdict(rows)
    except (CheckError, ngspice.SimulationError, OSError) as error:
        print(f"lp4 model check: {error}", flush=True)
        print("LP4 MODEL CHECK FAIL", flush=True)
        return 1
    print(table(rows), flush=True)
    difference = dict((row[0], row[3]) for row in rows)[point][name]
    print(f"lp4 model check: worst {name} at the {point} bias, {shown(name, difference).strip()} against "
          f"{shown(name, LIMITS[name]).lstrip('+ ')}", flush=True)
    print(f"LP4 MODEL CHECK {result}", flush=True)
    return 0 if result == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
