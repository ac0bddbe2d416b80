# Saturation margins of the biquad
import argparse
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, ngspice

ROOT = Path(__file__).resolve().parents[2]
LIMIT_MV = 50.0
PENDING_KEY = "ennet:headroom"

# DC input currents into IN at the nominal bias, which displace node z by its full swing both ways.
# At the ends of the tuning list they scale with IBIAS, because the gm2 tail at the lowest bias
# carries far less than 5 uA.
DISPLACEMENTS_UA = (-5.0, 0.0, 5.0)
MODELS = {spec["model"] for spec in kit.DEVICES.values()}

# kit cells that carry no saturation margin
PASSIVES = {"cap_cmim"}


class HeadroomError(RuntimeError):
    pass


def parse_subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, [(instance, nets, cell)])}."""
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise HeadroomError(f"line {number}: a .subckt inside another, or one with no name")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if not current:
                raise HeadroomError(f"line {number}: .ends with no .subckt open")
            current = None
        elif head.startswith("x") and current:
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise HeadroomError(f"line {number}: instance {words[0]} has no cell")
            cells[current][1].append((words[0], nets[:-1], nets[-1]))

        # A MOS written as a bare element could not be probed by its kit name, so it is refused.
        elif current and head[0] in "mn":
            raise HeadroomError(f"line {number}: {words[0]} in {current} is a bare MOS element, not a kit device")
    if current:
        raise HeadroomError(f".subckt {current} is never closed")
    return cells


def devices(text, top="khn_biquad", path="xdut"):
    """Every MOS of a cell as (probe path, model, name for the report, diode-connected), less its dummies."""
    cells = parse_subcircuits(text)
    if top not in cells:
        raise HeadroomError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(cell, prefix, label):
        for instance, nets, child in cells[cell][1]:
            if child in MODELS:
                # A dummy is off with its gate on its bulk, or shorted, and carries no margin.
                drain, gate, source, bulk = (net.lower() for net in nets[:4])
                if drain != source and gate != bulk:
                    found.append((f"{prefix}.{instance}".lower(), child, f"{label}{instance}", drain == gate))
            elif child in cells:
                walk(child, f"{prefix}.{instance}", f"{label}{instance}/")
            elif child in PASSIVES:
                continue
            else:
                raise HeadroomError(f"{cell} instance {instance} uses {child}, which is neither a cell nor a device")

    walk(top, path, "")
    if not found:
        raise HeadroomError(f"{top} holds no MOS device")
    return found


def deck(found):
    """An op deck that prints VDS and VDSAT of every device as vds_N and vdsat_N."""
    lines = [
        "KHN biquad saturation margins",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "ibias VDD IBIAS dc {ibias}",
        "vref VCM VSS dc {vcm}",
        "iin VCM IN dc {displacement}",
        "vlp LP VCM dc 0",
        "vbp BP VCM dc 0",
        "vhp HP VSS dc 0",
        "xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for index, (probe, model, _, _) in enumerate(found):
        device = f"@n.{probe}.n{model}"
        lines.append(f"let vds_{index} = abs({device}[vds])")
        lines.append(f"let vdsat_{index} = abs({device}[vdss])")
        lines.append(f'echo "vds_{index} = $&vds_{index}"')
        lines.append(f'echo "vdsat_{index} = $&vdsat_{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_point(work, deck_path, netlist, found, point):
    corner, process, temp, cap, vdd = point["corner"]
    folder = work / f"{corner}_{point['bias']}_{point['displacement']:+g}ua"
    shutil.rmtree(folder, ignore_errors=True)
    params = {"ibias": f"{point['ibias_ua']:g}u", "vcm": point["vcm"], "displacement": f"{point['displacement']:g}u"}
    names = [f"{kind}_{index}" for index in range(len(found)) for kind in ("vds", "vdsat")]
    figures = ngspice.run(deck_path, folder, includes=[netlist], figures=names, params=params, vdd=vdd,
                          header=ngspice.corner(process, temp, cap))
    return [(figures[f"vds_{index}"] - figures[f"vdsat_{index}"], figures[f"vds_{index}"],
             figures[f"vdsat_{index}"]) for index in range(len(found))]


def study(netlist, sizing, limits, work, jobs=None):
    """Margins of every device at every corner, bias end and displacement, as a list of records."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} does not exist")
    found = devices(netlist.read_text())
    bias = tomllib.loads(Path(sizing).read_text())["bias"]
    biases = {"lowest": bias["tune_ua"][0], "nominal": bias["ibias_ua"], "highest": bias["tune_ua"][-1]}

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck_path = work / "headroom.sp"
    deck_path.write_text(deck(found))
    points = [{"corner": corner, "bias": name, "ibias_ua": value,
               "displacement": round(displacement * value / biases["nominal"], 4), "vcm": bias["vcm_v"]}
              for corner in ngspice.corners(limits) for name, value in biases.items() for displacement in DISPLACEMENTS_UA]

    records = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, work, deck_path, netlist, found, point) for point in points]
        for count, (point, future) in enumerate(zip(points, futures), start=1):
            for (probe, model, name, diode), (margin, vds, vdsat) in zip(found, future.result()):
                records.append({"device": name, "model": model, "diode": diode, "corner": point["corner"][0],
                                "bias": point["bias"],
                                "displacement": point["displacement"], "margin": margin, "vds": vds, "vdsat": vdsat})
            print(f"headroom {count}/{len(points)} {point['corner'][0]} {point['bias']} bias, "
                  f"{point['displacement']:+g} uA into IN", flush=True)
    return records


