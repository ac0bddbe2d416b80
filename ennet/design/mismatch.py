# f0 mismatch by device group
import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import scipy.stats

from .. import kit, ngspice, reports
from ..blocks import khn

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ac.sp"
FIGURES = ("f0_lp_mhz", "f0_bp_mhz")
CAPS_CELLS = {"khn_caps", "khn_cff"}
ALL = "all"

# signoff's sample k of a mismatch run is drawn with .option seed=k
SEEDS = range(1, 41)

# kit cells whose mismatch the instance parameter mm_ok switches off
SWITCHED = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
MM_OK = re.compile(r"\bmm_ok\s*=\s*\S+", re.IGNORECASE)

# The header and start-up lines copy those of a signoff sample run at tt, so that the
# seeds draw from the same libraries in the same way.
LIBRARIES = [("cornerMOSlv", "mos_tt_mismatch"), ("cornerMOShv", "mos_tt_mismatch"),
             ("cornerRES", "res_typ_mismatch"), ("cornerCAP", "cap_typ_mismatch"),
             ("cornerHBT", "hbt_typ_mismatch"), ("cornerDIO", "dio_tt")]
START = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

# what enlarging each group costs, argued from its sizing
MIRROR_COST = ("The gate node of each {kind} ({nodes}) carries all of its fingers. At the same W/L and current "
               "the diode's gm stays while that node's capacitance grows with the area, so the mirror's pole falls "
               "by the same factor and adds phase lag to the gm{stage} stage, which tends to raise Q. "
               "The flicker noise that the mirror copies to its outputs falls with the area.")
COSTS = {
    "bias": "The tail mirror already has 8 um gates, so more area means a longer column of fingers, and its gate "
            "node on IBIAS settles more slowly when the bias is tuned. It sits outside the signal path.",
    "pair1": "The pair's gates sit on node p (IN) and VCM, so its added gate capacitance loads node p beside C1 "
             "and pulls f0 down unless C1 is trimmed. Its flicker noise falls with the area.",
    "pair2": "The pair's gates sit on node z and VCM, so its added gate capacitance loads node z beside C2 "
             "and pulls f0 down unless C2 is trimmed. Its flicker noise falls with the area.",
    "load1": MIRROR_COST.format(kind="PMOS load", nodes="A1 and B1", stage=1),
    "load2": MIRROR_COST.format(kind="PMOS load", nodes="A2 and B2", stage=2),
    "flip1": MIRROR_COST.format(kind="NMOS flip", nodes="node R of flip1a and flip1b", stage=1),
    "flip2": MIRROR_COST.format(kind="NMOS flip", nodes="node R of flip2a and flip2b", stage=2),
    "caps": "Larger MIM units raise C1 and C2, so f0 falls unless the tails' currents rise with them.",
}


class MismatchError(RuntimeError):
    pass


def groups():
    """Subcircuits of each device group: the VDTA's roles with their a and b halves joined, then the capacitors."""
    found = {}
    for role in khn.vdta_instances():
        found.setdefault(re.sub(r"(?<=\d)[ab]$", "", role), set()).add(f"vdta_{role}")
    found["caps"] = set(CAPS_CELLS)
    return found


