# gm/ID sweeps
import argparse
import csv
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import kit, ngspice

DEVICES = ("nmos", "pmos")
LENGTHS = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-20, 27, 85)

WIDTH = 10.0
VDD = 1.2
VDS = 0.6
VGS_START = 0.0
VGS_STOP = 1.2
VGS_STEP = 0.005
POINTS = round((VGS_STOP - VGS_START) / VGS_STEP) + 1

# The flicker density is read from the model at 1 Hz and scaled to this frequency.
FLICKER_HZ = 1000.0

KEYS = ("corner", "temp_c", "l_um")
VALUES = ("vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "id_w_ua_um", "gm_gds", "ft_hz",
          "vdsat_v", "cgg_f", "sfl_1k_a2hz")
COLUMNS = KEYS + VALUES

# operating-point outputs of the PSP model, by figure name
OUTPUTS = {"ids": "ids", "gm": "gm", "gds": "gds", "vdsat": "vdss", "cgg": "cgg", "sfl": "sfl",
           "ef": "lp_ef"}


class TableError(ValueError):
    pass


def instance(device):
    return f"@n.xm.n{kit.DEVICES[device]['model']}"


def deck(device, l, vds=VDS, vsb=0.0):
    """Deck of one DC sweep of VGS (VSG for the PMOS) at fixed VDS, printing every point.

    An NMOS may take a source-to-bulk voltage vsb, put on its bulk as -vsb.
    """
    model = kit.DEVICES[device]["model"]
    if device == "nmos":
        bias = ("xm d g 0 b {model} w={width}u l={l}u ng=1\n"
                "vg g 0 {start}\n"
                "vd d 0 {vds}\n"
                "vb b 0 {bulk}\n")
        gate = "v(g)"
    else:
        if vsb:
            raise TableError("a PMOS sweep takes no source-to-bulk voltage")
        bias = ("xm d g vdd vdd {model} w={width}u l={l}u ng=1\n"
                "vdd vdd 0 {{vdd}}\n"
                "vg vdd g {start}\n"
                "vd vdd d {vds}\n")
        gate = "{vdd} - v(g)"
    bias = bias.format(model=model, width=f"{WIDTH:g}", l=f"{l:g}", start=VGS_START, vds=f"{vds:g}",
                       bulk=f"{-vsb:g}" if vsb else "0")
    vectors = " ".join(f"{instance(device)}[{name}]" for name in OUTPUTS.values())

    # Print every point as name = number lines with ten digits, because at the default six digits
    # two points at a flat gm/ID peak can tie and break the falling branch of lookup().
    lets = "\n".join(f"  let {figure}_point = {instance(device)}[{name}][k]"
                     for figure, name in OUTPUTS.items())
    names = " ".join(f"{figure}_point" for figure in ["vgs", *OUTPUTS])
    return (f"* gm/ID sweep {device} L={l:g} um\n"
            f"{bias}"
            ".control\n"
            "set num_threads=1\n"
            "set numdgt=10\n"
            f"save {vectors} v(g)\n"
            f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}\n"
            f"let vgs = {gate}\n"
            "let points = length(vgs)\n"
            "print points\n"
            "let k = 0\n"
            "while k < points\n"
            "  let vgs_point = vgs[k]\n"
            f"{lets}\n"
            f"  print {names}\n"
            "  let k = k + 1\n"
            "end\n"
            ".endc\n"
            ".end\n")


def derive(figures):
    """Table columns of one sweep from the raw model outputs."""
    raw = {name: np.array(figures[f"{name}_point"]) for name in ["vgs", *OUTPUTS]}
    if figures["points"] != POINTS or any(len(values) != POINTS for values in raw.values()):
        raise ngspice.SimulationError(f"the sweep printed {figures['points']:g} points, not {POINTS}")
    if not np.all(raw["ids"] > 0):
        raise ngspice.SimulationError(f"ids is not positive over the sweep (lowest {raw['ids'].min():g} A)")
    if not np.all(raw["cgg"] > 0):
        raise ngspice.SimulationError(f"cgg is not positive over the sweep (lowest {raw['cgg'].min():g} F)")
    return {
        "vgs_v": raw["vgs"],
        "id_a": raw["ids"],
        "gm_s": raw["gm"],
        "gds_s": raw["gds"],
        "gm_id_per_v": raw["gm"] / raw["ids"],
        "id_w_ua_um": raw["ids"] * 1e6 / WIDTH,
        "gm_gds": raw["gm"] / raw["gds"],
        "ft_hz": raw["gm"] / (2 * math.pi * raw["cgg"]),
        "vdsat_v": raw["vdsat"],
        "cgg_f": raw["cgg"],
        "sfl_1k_a2hz": raw["sfl"] / FLICKER_HZ ** raw["ef"],
    }


def run_name(device, corner, temp, l):
    return f"{device}_{corner}_{temp:g}c_l{l:g}um"


