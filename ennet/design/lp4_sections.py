# Sections of the fourth-order low-pass
import argparse
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice
from ..blocks import khn
from ..reports import ReportError, commit, limit_text, margin, read_limits

ROOT = Path(__file__).resolve().parents[2]
AC_BENCH = ROOT / "benches" / "ac.sp"
RESPONSE_BENCH = ROOT / "benches" / "lp4" / "response.sp"
LIMITS = ROOT / "signoff" / "lp4.limits.toml"
REPORT = ROOT / "doc" / "reports" / "lp4_sections.md"
EXTRACTED_REPORT = ROOT / "doc" / "reports" / "lp4_sections_extracted.md"

CORNERS = ("tt", "ss_hot", "ff_cold")
BIASES = ("lowest", "nominal", "highest")
SECTION_FIGURES = ("f0_lp_mhz", "f0_bp_mhz", "q_bp")
CASCADE_FIGURES = ("f3_mhz", "peak_db", "half_db")

# Butterworth pole Qs of the two sections, rounded as the sizing took them, high-Q first as in the cascade
SECTIONS = {"high_q": 1.3066, "low_q": 0.5412}
LABELS = {"high_q": "high-Q", "low_q": "low-Q"}

# cells of the sections in the layout and in the netlists
CELLS = {"high_q": "khn_lp4_s1", "low_q": "khn_lp4_s2"}

# rows of the specification that judge the cascade's figures at each bias
ROWS = {
    "lowest": {"f3_mhz": "tune_f3_low", "peak_db": "tune_peaking", "half_db": "tune_droop"},
    "nominal": {"f3_mhz": "f3", "peak_db": "peaking", "half_db": "droop"},
    "highest": {"f3_mhz": "tune_f3_high", "peak_db": "tune_peaking", "half_db": "tune_droop"},
}


class StudyError(RuntimeError):
    pass


def block_biases(sections):
    """The block's lowest, nominal and highest IBIAS in uA, and VCM in V, from its sections' sizings."""
    try:
        ibias, vcm, tune = khn.lp4_bias_values(sections)
    except (KeyError, ValueError) as error:
        raise StudyError(f"the sections' sizings give no bias: {error}") from None
    if not tune[0] < ibias < tune[-1]:
        raise StudyError(f"the tuning list {tune} does not rise around ibias = {ibias}")
    return {"lowest": tune[0], "nominal": ibias, "highest": tune[-1]}, vcm


def read_log(path, names):
    """The named figures of one run log, each printed once as a finite number."""
    try:
        return ngspice.read_log(path, names)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None


def read_rows(path):
    """The rows that judge the cascade, by name, each with a limit."""
    try:
        _, rows = read_limits(path)
    except ReportError as error:
        raise StudyError(str(error)) from None
    needed = {name for names in ROWS.values() for name in names.values()}
    for name in sorted(needed):
        if name not in rows or not ({"min", "max"} & set(rows[name])):
            raise StudyError(f"{path} has no row {name} with a limit")
    return rows


def q_error(q, target):
    """Q over its target, less one, in %."""
    if not (math.isfinite(q) and math.isfinite(target) and target > 0):
        raise StudyError(f"Q = {q} against a target of {target} has no error")
    return 100 * (q / target - 1)


def split(point):
    """Section 1's f0 of LP over section 2's, less one, in %."""
    try:
        first, second = point["high_q"]["f0_lp_mhz"], point["low_q"]["f0_lp_mhz"]
    except KeyError as error:
        raise StudyError(f"the point has no section figure {error.args[0]}") from None
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise StudyError(f"f0 of {first} and {second} MHz give no split")
    return 100 * (first / second - 1)


def judges(row, corner):
    return corner in row.get("corners", [corner])


def worst(points, badness):
    """The point with the greatest badness, the first of a tie."""
    points = list(points)
    if not points:
        raise StudyError("there is no point to pick the worst of")
    return max(points, key=badness)


def worst_q(points, section):
    """The point of a section's largest Q error, either sign."""
    return worst(points, lambda point: abs(q_error(point[section]["q_bp"], SECTIONS[section])))


def widest_split(points):
    """The point of the largest split between the sections' f0, either sign."""
    return worst(points, lambda point: abs(split(point)))


def worst_cascade(points, rows, bias, figure):
    """The point of least margin on the row that judges a cascade figure at one bias, with that margin."""
    row = rows[ROWS[bias][figure]]
    judged = [point for point in points if point["bias"] == bias and judges(row, point["corner"])]
    point = worst(judged, lambda point: -margin(row, point["cascade"][figure]))
    return point, margin(row, point["cascade"][figure])


