# Datasheet of the biquad and the fourth-order low-pass
import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

from .blocks import khn
from .reports import ReportError, limit_text, read_limits, read_values

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"

# figures may differ by this much between the committed datasheet and a new one
TOLERANCE = 0.01
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w.])")

PINS = [
    ("VDD", "supply", "1.2 V"),
    ("VSS", "supply", "ground, the only net that taps the substrate"),
    ("IBIAS", "input", "bias current sunk into the block, which sets f0"),
    ("VCM", "input", "reference voltage of the gm2 stage and of terminal n. Every figure here is with VCM from an "
                     "ideal, noiseless source. VCM is gm1's N input, so its noise adds to the LP noise as gm1's input "
                     "noise, and an output returned into VCM needs a source of near-zero impedance up to 4·f0"),
    ("IN", "input", "signal current into node p"),
    ("LP", "output", "low-pass current, positive out of the pin; the load holds the pin near VCM"),
    ("BP", "output", "band-pass current, positive out of the pin; the load holds the pin near VCM"),
    ("HP", "output", "high-pass current, the bottom plate of C1; the load holds the pin at VSS"),
]

LP4_LIMITS = ROOT / "signoff" / "lp4.limits.toml"
LP4_PINS = [
    ("VDD", "supply", "1.2 V"),
    ("VSS", "supply", "ground, the only net that taps the substrate"),
    ("IBIAS", "input", "bias current sunk into the block and shared by the two sections, which sets f3"),
    ("VCM", "input", "reference voltage of both sections, which also takes both BP currents, of the signal's size. "
                     "Drive it from a source of near-zero impedance and noise up to 4·f3, as every figure here "
                     "assumes"),
    ("IN", "input", "signal current into node p of the high-Q section"),
    ("LP", "output", "low-pass current of the low-Q section, positive out of the pin; the load holds the pin near VCM"),
]

# condition of both blocks' THD rows
THD_CONDITION = ("5 uA peak at 100 kHz and the nominal IBIAS ({ibias:g} uA). The input for 1 % THD falls with "
                 "IBIAS.")

# corners of the level study, signoff/studies/lp4_level.toml
LEVEL_CORNERS = ("tt", "ss_hot", "ff_cold")
LEVEL = re.compile(r"in_max_ua\s*=\s*(\S+)")


class DatasheetError(ValueError):
    pass


def read_columns(path, count):
    """Columns of a wrdata file: frequency and one value for each vector."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no curve file {path}")
    frequency, values = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2 * count:
            raise DatasheetError(f"{path} line {number} has {len(words)} columns, not {2 * count}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path} line {number} is not numbers") from None
        frequency.append(numbers[0])
        for index in range(count):
            values[index].append(numbers[2 * index + 1])
    if not frequency:
        raise DatasheetError(f"{path} is empty")
    return frequency, values


def tune_logs(spec, corners, names):
    """The named figures at every point of the tuning list, by corner, from the tune bench's logs: for each
    corner a list of nine tuples, one figure of each name at each point (NAME_1 to NAME_9)."""
    pattern = re.compile(rf"({'|'.join(names)})_\d")
    found = {}
    for corner in corners:
        log = Path(spec) / "tune" / corner / "run.log"
        if not log.is_file():
            raise DatasheetError(f"no tune log {log}")
        values = {}
        for line in log.read_text().splitlines():
            key, _, number = line.partition("=")
            if pattern.fullmatch(key.strip()):
                values[key.strip()] = float(number.split()[0])
        try:
            found[corner] = [tuple(values[f"{name}_{k}"] for name in names) for k in range(1, 10)]
        except KeyError as error:
            raise DatasheetError(f"{log} does not print {error}") from None
    return found


def tune_points(spec, corners):
    """f0 of BP and Q at every point of the biquad's tuning list, by corner."""
    return tune_logs(spec, corners, ["f0_bp", "q"])


def lp4_tune_points(spec, corners):
    """f3 in MHz at every point of the low-pass's tuning list, by corner."""
    return {corner: [f3 for f3, in points] for corner, points in tune_logs(spec, corners, ["f3"]).items()}