def statements(text):
    """Lines of a netlist joined into statements, a line that begins with + going with the one before."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def device_cell(statement):
    """Cell of an X instance, the last word that is no parameter, or None."""
    words = " ".join(line.lstrip("+") for line in statement).split()
    if not words or words[0][0].lower() != "x":
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if len(names) > 1 else None


def walk(text):
    """Each statement with the subcircuit that holds it (None for the top level)."""
    current = None
    for statement in statements(text):
        words = statement[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1]
        elif head == ".ends":
            current = None
        yield current, statement


def switched_cells(text):
    """Subcircuits that hold devices with a mismatch switch (None for the top level)."""
    return {current for current, statement in walk(text) if device_cell(statement) in SWITCHED}


def rewrite(text, keep):
    """The netlist with mm_ok=0 on every switched device outside the subcircuits in keep."""
    lines = []
    for current, statement in walk(text):
        if device_cell(statement) in SWITCHED and current not in keep:
            joined = "\n".join(statement)
            if MM_OK.search(joined):
                statement = MM_OK.sub("mm_ok=0", joined).split("\n")
            else:
                statement = statement[:-1] + [statement[-1] + " mm_ok=0"]
        lines += statement
    return "\n".join(lines) + "\n"


def read_figures(log):
    """f0_lp_mhz and f0_bp_mhz of one run log, each printed once as a finite number."""
    try:
        return ngspice.read_log(log, FIGURES)
    except ngspice.SimulationError as error:
        raise MismatchError(str(error)) from None


def spread(numbers):
    """Mean, sigma (of a sample, as signoff takes it) and sigma/mean."""
    if len(numbers) < 2:
        raise MismatchError(f"a spread needs two samples or more, not {len(numbers)}")
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    return mean, sigma, sigma / mean


def shares(sigmas):
    """Each group's variance over the sum of the groups' variances."""
    total = sum(sigma**2 for sigma in sigmas.values())
    if total <= 0:
        raise MismatchError("no group varies, so there is no share to give")
    return {name: sigma**2 / total for name, sigma in sigmas.items()}


def dominant(values):
    """Group with the greatest share. A tie names no group."""
    ranked = sorted(values.items(), key=lambda item: item[1], reverse=True)
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise MismatchError(f"groups {ranked[0][0]} and {ranked[1][0]} share the greatest value")
    return ranked[0][0]


def deck(netlist, bias, seed):
    models = Path(kit.pdk_root()) / kit.KIT / "libs.tech" / "ngspice" / "models"
    lines = [f"* mismatch sample at tt, 1.2 V, 27 C, seed {seed}"]
    lines += [f".lib {models / name}.lib {section}" for name, section in LIBRARIES]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option seed={seed}", ".temp 27", ".param vdd=1.2",
              f'.include "{bias}"', f'.include "{netlist}"']
    return "\n".join(lines + BENCH.read_text().splitlines()[1:]) + "\n"


def simulate(folder, netlist, bias, seed, start):
    """One sample in its own folder, its figures read back from run.log."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(netlist, bias, seed))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(start), PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MismatchError(f"ngspice exited with {result.returncode} in {folder}")
    return read_figures(folder / "run.log")


def sizes(sizing, text):
    """Table rows of each group: W, L and fingers from the sizing, working fingers and area from the netlist."""
    parts = khn.vdta_parts(sizing)
    rows = {}
    for name, cells in groups().items():
        if name == "caps":
            caps = sizing["caps"]
            unit = caps["unit_um"]
            rows[name] = (f"{unit:g}", f"{unit:g}", "C1 : C2 units " + " : ".join(map(str, caps["counts"])),
                          sum(caps["counts"]), sum(caps["counts"]) * unit**2)
            continue
        arguments = [parts[cell.removeprefix("vdta_")][1] for cell in sorted(cells)]
        first = arguments[0]
        length = f"{first['l']:g}" + (f" (cascode {first['cascode_l']:g})" if "cascode_l" in first else "")
        if "fingers" in first:
            fingers = f"{first['fingers']} a side"
        else:
            fingers = " and ".join(" : ".join(map(str, [each["reference"], *each["outputs"]])) for each in arguments)
        count, area = working(text, cells)
        rows[name] = (f"{first['w']:g}", length, fingers, count, area)
    return rows


def working(text, cells):
    """Count and gate area in um2 of the working fingers of the cells, a dummy having its gate on its bulk."""
    count, area = 0, 0.0
    for current, statement in walk(text):
        words = " ".join(line.lstrip("+") for line in statement).split()
        if current in cells and device_cell(statement) in SWITCHED and words[2] != words[4]:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            count += 1
            area += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
    return count, area