def revision(root=ROOT):
    """The short commit, marked when the tree holds uncommitted changes."""
    try:
        return commit(root)
    except ReportError as error:
        raise StudyError(str(error)) from None


def write_netlists(folder, sizings):
    """Each section alone as khn_biquad with its own bias file, and the cascade, from the sections' sizings."""
    paths = {}
    for (section, sizing), source in zip(zip(SECTIONS, sizings), khn.LP4_SECTIONS):
        if source.stem != f"khn_lp4_{section}":
            raise StudyError(f"section {section} would be simulated from {source}")
        (folder / section).mkdir(parents=True)
        netlist, bias = folder / section / "khn_biquad.spice", folder / section / "khn_bias.spice"
        netlist.write_text(khn.khn_biquad(sizing, "khn_biquad"))
        bias.write_text(khn.bias(sizing, source))
        paths[section] = [bias, netlist]
    cascade = folder / "khn_lp4.spice"
    cascade.write_text(khn.khn_lp4(sizings))
    paths["cascade"] = [cascade]
    return paths


def section_wrapper(path, subckt, command):
    """A khn_biquad subcircuit that holds one section of the low-pass, so the biquad's ac bench can run it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {subckt} of the low-pass as khn_biquad, written by {command}\n"
                    ".subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP\n"
                    f"Xsection VDD VSS IBIAS VCM IN LP BP HP {subckt}\n"
                    ".ends khn_biquad\n")
    return path


def extracted_netlists(build):
    """Paths of each section extracted alone and of the extracted low-pass, under a build folder."""
    build = Path(build)
    paths = {section: build / "extracted" / f"{cell}.spice" for section, cell in CELLS.items()}
    paths["cascade"] = build / "signoff" / "lp4" / "netlists" / "khn_lp4.spice"
    return paths


def check_netlist(path, subckt):
    """Fail unless the file exists and defines the subcircuit."""
    path = Path(path)
    if not path.is_file():
        writer = ("signoff run signoff/lp4.toml --only drc,lvs,pex" if subckt == "khn_lp4" else
                  "signoff extract signoff/studies/lp4_sections.toml khn_lp4_s1 khn_lp4_s2")
        raise StudyError(f"no extracted netlist {path}: {writer} writes it")
    with path.open() as lines:
        if not any(line.split()[:2] == [".subckt", subckt] for line in lines):
            raise StudyError(f"{path} defines no subcircuit {subckt}")


def wrap_extracted(folder, netlists, command):
    """Includes of each extracted section wrapped as khn_biquad, and of the extracted cascade."""
    cells = {**CELLS, "cascade": "khn_lp4"}
    for what, cell in cells.items():
        check_netlist(netlists[what], cell)
    paths = {section: [Path(netlists[section]).resolve(),
                       section_wrapper(folder / section / "khn_biquad.spice", cell, command)]
             for section, cell in CELLS.items()}
    paths["cascade"] = [Path(netlists["cascade"]).resolve()]
    return paths


def run_point(folder, bench, includes, corner, ibias_ua, vcm, names):
    """One bench at one corner and IBIAS in its own folder, its figures read back from the run log."""
    name, process, temp, cap, vdd = corner
    ngspice.run(bench, folder, includes=includes, figures=names, vdd=vdd,
                params={"ibias": f"{ibias_ua:.6g}u", "vcm": f"{vcm:g}"},
                header=ngspice.corner(process, temp, cap))
    return read_log(folder / "ngspice.log", names)


def study(build, limits=LIMITS, jobs=2, extracted=None, command="ennet.design.lp4_sections"):
    """Both sections alone at half the block's IBIAS and the cascade at the block's, per corner and bias, on
    netlists written from the sizings or, given extracted_netlists(), on the extracted ones."""
    build = Path(build).resolve()
    sizings = khn.lp4_sizings()
    biases, vcm = block_biases(sizings)
    corners = {corner[0]: corner for corner in ngspice.corners(limits)}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise StudyError(f"{limits} has no corner {', '.join(missing)}")

    # write netlists or wrappers into a fresh folder
    work = build / ("lp4_sections_extracted" if extracted else "lp4_sections")
    shutil.rmtree(work, ignore_errors=True)
    if extracted:
        netlists = wrap_extracted(work / "netlists", extracted, command)
    else:
        netlists = write_netlists(work / "netlists", sizings)

    # The IBIAS pin feeds both sections' diodes, which are drawn alike, so each section runs at half.
    jobs_list = []
    for corner in CORNERS:
        for bias in BIASES:
            block = biases[bias]
            folder = work / corner / bias
            for section in SECTIONS:
                jobs_list.append((corner, bias, section, (folder / section, AC_BENCH, netlists[section],
                                                          corners[corner], block / 2, vcm, SECTION_FIGURES)))
            jobs_list.append((corner, bias, "cascade", (folder / "cascade", RESPONSE_BENCH, netlists["cascade"],
                                                        corners[corner], block, vcm, CASCADE_FIGURES)))

    # run every point
    points = {(corner, bias): {"corner": corner, "bias": bias, "ibias_ua": biases[bias]}
              for corner in CORNERS for bias in BIASES}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, *arguments) for *_, arguments in jobs_list]
        for count, ((corner, bias, what, _), future) in enumerate(zip(jobs_list, futures), start=1):
            values = future.result()
            points[corner, bias][what] = values
            shown = ", ".join(f"{name} {value:.4g}" for name, value in values.items())
            print(f"lp4_sections {count}/{len(jobs_list)} {corner} {bias} {what}: {shown}", flush=True)
    return list(points.values())


def cascade_cell(point, rows, figure, digits):
    value = point["cascade"][figure]
    row = rows[ROWS[point["bias"]][figure]]
    text = f"{value:.{digits}f}"
    if judges(row, point["corner"]) and margin(row, value) < 0:
        text += " (miss)"
    return text


SCHEMATIC_METHOD = (
    "Each section was rendered alone as `khn_biquad` from its sizing and run on the biquad's `ac` bench at half "
    "the block's IBIAS, because the block's IBIAS pin feeds both sections' bias diodes, which are drawn alike. "
    "The whole `khn_lp4` was run on its `response` bench at the block's IBIAS. The biases are the lowest and "
    "highest points of the block's tuning list and its nominal IBIAS. Each corner takes its process, "
    "temperature and MIM corner from the low-pass's limits, and every run used the kit's models on the "
    "schematic with no mismatch. The design review asks for these figures (Reading of the fourth-order "
    "low-pass, finding L4).")


def extracted_method(netlists):
    return (
        "Each section was drawn as a cell of its own and extracted alone with R and C by `signoff extract "
        "signoff/studies/lp4_sections.toml khn_lp4_s1 khn_lp4_s2`. Each extracted section was wrapped as "
        "`khn_biquad` and run on the biquad's `ac` bench at half the block's IBIAS, because the block's IBIAS pin "
        "feeds both sections' bias diodes, which are drawn alike. The whole low-pass, extracted with R and C by "
        "the `pex` step of `signoff run signoff/lp4.toml`, was run on its `response` bench at the block's IBIAS. "
        "The biases are the lowest and highest points of the block's tuning list and its nominal IBIAS. Each "
        "corner takes its process, temperature and MIM corner from the low-pass's limits, and every run used "
        "the kit's models with no mismatch. The design review asks for these figures (Reading of the "
        "fourth-order low-pass, finding L4).",
        "",
        "| netlist | cell | extracted by |",
        "|---|---|---|",
        f"| `{netlists['high_q']}` | `khn_lp4_s1`, high-Q section | `signoff extract` |",
        f"| `{netlists['low_q']}` | `khn_lp4_s2`, low-Q section | `signoff extract` |",
        f"| `{netlists['cascade']}` | `khn_lp4`, the whole low-pass | `signoff run`, step `pex` |",
    )


def report(points, rows, command, commit, netlists=None):
    """The study's report, on the schematic or, given the extracted netlists by section, on those."""
    target_f3 = rows["f3"]
    title = "# Sections of the fourth-order low-pass over the tuning list"
    method = (SCHEMATIC_METHOD,) if netlists is None else extracted_method(netlists)
    lines = [title, ""] if netlists is None else [
        f"{title}, extracted", "",
        f"This report was written by `{command}` at commit {commit}, from the extracted netlists named below.", ""]
    lines += [
        "The low-pass `khn_lp4` cascades a high-Q KHN section (Q 1.3066, gm2/gm1 = 2) and a low-Q section "
        "(Q 0.5412, gm2/gm1 = 4). Both sections of a fourth-order Butterworth response share the pole radius, so "
        "the f0 of each section should equal the cascade's f3. The cascade's f3 moves by about 0.6 times each "
        "section's Q error, and the peaking and the droop depend on both Qs.",
        "",
        *method,
        "",
        "## Targets",
        "",
        "| figure | lowest bias | nominal bias | highest bias |",
        "|---|---|---|---|",
        f"| section f0 and cascade f3 (MHz) | {limit_text(rows['tune_f3_low'])} | {limit_text(target_f3)} "
        f"(tt only) | {limit_text(rows['tune_f3_high'])} |",
        f"| peaking (dB) | {limit_text(rows['tune_peaking'])} | {limit_text(rows['peaking'])} | "
        f"{limit_text(rows['tune_peaking'])} |",
        f"| droop at f3/2 (dB) | {limit_text(rows['tune_droop'])} | {limit_text(rows['droop'])} | "
        f"{limit_text(rows['tune_droop'])} |",
        "",
        "The Q error is the measured Q (`q_bp`) over the section's target, less one. A cascade figure outside "
        "the row that judges it at its corner is marked as a miss.",
        "",
        "## Results",
        "",
        "| corner | bias | IBIAS block / section (uA) | high-Q f0 LP / BP (MHz) | high-Q Q (error) | "
        "low-Q f0 LP / BP (MHz) | low-Q Q (error) | f3 (MHz) | peaking (dB) | droop (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        cells = [point["corner"], point["bias"], f"{point['ibias_ua']:.4g} / {point['ibias_ua'] / 2:.4g}"]
        for section, target in SECTIONS.items():
            values = point[section]
            cells.append(f"{values['f0_lp_mhz']:.4f} / {values['f0_bp_mhz']:.4f}")
            cells.append(f"{values['q_bp']:.4f} ({q_error(values['q_bp'], target):+.1f} %)")
        cells += [cascade_cell(point, rows, "f3_mhz", 4), cascade_cell(point, rows, "peak_db", 3),
                  cascade_cell(point, rows, "half_db", 3)]
        lines.append(f"| {' | '.join(cells)} |")

    # split of the sections' f0 on the extracted netlists
    if netlists is not None:
        lines += ["", "## Split of the sections' f0", "",
                  "The split is the f0 of LP of section 1 (high-Q) over that of section 2 (low-Q), less one. Both "
                  "sections of the Butterworth response should share one f0, so a split takes the cascade's two "
                  "pole pairs off one radius.", "",
                  "| corner | bias | high-Q f0 LP (MHz) | low-Q f0 LP (MHz) | split |", "|---|---|---|---|---|"]
        for point in points:
            lines.append(f"| {point['corner']} | {point['bias']} | {point['high_q']['f0_lp_mhz']:.4f} | "
                         f"{point['low_q']['f0_lp_mhz']:.4f} | {split(point):+.2f} % |")
        point = widest_split(points)
        lines += ["", f"The largest split is {split(point):+.2f} %, at {point['corner']} and the {point['bias']} "
                  "bias."]

    # name the worst points
    lines += ["", "## Worst points", ""]
    for section, target in SECTIONS.items():
        point = worst_q(points, section)
        lines.append(f"The {LABELS[section]} section's largest Q error is "
                     f"{q_error(point[section]['q_bp'], target):+.1f} % (Q = {point[section]['q_bp']:.4f}), "
                     f"at {point['corner']} and the {point['bias']} bias.")
    lines += ["", "The least margin of each row over the corners that it judges is given below. A negative margin "
              "is a miss.", "", "| row | bias | corner | value | margin |", "|---|---|---|---|---|"]
    for bias in BIASES:
        for figure, name in ROWS[bias].items():
            point, least = worst_cascade(points, rows, bias, figure)
            unit = rows[name].get("unit", "")
            lines.append(f"| {name} | {bias} | {point['corner']} | {point['cascade'][figure]:.4g} {unit} | "
                         f"{least:+.3g} {unit} |")
    if netlists is None:
        lines += ["", f"This report was written by `{command}` at commit {commit}. You can run the same command "
                  "again after `make build`. Its runs are kept under `lp4_sections` in the build folder.", ""]
    else:
        lines += ["", "You can run the same command again after `make build` and both extractions. Its runs are "
                  "kept under `lp4_sections_extracted` in the build folder.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q and f0 of the low-pass's sections and f3 of the cascade "
                                                 "at the ends of the tuning list")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--report")
    parser.add_argument("--extracted", action="store_true",
                        help="run the sections extracted alone and the extracted low-pass under the build folder")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    command = f"python3 -m ennet.design.lp4_sections --build {args.build} --jobs {args.jobs}"
    if args.extracted:
        command += " --extracted"
    if args.report is None:
        args.report = str(EXTRACTED_REPORT if args.extracted else REPORT)
    netlists = extracted_netlists(args.build) if args.extracted else None

    try:
        commit = revision()
        rows = read_rows(args.limits)
        points = study(args.build, args.limits, args.jobs, netlists, command)
        text = report(points, rows, command, commit, netlists)
    except (StudyError, ngspice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"LP4 SECTIONS FAIL: {error}", flush=True)
        return 1
    Path(args.report).write_text(text)
    print(f"lp4_sections: wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