def level_points(folder, corners=LEVEL_CORNERS):
    """The largest input at 0.8 MHz for 1 % LP THD, in uA peak, by corner, from the level study's logs."""
    found = {}
    for corner in corners:
        log = Path(folder) / "thd_level" / corner / "run.log"
        if not log.is_file():
            raise DatasheetError(f"no level log {log}")
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
        errors = [line for line in lines if line.lower().startswith("error")]
        if errors:
            raise DatasheetError(f"{log}: {errors[0]}")
        printed = [match.group(1) for match in map(LEVEL.fullmatch, lines) if match]
        if len(printed) != 1:
            raise DatasheetError(f"{log} prints in_max_ua {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise DatasheetError(f"{log}: in_max_ua = {printed[0]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{log}: in_max_ua = {printed[0]} is not a positive current")
        found[corner] = value
    return found


def least_level(levels):
    """The corner with the smallest input for 1 % THD, and that input."""
    corner = min(levels, key=levels.get)
    return corner, levels[corner]


def row_range(entries):
    values = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where == "tt"]
    return min(values), (typical[0] if typical else None), max(values)


def pin_table(pins):
    return ["| pin | direction | description |", "|---|---|---|"] + [
        f"| {pin} | {direction} | {about} |" for pin, direction, about in pins]


def spec_table(rows, values, undrawn=(), conditions=None):
    """The specification's rows as min, typical and max of a run's values, each with its condition where
    conditions names one. A row named in undrawn, a figure of a layout that the run did not read, may have no
    value and is marked so."""
    conditions = conditions or {}
    lines = ["| row | condition | limit | unit | minimum | typical | maximum |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        head = (f"| {name}{' (stretch)' if row.get('stretch') else ''} | {conditions.get(name, '')} | "
                f"{limit_text(row)} | {row.get('unit', '')} |")
        if name not in values and name in undrawn:
            lines.append(f"{head} not in this run | | |")
            continue
        if name not in values:
            raise DatasheetError(f"the run has no value for the row {name}")
        low, typical, high = row_range(values[name])
        cells = [f"{value:.4g}" if value is not None else "" for value in (low, typical, high)]
        lines.append(f"{head} " + " | ".join(cells) + " |")
    return lines


def text(report, values, limits, tune, run):
    corners, rows = read_limits(limits)
    sizing = khn.load_sizing()
    bias = sizing["bias"]
    figures = report["figures"]
    lines = [
        "# KHN biquad and fourth-order low-pass datasheet",
        "",
        "The biquad is a current-mode KHN filter from one VDTA and two grounded MIM capacitors on IHP SG13G2, "
        "with low-pass, band-pass and high-pass current outputs. Its pole frequency follows the bias current. "
        "This datasheet is generated by `python3 -m ennet.datasheet` from the sign-off runs named at its end. "
        "Every figure of the biquad is from the netlist extracted from its layout, and the fourth-order low-pass "
        "has its own section.",
        "",
        "## Pins",
        "",
    ]
    lines += pin_table(PINS)
    lines += [
        "",
        "## Operating conditions",
        "",
        "| quantity | value |",
        "|---|---|",
        "| supply | 1.2 V |",
        "| temperature | -20 to 85 C |",
        f"| IBIAS at f0 = 1 MHz (tt, 27 C) | {bias['ibias_ua']:g} uA |",
        f"| IBIAS over the tuning range | {bias['tune_ua'][0]:g} to {bias['tune_ua'][-1]:g} uA |",
        f"| VCM | {bias['vcm_v']:g} V |",
        "",
        "## Specification",
        "",
        "Minimum and maximum are over the 11 corners (mismatch rows over 40 samples at tt), and typical is tt at 27 C.",
        "",
    ]
    lines += spec_table(rows, values, conditions={"lp_thd": THD_CONDITION.format(ibias=bias["ibias_ua"])})

    samples = [value for _, value, _ in values["q_bp_mismatch"]]
    lines += [
        "",
        f"Over 40 mismatch samples at tt, Q has a mean of {statistics.mean(samples):.4g} and a sigma of "
        f"{statistics.stdev(samples):.3g}, and f0 of BP a sigma over mean of {100 * values['f0_spread'][0][1]:.3g} %.",
        "",
        "## Area and supply",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| area | {figures['khn_biquad.area_um2']:.0f} um2 |",
        f"| VDTA area | {figures['vdta.area_um2']:.0f} um2 |",
        f"| wiring capacitance | {figures['khn_biquad.wiring_fF']:.0f} fF |",
        f"| supply current at 1 MHz, typical | {row_range(values['idd'])[1]:.4g} uA |",
        f"| supply current at 1 MHz, maximum | {row_range(values['idd'])[2]:.4g} uA |",
        "",
        "## f0 against IBIAS",
        "",
        "f0 of BP in MHz at each point of the tuning list, and Q, at every corner.",
        "",
        "| IBIAS (uA) | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for index, current in enumerate(bias["tune_ua"]):
        lines.append(f"| {current:g} | " + " | ".join(f"{tune[c][index][0]:.4g}" for c in corners) + " |")
    lines += ["", "| IBIAS (uA) | " + " | ".join(f"Q {c}" for c in corners) + " |", "|---|" + "---|" * len(corners)]
    for index, current in enumerate(bias["tune_ua"]):
        lines.append(f"| {current:g} | " + " | ".join(f"{tune[c][index][1]:.3g}" for c in corners) + " |")
    lines += [
        "",
        "## Plots",
        "",
        "![LP, BP and HP at tt](datasheet/response.svg)",
        "",
        "![f0 and Q against IBIAS](datasheet/tuning.svg)",
        "",
        "![LP noise density at tt](datasheet/noise.svg)",
        "",
        "## Verdict",
        "",
        f"The biquad's sign-off run gave {report['verdict']}.",
        "",
        f"Run: {run}",
    ]
    return "\n".join(lines) + "\n"


def lp4_text(report, values, limits, levels, tune, run):
    """The low-pass's section: its rows from its sign-off run, its f3 along the tuning list, and the largest
    input near f3 from the level study on its schematic."""
    corners, rows = read_limits(limits)
    ibias, vcm, currents = khn.lp4_bias_values(khn.lp4_sizings())
    corner, least = least_level(levels)

    # A run of the schematic has no value for the layout's own figures, such as its area.
    schematic = all(netlist == "schematic" for entries in values.values() for _, _, netlist in entries)
    undrawn = {name for name, row in rows.items() if row["figure"].startswith("khn_lp4.")} if schematic else set()
    source = ("Its sign-off in CI is of its schematic, so every figure of this section is from its schematic "
              "netlist; `doc/reports/lp4_extracted.md` gives its figures after R-C extraction, run by hand."
              if schematic else "Every figure of this section but the largest input near f3 is from the "
              "netlist extracted from its layout.")
    lines = [
        "",
        "## Fourth-order low-pass",
        "",
        "`khn_lp4` is a fourth-order Butterworth low-pass from two biquad sections, the high-Q section first, "
        f"the LP current of the first flowing into IN of the second. {source}",
        "",
    ]
    lines += pin_table(LP4_PINS)
    lines += [
        "",
        "| quantity | value |",
        "|---|---|",
        f"| IBIAS at f3 = 1 MHz (tt, 27 C) | {ibias:g} uA |",
        f"| IBIAS over the tuning range | {currents[0]:g} to {currents[-1]:g} uA |",
        f"| VCM | {vcm:g} V |",
        "",
        "Minimum and maximum are over the 11 corners (mismatch rows over 40 samples at tt), and typical is tt at 27 C.",
        "",
    ]
    lines += spec_table(rows, values, undrawn, {"lp_thd": THD_CONDITION.format(ibias=ibias)})
    lines += [
        "",
        "### f3 against IBIAS",
        "",
        "f3 in MHz at each point of the tuning list, at every corner.",
        "",
        "| IBIAS (uA) | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for index, current in enumerate(currents):
        lines.append(f"| {current:g} | " + " | ".join(f"{tune[c][index]:.4g}" for c in corners) + " |")
    lines += [
        "",
        "![LP of the low-pass at tt](datasheet/lp4_response.svg)",
        "",
        "![f3 of the low-pass against IBIAS](datasheet/lp4_tuning.svg)",
        "",
        "### Largest input near f3",
        "",
        "The high-Q section peaks near 0.8·f3, so the low-pass takes less input there than at the 100 kHz "
        "of the THD row. The table gives the peak input current of a tone at 0.8 MHz at which LP THD reaches 1 %, "
        "at the nominal IBIAS on the schematic.",
        "",
        "| corner | input for 1 % THD at 0.8 MHz (uA peak) |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value:.3g} |" for name, value in levels.items()]
    lines += [
        "",
        f"The least is {least:.3g} uA at {corner}: keep the input near f3 under it.",
        "",
        f"The low-pass's sign-off run gave {report['verdict']}: its rows are met on the schematic and stay "
        "pending until its sign-off after extraction runs in CI and meets them."
        if schematic and report["verdict"] == "OPEN" else f"The low-pass's sign-off run gave {report['verdict']}.",
        "",
        f"Run: {run}",
    ]
    return "\n".join(lines) + "\n"


def plotting(folder):
    """matplotlib's pyplot, set to write SVG with a fixed hash salt so the plots repeat, and the plots' folder."""
    import matplotlib
    matplotlib.use("svg")
    import matplotlib.pyplot as plt
    plt.rcParams["svg.hashsalt"] = "ennet"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return plt, folder


def lp4_plots(folder, curve, tune, run):
    """The low-pass's response at tt and its f3 against IBIAS, each with a comment that names its run."""
    plt, folder = plotting(folder)

    frequency, (lp,) = curve
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogx(frequency, lp, label="LP")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-80, 5), title="Low-pass at tt")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, folder / "lp4_response.svg", run)

    currents = khn.lp4_bias_values(khn.lp4_sizings())[2]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, points in tune.items():
        axes.loglog(currents, points, marker="o", markersize=3, label=corner)
    axes.set(xlabel="IBIAS (uA)", ylabel="f3 (MHz)", title="f3 of the low-pass")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, folder / "lp4_tuning.svg", run)
    plt.close("all")


