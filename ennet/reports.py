# Sign-off figure reports
import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from .kit import MIM_AREA_F_UM2, MIM_EDGE_F_UM

ROOT = Path(__file__).resolve().parents[1]


class ReportError(ValueError):
    pass


def read_limits(path):
    """Corners and rows of a limits file, rows by name."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        corners = [corner["name"] for corner in limits["corner"]]
        rows = {row["name"]: row for row in limits["spec"]}
    except FileNotFoundError:
        raise
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a limits file: {error}") from None
    return corners, rows


def read_values(path):
    """Every value of a values.csv, as {row: [(where, value, netlist)]}."""
    path = Path(path)
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    header = lines[0] if lines else []
    if not {"row", "where", "value", "netlist"} <= set(header):
        raise ReportError(f"{path} lacks the columns row, where, value and netlist")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise ReportError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        record = dict(zip(header, fields))
        try:
            value = float(record["value"])
        except ValueError:
            raise ReportError(f"{path} line {number}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path} line {number}: {value} is not finite")
        values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        raise ReportError(f"{path} holds no values")
    return values


def read_extracted(path):
    """Every value of a values.csv, which must all come from the extracted netlist."""
    values = read_values(path)
    if any(netlist != "layout" for entries in values.values() for _, _, netlist in entries):
        raise ReportError(f"{path} holds figures that are not from the extracted netlist")
    return values


def commit(root=ROOT):
    """The short commit of the tree, marked dirty if the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"no commit for {root}: {error}") from None
    return f"{head} (dirty)" if changes else head