def worst_by_device(records):
    """Each device's least margin, least first."""
    worst = {}
    for record in records:
        if record["device"] not in worst or record["margin"] < worst[record["device"]]["margin"]:
            worst[record["device"]] = record
    return sorted(worst.values(), key=lambda record: record["margin"])


def report(records, run):
    ranked = worst_by_device(records)
    failing = [record for record in ranked if 1000 * record["margin"] < LIMIT_MV]
    lines = [
        "# Saturation margins",
        "",
        f"This report is written by `python3 -m ennet.design.headroom` ({run}). It reads VDS and VDSAT of every MOS "
        "of the schematic of `khn_biquad` from the model's operating point at every corner of the "
        "specification, at the lowest, nominal and highest IBIAS of the tuning list, with no input and with "
        "±5 uA of DC current into IN at the nominal bias, which displaces node z by its full swing both ways. "
        "At the ends of the list the input scales with IBIAS. Dummies, whose gates sit on their bulk, are left out. "
        f"Every margin VDS − VDSAT must be at least {LIMIT_MV:g} mV.",
        "",
        f"{len(failing)} of {len(ranked)} devices fall below {LIMIT_MV:g} mV somewhere.",
        "",
    ]
    lines += ["| bias | least margin (mV) | device | corner | into IN (uA) |", "|---|---|---|---|---|"]
    for bias in ("lowest", "nominal", "highest"):
        least = min((record for record in records if record["bias"] == bias), key=lambda record: record["margin"])
        lines.append(f"| {bias} | {1000 * least['margin']:.0f} | {least['device']} | {least['corner']} | "
                     f"{least['displacement']:+g} |")
    lines.append("")
    diodes = [record for record in failing if record["diode"]]
    copies = [record for record in failing if not record["diode"]]
    if diodes:
        lines += [f"{len(diodes)} of them are diode-connected, so their VDS is their VGS. At their worst point "
                  f"({diodes[0]['device']}, {diodes[0]['corner']}, {diodes[0]['bias']} bias) VGS is "
                  f"{1000 * diodes[0]['vds']:.0f} mV while the model's VDSAT is {1000 * diodes[0]['vdsat']:.0f} mV, "
                  "which in weak inversion stays near 4kT/q whatever the current. Only a higher current density "
                  "raises VGS there.", ""]
    if copies:
        lines += [f"{len(copies)} of them are not diode-connected, so the node each one drives sets its VDS. The "
                  f"least is {copies[0]['device']} at {copies[0]['corner']}, {copies[0]['bias']} bias, with "
                  f"{copies[0]['displacement']:+g} uA into IN: VDS {1000 * copies[0]['vds']:.0f} mV against "
                  f"VDSAT {1000 * copies[0]['vdsat']:.0f} mV.", ""]
    lines += [
        "| device | least margin (mV) | VDS (mV) | VDSAT (mV) | corner | bias | into IN (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in ranked:
        lines.append(f"| {record['device']} | {1000 * record['margin']:.0f} | {1000 * record['vds']:.0f} | "
                     f"{1000 * record['vdsat']:.0f} | {record['corner']} | {record['bias']} | "
                     f"{record['displacement']:+g} |")
    return "\n".join(lines) + "\n"


def pending_rows(path):
    path = Path(path)
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="saturation margins of the biquad over corners and tuning ends")
    parser.add_argument("--build", default="build")
    parser.add_argument("--sizing", default="ennet/blocks/khn_sizing.toml")
    parser.add_argument("--limits", default="signoff/khn.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--report", help="write the report here")
    parser.add_argument("--run", default="a run of python3 -m ennet.design.headroom")
    args = parser.parse_args(argv)

    try:
        records = study(Path(args.build) / "spice" / "khn_biquad.spice", args.sizing, args.limits,
                        Path(args.build) / "headroom", args.jobs)
        pending = pending_rows(args.pending)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"HEADROOM FAIL: cannot run: {error}", flush=True)
        return 1

    if args.report:
        Path(args.report).write_text(report(records, args.run))
        print(f"headroom: wrote {args.report}", flush=True)

    # five least margins, then the verdict
    ranked = worst_by_device(records)
    for record in ranked[:5]:
        print(f"headroom: {record['device']} {1000 * record['margin']:.0f} mV at {record['corner']}, "
              f"{record['bias']} bias, {record['displacement']:+g} uA into IN", flush=True)
    least = ranked[0]
    summary = (f"least margin {1000 * least['margin']:.0f} mV ({least['device']}, {least['corner']}, "
               f"{least['bias']} bias), limit {LIMIT_MV:g} mV")
    if 1000 * least["margin"] >= LIMIT_MV:
        print(f"HEADROOM PASS: {summary}", flush=True)
        return 0
    if PENDING_KEY in pending:
        print(f"HEADROOM OPEN: {summary}; {PENDING_KEY} stands in {args.pending}", flush=True)
        return 0
    print(f"HEADROOM FAIL: {summary}", flush=True)
    return 1


if __name__ == "__main__":
    sys.exit(main())