def run_one(runs, device, corner, temp, l, vds=VDS, vsb=0.0):
    """Sweep one device, corner, temperature and length in its own run folder."""
    name = run_name(device, corner, temp, l)
    if (vds, vsb) != (VDS, 0.0):
        name += f"_vds{vds:g}_vsb{vsb:g}"
    run_dir = runs / name
    bench = runs / f"{name}.sp"

    # clear the previous run
    if run_dir.exists():
        shutil.rmtree(run_dir)
    bench.write_text(deck(device, l, vds, vsb))

    names = ["points"] + [f"{figure}_point" for figure in ["vgs", *OUTPUTS]]
    figures = ngspice.run(bench, run_dir, figures=names, vdd=VDD, repeated=names[1:],
                          header=ngspice.corner(corner, temp))
    return derive(figures)


def check_request(devices, lengths, corners, temps, jobs, kit_name):
    kit.check_kit(kit_name)
    for device in devices:
        kit.check_device(device)
    for corner in corners:
        if corner not in CORNERS:
            raise kit.ParameterError(f"corner '{corner}' is not one of {' '.join(CORNERS)}")
    for l in lengths:
        if l < kit.MIN_L:
            raise kit.ParameterError(f"l = {l} um is below the kit minimum of {kit.MIN_L} um")
    if jobs < 1:
        raise kit.ParameterError(f"jobs = {jobs}: at least one is needed")
    if not (devices and lengths and corners and temps):
        raise kit.ParameterError("the sweep is empty")


def format_number(value):
    return f"{value:.9g}"


def write_table(path, rows):
    """Write a table through a temporary file, so a failed write leaves no partial table."""
    partial = path.with_suffix(".csv.partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    partial.replace(path)


def sweep(build="build", jobs=None, devices=DEVICES, lengths=LENGTHS, corners=CORNERS, temps=TEMPS,
          kit_name=kit.KIT):
    """Run the gm/ID sweeps, write one table per device into build/gmid and return their paths.

    The arguments restrict the sweep to some devices, lengths, corners and temperatures.
    """
    jobs = os.cpu_count() if jobs is None else jobs
    check_request(devices, lengths, corners, temps, jobs, kit_name)
    folder = Path(build) / "gmid"
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    # list the runs
    tasks = [(device, corner, temp, l) for device in devices for corner in corners
             for temp in temps for l in lengths]
    start = time.monotonic()
    print(f"gmid {len(tasks)} runs with {jobs} jobs in {runs}", flush=True)

    # run them in parallel
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, runs, *task): task for task in tasks}
        for count, future in enumerate(as_completed(futures), start=1):
            task = futures[future]
            device, corner, temp, l = task
            label = f"{device} {corner} {temp:g} C L={l:g} um"
            try:
                results[task] = future.result()
            except Exception as error:
                failures.append(label)
                print(f"gmid {count}/{len(tasks)} {label} FAILED: {error}", flush=True)
                continue
            print(f"gmid {count}/{len(tasks)} {label}", flush=True)
    elapsed = time.monotonic() - start
    if failures:
        raise ngspice.SimulationError(f"{len(failures)} of {len(tasks)} gm/ID runs failed "
                                      f"after {elapsed:.1f} s, first {failures[0]}")

    # write one table per device
    paths = []
    for device in devices:
        rows = []
        for corner in corners:
            for temp in temps:
                for l in lengths:
                    columns = results[(device, corner, temp, l)]
                    for index in range(POINTS):
                        numbers = [format_number(columns[name][index]) for name in VALUES]
                        rows.append([corner, f"{temp:g}", f"{l:g}", *numbers])
        path = folder / f"{device}.csv"
        write_table(path, rows)
        paths.append(path)
        print(f"gmid table {path}: {len(rows)} rows", flush=True)
    print(f"gmid {len(tasks)} runs done in {elapsed:.1f} s", flush=True)
    return paths


def read_table(path):
    """Parse and check one device table, returning its columns as arrays."""
    if not path.is_file():
        raise TableError(f"{path} is missing: run python3 -m ennet.design.gmid to make it")
    text = path.read_text()
    if not text.endswith("\n"):
        raise TableError(f"{path} ends in the middle of a line, so it is truncated")
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path} does not start with the header {','.join(COLUMNS)}")

    # parse every row
    corners, numbers = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        if fields[0] not in CORNERS:
            raise TableError(f"{path} line {number}: corner '{fields[0]}' is unknown")
        row = []
        for name, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path} line {number}: {name} = '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {name} = {field} is not finite")
            row.append(value)
        corners.append(fields[0])
        numbers.append(row)
    if not numbers:
        raise TableError(f"{path} holds no rows")

    table = {"corner": np.array(corners)}
    data = np.array(numbers)
    for index, name in enumerate(COLUMNS[1:]):
        table[name] = data[:, index]

    # check that every sweep is whole
    groups = {}
    for index, key in enumerate(zip(corners, table["temp_c"], table["l_um"])):
        groups.setdefault(key, []).append(index)
    for (corner, temp, l), rows in groups.items():
        label = f"{corner} {temp:g} C L={l:g} um"
        if len(rows) != POINTS:
            raise TableError(f"{path}: the sweep {label} has {len(rows)} points, not {POINTS}")
        if not np.all(np.diff(table["vgs_v"][rows]) > 0):
            raise TableError(f"{path}: the sweep {label} is not in rising VGS")
    return table