def margin(row, value):
    """Distance of a value inside its nearer limit, negative outside, in the row's unit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ReportError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, entries):
    """The entry with the least margin, and that margin."""
    return min(((margin(row, value), where, value) for where, value, _ in entries), key=lambda item: item[0])


def bench_figures(spec, bench, names, corners):
    """Figures that a bench prints beside its rows, read from each corner's run log."""
    figures = {}
    for corner in corners:
        log = Path(spec) / bench / corner / "run.log"
        found = {}
        for line in log.read_text().splitlines():
            key, _, number = line.partition("=")
            if key.strip() in names and number.strip():
                try:
                    value = float(number.split()[0])
                except ValueError:
                    raise ReportError(f"{log}: '{line}' is not a figure") from None
                if not math.isfinite(value):
                    raise ReportError(f"{log}: '{line}' is not finite")
                found[key.strip()] = value
        lost = [name for name in names if name not in found]
        if lost:
            raise ReportError(f"{log} does not print {', '.join(lost)}")
        figures[corner] = found
    return figures


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def corner_table(corners, names, values):
    """Lines of a table with one column a row, one line a corner."""
    lines = ["| corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for corner in corners:
        cells = []
        for name in names:
            found = [value for where, value, _ in values[name] if where == corner]
            cells.append(f"{found[0]:.4g}" if found else "")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


# figures that the benches print beside the rows
EXTRA = [("ac", ["f0_split_pct", "peak_above_5mhz_db"]), ("thd", ["lp_hd2_pct", "lp_hd3_pct"]),
         ("tune", ["f0_split_top_pct", "s_f0_ib"]), ("supply", ["lp_dc_ua"])]


def printed_table(values_path, corners, title, extra=EXTRA):
    """Lines of a table of the figures printed beside the rows, read from each corner's run log."""
    spec = Path(values_path).parent
    printed = {bench: bench_figures(spec, bench, names, [c for c in corners if (spec / bench / c).is_dir()])
               for bench, names in extra if (spec / bench).is_dir()}
    if not printed:
        return []
    columns = [(bench, name) for bench, names in extra if bench in printed for name in names]
    lines = ["", title, "", "| corner | " + " | ".join(f"{bench}.{name}" for bench, name in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner in corners:
        cells = [f"{printed[bench][corner][name]:.4g}" if corner in printed[bench] else ""
                 for bench, name in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def schematic(values_path, limits_path, run, ibias_ua=None, title="Biquad on the schematic", extra=EXTRA):
    """Markdown of every binding figure at every corner, with the binding corner and margin of each row."""
    corners, rows = read_limits(limits_path)
    values = read_values(values_path)
    binding = [name for name, row in rows.items() if not row.get("stretch")]
    missing = [name for name in binding if name not in values]
    if missing:
        raise ReportError(f"{values_path} has no value for the rows {', '.join(missing)}")

    # one column a row measured at every corner
    per_corner = [name for name in binding if "samples" not in rows[name]]
    lines = [
        f"# {title}",
        "",
        f"This report is written by `python3 -m ennet.reports` from `{Path(values_path).as_posix()}`, "
        f"the figures of {run}. Every figure is from the schematic netlist, before any layout.",
        "",
    ]
    lines += corner_table(corners, per_corner, values)

    lines += [
        "",
        "| row | limit | unit | worst | where | margin | margin of the limit |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in binding:
        row = rows[name]
        least, where, value = worst(row, values[name])
        nearer = [limit for key, limit in (("min", row.get("min")), ("max", row.get("max")))
                  if limit is not None and abs(margin({key: limit, "name": name}, value) - least) < 1e-12]
        scale = abs(nearer[0])
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {value:.4g} | {where} | "
                     f"{least:.3g} | {100 * least / scale:.1f} % |")

    # stretch rows
    stretch = [name for name, row in rows.items() if row.get("stretch") and name in values]
    if stretch:
        lines += ["", "Stretch rows, printed only:", ""]
        for name in stretch:
            least, where, value = worst(rows[name], values[name])
            lines.append(f"- {name}: {value:.4g} {rows[name].get('unit', '')} at {where} "
                         f"({limit_text(rows[name])})")

    lines += printed_table(values_path, corners, "Figures the benches print beside the rows:", extra)

    # supply against the hand count
    if ibias_ua is not None and "idd" in values:
        hand = 10.5 * ibias_ua
        typical = [value for where, value, _ in values["idd"] if where == "tt"]
        if not typical:
            raise ReportError(f"{values_path} has no supply current at tt")
        lines += ["", f"The supply current at tt is {typical[0]:.2f} uA against the hand count "
                  f"3.5·It1 + 3·It2 + IBIAS = 10.5·IBIAS = {hand:.2f} uA at IBIAS = {ibias_ua:g} uA, "
                  f"{100 * (typical[0] / hand - 1):+.1f} %."]
    return "\n".join(lines) + "\n"


def worst_of(rows, values, name, source):
    if name not in values:
        raise ReportError(f"{source} has no value for the row {name}")
    return worst(rows[name], values[name])


def extracted(values_path, schematic_paths, limits_path, run, figures, netlist, nodes, steps=None, goals=False,
              title="Biquad after extraction", extra=EXTRA):
    """Markdown of an extracted block's rows at every corner beside the schematic's. nodes lists the
    high-impedance nets as (net, label, capacitor in pF) whose parasitic capacitance the report sets
    against their capacitors."""
    corners, rows = read_limits(limits_path)
    values = read_extracted(values_path)
    reference = {}
    for path in schematic_paths:
        for name, entries in read_values(path).items():
            reference.setdefault(name, []).extend(entries)
    binding = [name for name, row in rows.items() if not row.get("stretch")]
    per_corner = [name for name in binding if "samples" not in rows[name]]
    for name in binding:
        worst_of(rows, values, name, values_path)
        worst_of(rows, reference, name, "the schematic values")

    lines = [
        f"# {title}",
        "",
        f"This report is written by `python3 -m ennet.reports` from `{Path(values_path).as_posix()}`, "
        f"the figures of {run}. Every figure is from the netlist that Magic extracts from the layout with "
        "wire resistance and capacitance, and the schematic figures beside them come from `signoff sim "
        "--schematic` on the same sizing.",
        "",
    ]
    lines += corner_table(corners, per_corner, values)

    # each row's worst beside the schematic's
    lines += [
        "",
        "| row | limit | unit | worst extracted | where | margin | worst on the schematic | where | change |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in binding:
        row = rows[name]
        least, where, value = worst_of(rows, values, name, values_path)
        _, reference_where, reference_value = worst_of(rows, reference, name, "the schematic values")
        change = 100 * (value / reference_value - 1) if reference_value else float("nan")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {value:.4g} | {where} | "
                     f"{least:.3g} | {reference_value:.4g} | {reference_where} | {change:+.2f} % |")

    stretch = [name for name, row in rows.items() if row.get("stretch") and name in values]
    if stretch:
        lines += ["", "Stretch rows, printed only:", ""]
        for name in stretch:
            least, where, value = worst(rows[name], values[name])
            state = "met" if least >= 0 else "missed"
            lines.append(f"- {name}: {value:.4g} {rows[name].get('unit', '')} at {where} "
                         f"({limit_text(rows[name])}, {state})")

    lines += printed_table(values_path, corners, "Figures the benches print beside the rows, extracted:", extra)
    if goals:
        lines += goal_lines(values_path, values, rows)
    if steps:
        lines += step_lines(steps[0], rows, steps[1])

    # parasitics of the high-impedance nodes against the budget
    from .design.vdta_read import node_capacitance
    found = node_capacitance(Path(netlist).read_text(), [net for net, _, _ in nodes])
    lines += ["", "| node | extracted capacitance (fF) | capacitor (pF) | share | budget |", "|---|---|---|---|---|"]
    for net, label, cap in nodes:
        share = found[net] / (cap * 1000)
        lines.append(f"| {label} | {found[net]:.1f} | {cap:.2f} | {100 * share:.2f} % | 2 % |")
    if figures:
        lines += ["", "Figures of the run: " + ", ".join(f"{name} = {value:g}" for name, value in figures.items()) + "."]
    return "\n".join(lines) + "\n"


# figures set beside goals of the tuning-span work, which are not rows of the specification
INPUT_PEAK_UA = 5.0
GOALS = [("f0 split at tt", "%", "under", 1.0), ("worst supply current", "uA", "under", 60.0),
         ("dynamic range of a 5 uA peak over the worst LP noise", "dB", "over", 55.0)]


def dynamic_range_db(peak_ua, noise_na):
    """A sine of the given peak over an rms noise, in dB."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in (peak_ua, noise_na)):
        raise ReportError(f"a peak of {peak_ua} uA over {noise_na} nA gives no range")
    return 20 * math.log10(peak_ua * 1000 / math.sqrt(2) / noise_na)


def goal_lines(values_path, values, rows):
    """Lines of the table of figures beside their goals, the supply and noise at their rows' worst."""
    split = bench_figures(Path(values_path).parent, "ac", ["f0_split_pct"], ["tt"])["tt"]["f0_split_pct"]
    _, idd_where, idd = worst_of(rows, values, "idd", values_path)
    _, noise_where, noise = worst_of(rows, values, "lp_noise", values_path)
    figures = [(split, "tt"), (idd, idd_where), (dynamic_range_db(INPUT_PEAK_UA, noise), f"LP noise {noise:.4g} nA at {noise_where}")]
    lines = ["", "Figures beside goals that are not rows of the specification:", "",
             "| figure | value | where | goal | state |", "|---|---|---|---|---|"]
    for (name, unit, sense, goal), (value, where) in zip(GOALS, figures):
        held = value < goal if sense == "under" else value > goal
        lines.append(f"| {name} | {value:.4g} {unit} | {where} | {sense} {goal:g} {unit} | "
                     f"{'met' if held else 'not met'} |")
    return lines


def step_lines(path, rows, run):
    """Lines of a table of the rows of a run at other supplies or crossings, each where it was run."""
    values = read_values(path)
    names = [name for name in values if name in rows]
    if not names:
        raise ReportError(f"{path} holds no row of the limits file")
    lines = ["", f"Rows of {run}, from `{Path(path).as_posix()}`:", "",
             "| row | where | value | unit | limit | margin | state |", "|---|---|---|---|---|---|---|"]
    for name in names:
        row = rows[name]
        for where, value, _ in values[name]:
            least = margin(row, value)
            lines.append(f"| {name} | {where} | {value:.4g} | {row.get('unit', '')} | {limit_text(row)} | "
                         f"{least:.3g} | {'met' if least >= 0 else 'missed'} |")
    return lines


def caps_pf(sizing):
    """C1 and C2 at the typical MIM corner, from the kit's area and edge capacitance."""
    unit = sizing["caps"]["unit_um"]
    each = (MIM_AREA_F_UM2 * unit**2 + 4 * MIM_EDGE_F_UM * unit) / 1000
    return tuple(count * each for count in sizing["caps"]["counts"])


def feedforward_pf(sizing):
    """The feed-forward capacitor at the typical MIM corner, from the kit's area and edge capacitance."""
    width, length = sizing["feedforward"]["w_um"], sizing["feedforward"]["l_um"]
    return (MIM_AREA_F_UM2 * width * length + 2 * MIM_EDGE_F_UM * (width + length)) / 1000


def biquad_nodes():
    from .blocks import khn
    c1, c2 = caps_pf(khn.load_sizing())
    return [("IN", "p (pin IN)", c1), ("Z", "z", c2)]


def lp4_nodes():
    """p and z of both sections. Node p of section 2 is the wire MID from LP of section 1."""
    from .blocks import khn
    (c1, c2), (c3, c4) = (caps_pf(sizing) for sizing in khn.lp4_sizings())
    return [("IN", "p of section 1 (pin IN)", c1), ("XS1_Z", "z of section 1", c2),
            ("MID", "p of section 2, with the wire from LP of section 1", c3), ("XS2_Z", "z of section 2", c4)]


# the blocks that have an extracted report: its title, the run's figures, its nodes and goals
EXTRACTED = {
    "khn_biquad": {"title": "Biquad after extraction", "nodes": biquad_nodes, "goals": True, "extra": EXTRA,
                   "figures": ["khn_biquad.area_um2", "khn_biquad.wiring_fF", "vdta.area_um2", "vdta.wiring_fF"]},
    "khn_lp4": {"title": "Fourth-order low-pass after extraction", "nodes": lp4_nodes, "goals": False,
                "extra": [("thd", ["lp_hd2_pct", "lp_hd3_pct"]), ("supply", ["lp_dc_ua"])],
                "figures": ["khn_lp4.area_um2", "khn_lp4.wiring_fF"]},
}


def run_figures(path, names):
    """Named figures of a sign-off run's report.json."""
    try:
        found = json.loads(Path(path).read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} has no figures: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path} has no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def append_sections(text, paths):
    """The report with each markdown file added after it, as it is."""
    for path in paths:
        body = Path(path).read_text()
        if not body.strip():
            raise ReportError(f"{path} is empty")
        text += "\n" + body
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the biquad's schematic or extracted report from a sign-off run")
    parser.add_argument("--values", default="build/signoff/khn/spec/values.csv")
    parser.add_argument("--limits", default="signoff/khn.limits.toml")
    parser.add_argument("--ibias-ua", type=float, help="nominal IBIAS, for the supply's hand count")
    parser.add_argument("--run", required=True, help="words that name the run that made the values")
    parser.add_argument("--output", default="doc/reports/schematic.md")
    parser.add_argument("--title", default="Biquad on the schematic", help="the schematic report's title")
    parser.add_argument("--printed", nargs="*", metavar="BENCH=NAME,NAME",
                        help="figures printed beside the rows, in place of the biquad's")
    parser.add_argument("--schematic", nargs="*", help="values.csv files of schematic runs: write the extracted report")
    parser.add_argument("--netlist", default="build/signoff/khn/netlists/khn_biquad.spice")
    parser.add_argument("--block", choices=sorted(EXTRACTED), default="khn_biquad",
                        help="the block of the extracted report")
    parser.add_argument("--report-json", default="build/signoff/khn/report.json")
    parser.add_argument("--steps", nargs=2, metavar=("VALUES", "RUN"),
                        help="values.csv of a signoff sim at other supplies or crossings, and words that name it")
    parser.add_argument("--sections", nargs="*", default=[],
                        help="markdown files that other scripts wrote, appended to the extracted report as they are")
    args = parser.parse_args(argv)
    try:
        if args.schematic:
            block = EXTRACTED[args.block]
            figures = run_figures(args.report_json, block["figures"])
            text = extracted(args.values, args.schematic, args.limits, args.run, figures, args.netlist,
                             block["nodes"](), args.steps, goals=block["goals"], title=block["title"],
                             extra=block["extra"])
            text = append_sections(text, args.sections)
        else:
            extra = EXTRA
            if args.printed is not None:
                pairs = [entry.partition("=") for entry in args.printed]
                if any(not bench or not names for bench, _, names in pairs):
                    raise ReportError(f"--printed takes BENCH=NAME,NAME, not {' '.join(args.printed)}")
                extra = [(bench, names.split(",")) for bench, _, names in pairs]
            text = append_sections(schematic(args.values, args.limits, args.run, args.ibias_ua, args.title, extra),
                                   args.sections)
    except (OSError, ReportError, RuntimeError) as error:
        print(f"report: {error}", flush=True)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"report: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