def peers(variances, leader, samples):
    """Groups whose variance the samples do not tell apart from the leader's, by a two-sided F test at 95 %."""
    limit = scipy.stats.f.ppf(0.975, samples - 1, samples - 1)
    return [name for name, variance in variances.items()
            if name != leader and variances[leader] < limit * variance]


def report(results, sizing, text, command, revision):
    names = [name for name in results if name != ALL]
    stats = {name: {figure: spread([run[figure] for run in results[name]]) for figure in FIGURES} for name in results}
    parts = {figure: shares({name: stats[name][figure][1] for name in names}) for figure in FIGURES}
    table = sizes(sizing, text)
    lines = ["# Mismatch of the biquad's device groups", "",
             "The f0 spread of the KHN biquad at tt comes from the mismatch of the VDTA's transistors and of the "
             "MIM capacitors (the array and the feed-forward capacitor). Each group below was simulated alone on "
             "the schematic netlist, with the kit's mismatch "
             "models on its own devices and mm_ok=0 on every other device, so that those keep their typical values. "
             "The kit's cap_cmim takes the same mm_ok switch as its MOS devices, so the array is a group as well. "
             f"Every group runs the ac bench with the {len(SEEDS)} seeds {SEEDS[0]} to {SEEDS[-1]} that the "
             "sign-off tool draws for its samples at tt, with the same model libraries. "
             "A group's share is its variance over the sum of the groups' variances.", "",
             f"This report was written by `{command}` at commit {revision}.", "",
             "| group | f0_lp sigma/mean | f0_lp share | f0_bp sigma/mean | f0_bp share |",
             "|---|---|---|---|---|"]

    # tabulate groups, their sum and all together
    for name in names:
        cells = [f"{100 * stats[name][figure][2]:.3f} % | {100 * parts[figure][name]:.1f} %" for figure in FIGURES]
        lines.append(f"| {name} | {' | '.join(cells)} |")
    summed = [math.sqrt(sum(stats[name][figure][1] ** 2 for name in names)) / stats[ALL][figure][0]
              for figure in FIGURES]
    lines.append(f"| sum of the groups | {100 * summed[0]:.3f} % | 100 % | {100 * summed[1]:.3f} % | 100 % |")
    lines.append(f"| all groups together | {100 * stats[ALL][FIGURES[0]][2]:.3f} % |  | "
                 f"{100 * stats[ALL][FIGURES[1]][2]:.3f} % |  |")
    lines += ["", "The sum of the groups is the root of the summed variances over the mean of the run with all "
              "groups together. A group's samples are not the draws that the same seeds give with all groups "
              "together (the groups' deviations do not add up sample by sample), so only the spreads compare. "
              f"With {len(SEEDS)} samples a sigma is known to about {100 / math.sqrt(2 * (len(SEEDS) - 1)):.0f} %, "
              "so a share is known to about twice that."]

    # tabulate sizes
    lines += ["", "| group | W (um) | L (um) | fingers | working fingers or units | gate or plate area (um2) |",
              "|---|---|---|---|---|---|"]
    for name, (width, length, fingers, count, area) in table.items():
        lines.append(f"| {name} | {width} | {length} | {fingers} | {count} | {area:.1f} |")
    lines += ["", "A mirror's fingers are given as reference : outputs, one such list for each of its cells."]

    # name the dominant group
    first = {figure: dominant(parts[figure]) for figure in FIGURES}
    leader = first[FIGURES[0]]
    if first[FIGURES[1]] == leader:
        claim = f"Group {leader} has the largest share of both f0 spreads"
    else:
        claim = f"Group {leader} has the largest share of the f0_lp spread and group {first[FIGURES[1]]} of f0_bp"
    variances = {name: stats[name][FIGURES[0]][1] ** 2 for name in names}
    close = peers(variances, leader, len(SEEDS))
    area = table[leader][4]
    paragraph = [f"{claim}, {100 * parts[FIGURES[0]][leader]:.0f} % of the f0_lp variance and "
                 f"{100 * parts[FIGURES[1]][leader]:.0f} % of the f0_bp variance."]
    if close:
        listed = close[0] if len(close) == 1 else f"{', '.join(close[:-1])} and {close[-1]}"
        paragraph.append(f"The {len(SEEDS)} samples do not tell its f0_lp variance apart from that of "
                         f"{listed} (two-sided F test at 95 %), so read the leader as one of these.")
    kind = [name for name in names if name != leader and name.rstrip("12") == leader.rstrip("12")]
    if kind:
        together = sum(parts[FIGURES[0]][name] for name in [leader, *kind])
        paragraph.append(f"With {kind[0]}, the same devices of the other stage, it holds {100 * together:.0f} % "
                         "of the f0_lp variance.")
    paragraph.append(f"A device's mismatch falls with the root of its area, so halving this group's sigma takes "
                     f"four times its area, {3 * area:.0f} um2 more than its {area:.0f} um2 "
                     f"(the array holds {table['caps'][4]:.0f} um2 of plate).")

    # project the sum with the leader, then its kind, at half their sigma
    mean = stats[ALL][FIGURES[0]][0]
    halved = [math.sqrt(sum(variances.values()) - 0.75 * sum(variances[name] for name in chosen)) / mean
              for chosen in ([leader], [leader, *kind])]
    projection = (f"By the table, that takes the sum of the groups' f0_lp sigma/mean from {100 * summed[0]:.3f} % "
                  f"to {100 * halved[0]:.3f} %")
    if kind:
        projection += f", or to {100 * halved[1]:.3f} % with {kind[0]} halved as well"
    paragraph += [projection + ".", COSTS[leader]]
    lines += ["", "## Dominant group", "", " ".join(paragraph), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="f0 spread of the biquad's schematic by device group")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default=str(ROOT / "doc" / "reports" / "mismatch.md"))
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()
    netlist = build / "spice" / "khn_biquad.spice"
    bias = build / "spice" / "khn_bias.spice"
    for path in (netlist, bias):
        if not path.is_file():
            raise MismatchError(f"{path} is missing: run make build")
    text = netlist.read_text()

    # check that the groups hold every switched device
    found = groups()
    stray = switched_cells(text) - set().union(*found.values())
    if stray:
        raise MismatchError(f"devices in {sorted(stray, key=str)} belong to no group")

    # write start-up file and netlists
    out = build / "mismatch"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    osdi = sorted((Path(kit.pdk_root()) / kit.KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (out / ".spiceinit").write_text("\n".join(START + [f"osdi {path}" for path in osdi]) + "\n")
    found[ALL] = set().union(*found.values())
    for name, cells in found.items():
        (out / name).mkdir()
        (out / name / "khn_biquad.spice").write_text(rewrite(text, cells))

    # run every group's samples
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name in found:
            folder = out / name
            runs = [pool.submit(simulate, folder / f"seed_{seed}", folder / "khn_biquad.spice", bias, seed, out)
                    for seed in SEEDS]
            results[name] = [run.result() for run in runs]
            relative = [spread([run[figure] for run in results[name]])[2] for figure in FIGURES]
            print(f"{name}: f0_lp {100 * relative[0]:.3f} %, f0_bp {100 * relative[1]:.3f} % sigma/mean", flush=True)

    # write report
    sizing = khn.load_sizing()
    command = f"python3 -m ennet.design.mismatch --build {args.build} --jobs {args.jobs}"
    Path(args.report).write_text(report(results, sizing, text, command, reports.commit(ROOT)))
    print(f"wrote {args.report}")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, reports.ReportError, OSError) as error:
        sys.exit(f"mismatch: {error}")