def plots(folder, curves, tune, run):
    """The three SVG plots, each with a comment that names its generator and run."""
    plt, folder = plotting(folder)

    frequency, (lp, bp, hp) = curves["ac"]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for values, label in ((lp, "LP"), (bp, "BP"), (hp, "HP")):
        axes.semilogx(frequency, values, label=label)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-60, 5), title="Responses at tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, folder / "response.svg", run)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    currents = khn.load_sizing()["bias"]["tune_ua"]
    for corner, points in tune.items():
        left.loglog(currents, [f0 for f0, _ in points], marker="o", markersize=3, label=corner)
        right.semilogx(currents, [q for _, q in points], marker="o", markersize=3, label=corner)
    left.set(xlabel="IBIAS (uA)", ylabel="f0 of BP (MHz)", title="f0")
    right.set(xlabel="IBIAS (uA)", ylabel="Q", title="Q")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    save(figure, folder / "tuning.svg", run)

    frequency, (density,) = curves["noise"]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.loglog(frequency, density)
    axes.set(xlabel="frequency (Hz)", ylabel="LP noise (pA/rtHz)", title="LP noise density at tt")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, folder / "noise.svg", run)
    plt.close("all")


def save(figure, path, run):
    import matplotlib.pyplot as plt
    figure.savefig(path, format="svg", metadata={"Date": None})
    plt.close(figure)
    body = path.read_text()
    head, _, rest = body.partition("\n")
    path.write_text(f"{head}\n<!-- generated by python3 -m ennet.datasheet from {run} -->\n{rest}")


