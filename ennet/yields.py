# Mismatch counts
import argparse
import re
import statistics
import sys
from pathlib import Path

from .reports import ReportError, bench_figures, commit, limit_text, margin, read_extracted, read_limits, worst

CONFIG = "signoff/khn.toml"
F0_ROWS = ("f0_lp", "f0_bp")
THD_ROW = "lp_thd"


def command(bench, corner, samples, out):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --samples {samples} --out {Path(out).as_posix()}"


def bench_row(rows, name, bench):
    """A row of the limits file and the figure that it judges, which must come from the bench."""
    if name not in rows:
        raise ReportError(f"the limits file has no row {name}")
    row = rows[name]
    owner, _, figure = row.get("figure", "").partition(".")
    if owner != bench or not figure:
        raise ReportError(f"row {name} judges {row.get('figure')}, not a figure of {bench}")
    if "min" not in row and "max" not in row:
        raise ReportError(f"row {name} has no limit")
    return row, figure


def sample_figures(out, bench, corner, samples, names):
    """Each sample's figures, read from its run log, after the sample count is checked."""
    spec = Path(out) / "spec"
    values_path = spec / "values.csv"
    values = read_extracted(values_path)

    # count the sample runs
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    folders = sorted(int(match.group(1)) for path in (spec / bench).glob(f"{corner}_sample_*")
                     if (match := pattern.fullmatch(path.name)))
    if folders != list(range(1, samples + 1)):
        raise ReportError(f"{spec / bench} holds {len(folders)} samples at {corner}, not the {samples} asked")

    # values.csv holds a sample's figure only for a row with samples, so read each run log
    runs = [f"{corner}_sample_{k}" for k in range(1, samples + 1)]
    figures = bench_figures(spec, bench, names, runs)
    return values, [figures[run] for run in runs]


def spread(numbers):
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
    return min(numbers), max(numbers), mean, sigma / mean if mean else float("nan")


def count_line(figure, corner, row, numbers):
    """Table line of one figure's samples: how many lie inside the row, and their spread."""
    inside = sum(margin(row, value) >= 0 for value in numbers)
    least, greatest, mean, relative = spread(numbers)
    return (f"| {figure} | {corner} | {limit_text(row)} {row.get('unit', '')} | {inside} of {len(numbers)} | "
            f"{least:.5g} | {greatest:.5g} | {mean:.5g} | {100 * relative:.2f} % |")


def f0_counts(rows, out, samples):
    """Rows of the table for the two pole frequencies at tt."""
    judged = [bench_row(rows, name, "ac") for name in F0_ROWS]
    values, figures = sample_figures(out, "ac", "tt", samples, [figure for _, figure in judged])

    # the q_bp_mismatch samples of values.csv must be the same runs
    listed = {where for entries in values.values() for where, _, _ in entries if where.startswith("tt sample ")}
    if len(listed) != samples:
        raise ReportError(f"{Path(out) / 'spec' / 'values.csv'} lists {len(listed)} samples, not {samples}")

    lines, inside_both = [], [True] * samples
    for row, figure in judged:
        numbers = [sample[figure] for sample in figures]
        inside = [margin(row, value) >= 0 for value in numbers]
        inside_both = [both and this for both, this in zip(inside_both, inside)]
        lines.append(count_line(figure, "tt", row, numbers))
    lines.append(f"| both f0 | tt | both rows | {sum(inside_both)} of {samples} |  |  |  |  |")
    return lines, sum(inside_both)


def thd_counts(rows, out, samples):
    """The table row for the LP distortion at ss_hot, and its worst sample."""
    row, figure = bench_row(rows, THD_ROW, "thd")
    values, figures = sample_figures(out, "thd", "ss_hot", samples, [figure])
    nominal = [value for where, value, _ in values.get(THD_ROW, []) if where == "ss_hot"]
    if not nominal:
        raise ReportError(f"{Path(out) / 'spec' / 'values.csv'} has no {THD_ROW} at ss_hot")

    numbers = [sample[figure] for sample in figures]
    inside = sum(margin(row, value) >= 0 for value in numbers)
    _, where, value = worst(row, [(f"ss_hot sample {k}", number, "") for k, number in enumerate(numbers, 1)])
    return count_line(figure, "ss_hot", row, numbers), (where, value, nominal[0]), inside


def table(limits, ac, thd, samples, revision):
    _, rows = read_limits(limits)
    f0_lines, _ = f0_counts(rows, ac, samples)
    thd_line, (where, value, nominal), _ = thd_counts(rows, thd, samples)
    unit = rows[THD_ROW].get("unit", "")
    lines = [
        f"Mismatch counts of `{command('ac', 'tt', samples, ac)}` and "
        f"`{command('thd', 'ss_hot', samples, thd)}` at {revision}:",
        "",
        "| figure | corner | limit | samples inside | least | greatest | mean | sigma/mean |",
        "|---|---|---|---|---|---|---|---|",
        *f0_lines,
        thd_line,
        "",
        f"The worst THD is {value:.5g} {unit} in {where}, against {nominal:.5g} {unit} at ss_hot without mismatch.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="count the mismatch samples of ac and thd inside their rows")
    parser.add_argument("--ac", default="build/yields/ac", help="--out folder of the ac run at tt")
    parser.add_argument("--thd", default="build/yields/thd", help="--out folder of the thd run at ss_hot")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--limits", default="signoff/khn.limits.toml")
    parser.add_argument("--revision", help="the commit the runs were made at, when it is not the tree's")
    args = parser.parse_args(argv)
    if args.samples < 1:
        print(f"yields: {args.samples} samples asked, at least 1 is needed", file=sys.stderr, flush=True)
        return 1
    print(f"yields: reading {args.ac} and {args.thd}", file=sys.stderr, flush=True)
    try:
        text = table(args.limits, args.ac, args.thd, args.samples, args.revision or commit())
    except (OSError, ReportError) as error:
        print(f"yields: {error}", file=sys.stderr, flush=True)
        return 1
    print(text, end="", flush=True)
    print(f"yields: counted {args.samples} samples of each run", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