def load(build="build", devices=DEVICES):
    """Read the gm/ID tables of build/gmid into {device: {column: array}}.

    Each device has one CSV file, build/gmid/nmos.csv and build/gmid/pmos.csv, with a header row and
    one row for each point of each sweep. The columns are corner, temp_c (C), l_um (um), vgs_v (V),
    id_a (A), gm_s (S), gds_s (S), gm_id_per_v (1/V), id_w_ua_um (uA/um, the same number as A/m),
    gm_gds, ft_hz (gm/(2 pi cgg) in Hz), vdsat_v (V), cgg_f (F) and sfl_1k_a2hz, the flicker noise
    current density at 1 kHz in A^2/Hz. The model's cgg leaves out the overlap capacitances, so
    ft_hz is above the model's own fug, which adds them. Every sweep is at W = 10 um, ng = 1 and |VDS| = 0.6 V with
    source and bulk at the rail. For the PMOS, vgs_v is VSG and the currents, gm, gds and vdsat_v
    are magnitudes. The corner column holds strings, every other column floats.
    """
    return {device: read_table(Path(build) / "gmid" / f"{device}.csv") for device in devices}


def curve(table, device, corner, temp, l):
    """Rows of one sweep, in rising VGS."""
    if device not in table:
        raise TableError(f"device '{device}' is not in the table, which holds {' '.join(table)}")
    columns = table[device]
    chosen = ((columns["corner"] == corner) & np.isclose(columns["temp_c"], temp)
              & np.isclose(columns["l_um"], l))
    if not chosen.any():
        raise TableError(
            f"{device} {corner} {temp:g} C L={l:g} um is not in the table, which holds corners "
            f"{' '.join(sorted(set(columns['corner'])))}, temperatures "
            f"{' '.join(f'{value:g}' for value in sorted(set(columns['temp_c'])))} C and lengths "
            f"{' '.join(f'{value:g}' for value in sorted(set(columns['l_um'])))} um")
    order = np.argsort(columns["vgs_v"][chosen])
    return {name: columns[name][chosen][order] for name in VALUES}


def lookup(table, device, corner, temp, l, gm_id):
    """Interpolate every column of one sweep at a gm/ID in 1/V, returned as {column: value}.

    Only the branch from the highest gm/ID upwards in VGS is used, where gm/ID falls as VGS rises,
    so each gm/ID has one VGS.
    """
    rows = curve(table, device, corner, temp, l)
    label = f"{device} {corner} {temp:g} C L={l:g} um"

    # keep the falling branch
    peak = int(np.argmax(rows["gm_id_per_v"]))
    branch = {name: values[peak:][::-1] for name, values in rows.items()}
    ratio = branch["gm_id_per_v"]
    if len(ratio) < 2 or not np.all(np.diff(ratio) > 0):
        raise TableError(f"gm/ID of {label} does not fall steadily above its peak")

    # interpolate in rising gm/ID
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise TableError(f"gm/ID = {gm_id:g} 1/V lies outside the table's {ratio[0]:.4g} to "
                         f"{ratio[-1]:.4g} 1/V for {label}")
    return {name: float(np.interp(gm_id, ratio, values)) for name, values in branch.items()}


def at_density(table, device, corner, temp, l, id_w):
    """Interpolate every column of one sweep at a current density ID/W in uA/um.

    The density rises steadily with VGS, so the whole sweep is used in log scale.
    """
    rows = curve(table, device, corner, temp, l)
    density = rows["id_w_ua_um"]
    if not np.all(np.diff(density) > 0):
        raise TableError(f"ID/W of {device} {corner} {temp:g} C L={l:g} um does not rise steadily")
    if not density[0] <= id_w <= density[-1]:
        raise TableError(f"ID/W = {id_w:g} uA/um lies outside the table's {density[0]:.4g} to "
                         f"{density[-1]:.4g} uA/um for {device} {corner} {temp:g} C L={l:g} um")
    return {name: float(np.interp(np.log(id_w), np.log(density), values)) for name, values in rows.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep gm/ID of the thin-oxide devices into build/gmid")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        sweep(args.build, args.jobs)
    except (ngspice.SimulationError, kit.ParameterError) as error:
        print(f"gmid failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