def numbers(markdown):
    """Every figure of a datasheet, in order, less the run line."""
    found = []
    for line in markdown.splitlines():
        if line.startswith("Run:") or line.startswith("!["):
            continue
        found += [float(word) for word in NUMBER.findall(line)]
    return found


def compare(committed, new, tolerance=TOLERANCE):
    """Every pair of figures that differ by more than the tolerance, or a message if they cannot pair."""
    old, fresh = numbers(committed), numbers(new)
    if len(old) != len(fresh):
        return [f"the committed datasheet has {len(old)} figures and the new one {len(fresh)}"]
    misses = []
    for index, (first, second) in enumerate(zip(old, fresh)):
        scale = max(abs(first), abs(second))
        if scale and abs(first - second) > tolerance * scale:
            misses.append(f"figure {index + 1}: {first:g} committed, {second:g} new")
    return misses


def describe_run(report_path, config="signoff/khn.toml"):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    commit = commit.stdout.strip() or "an unknown commit"
    cores = len(os.sched_getaffinity(0))
    stamp = Path(report_path).stat().st_mtime
    import datetime
    day = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"signoff run {config} at {commit}, {day}, on {cores} cores"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet of the biquad and the low-pass from the last "
                                                 "sign-off runs and the low-pass's level study")
    parser.add_argument("--build", default="build")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "khn.limits.toml"))
    parser.add_argument("--lp4-limits", default=str(LP4_LIMITS))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--plots", default=str(PLOTS))
    parser.add_argument("--check", action="store_true",
                        help="write into build/datasheet/ and compare with the committed datasheet")
    parser.add_argument("--run", help="words that name the biquad's sign-off run, where it ran on other cores than "
                                      "this command or on a tree that is not yet a commit")
    parser.add_argument("--lp4-run", help="words that name the low-pass's sign-off run and level study, as --run")
    args = parser.parse_args(argv)
    build = Path(args.build)
    output, folder = Path(args.output), Path(args.plots)
    if args.check:
        output, folder = build / "datasheet" / "datasheet.md", build / "datasheet" / "datasheet"
    try:
        report_path = build / "signoff" / "khn" / "report.json"
        report = json.loads(report_path.read_text())
        values = read_values(build / "signoff" / "khn" / "spec" / "values.csv")
        corners, _ = read_limits(args.limits)
        tune = tune_points(build / "signoff" / "khn" / "spec", corners)
        curves = {"ac": read_columns(build / "signoff" / "khn.sim.ac" / "spec" / "ac" / "tt" / "khn_ac.txt", 3),
                  "noise": read_columns(build / "signoff" / "khn.sim.noise" / "spec" / "noise" / "tt" / "khn_noise.txt", 1)}
        run = args.run or describe_run(report_path)
        markdown = text(report, values, args.limits, tune, run)
        lp4_path = build / "signoff" / "lp4" / "report.json"
        lp4_report = json.loads(lp4_path.read_text())
        lp4_values = read_values(build / "signoff" / "lp4" / "spec" / "values.csv")
        lp4_corners, _ = read_limits(args.lp4_limits)
        lp4_tune = lp4_tune_points(build / "signoff" / "lp4" / "spec", lp4_corners)
        lp4_curve = read_columns(build / "signoff" / "lp4.sim.response" / "spec" / "response" / "tt"
                                 / "lp4_response.txt", 1)
        levels = level_points(build / "signoff" / "lp4_level.sim.thd_level" / "spec")
        lp4_run = args.lp4_run or (describe_run(lp4_path, "signoff/lp4.toml")
                                   + ", and signoff sim signoff/studies/lp4_level.toml thd_level --schematic")
        markdown += lp4_text(lp4_report, lp4_values, args.lp4_limits, levels, lp4_tune, lp4_run)
        lp4_plots(folder, lp4_curve, lp4_tune, lp4_run + ", and signoff sim signoff/lp4.toml response --corner tt")
        plots(folder, curves, tune, run + ", and signoff sim signoff/khn.toml ac and noise --corner tt")
    except (OSError, KeyError, ValueError, json.JSONDecodeError, DatasheetError, ReportError) as error:
        print(f"datasheet: {error}", flush=True)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(markdown)
    print(f"datasheet: wrote {output} and the plots in {folder}", flush=True)
    if not args.check:
        return 0
    committed = Path(args.output)
    if not committed.is_file():
        print(f"datasheet: no committed datasheet {committed}", flush=True)
        return 1
    misses = compare(committed.read_text(), markdown)
    for miss in misses:
        print(f"datasheet: {miss}", flush=True)
    print(f"DATASHEET {'FAIL' if misses else 'PASS'}: the new datasheet against {committed}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
