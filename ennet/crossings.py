# Corner crossings report
import argparse
import json
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from .reports import ReportError, commit, corner_table, limit_text, read_extracted, read_limits, worst

CONFIG = "signoff/crossings/khn.toml"
SUPPLIES = "vdd=1.14,1.26"

# name, title, benches, corners ("crossings" or "locked" for the lists of the files), sweep
RUNS = [
    ("corners", "The ac and tune benches at the crossing corners", ["ac", "tune"], "crossings", None),
    ("tune_supply", "The tune bench at every locked corner at 1.14 V and 1.26 V", ["tune"], "locked", SUPPLIES),
    ("noise_supply", "The noise bench at ff_cold at 1.14 V and 1.26 V", ["noise"], ["ff_cold"], SUPPLIES),
    ("thd_supply", "The thd bench at ss_hot at 1.14 V and 1.26 V", ["thd"], ["ss_hot"], SUPPLIES),
]
RECORD = "crossing.json"


def crossing_corners(config):
    """The corners that a configuration or limits file names itself, leaving out those it includes."""
    try:
        text = tomllib.loads(Path(config).read_text())
        corners = text["corner"]
        names = [corner["name"] for corner in corners]
        for corner in corners:
            if not isinstance(corner["process"], str) or not all(
                    isinstance(corner[key], (int, float)) for key in ("vdd", "temp")):
                raise TypeError(f"corner {corner['name']} needs a process, a vdd and a temp")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{config} does not name its corners: {error}") from None
    return corners, names


def sweep_points(sweep):
    """The where-suffixes of an --at sweep, such as 'vdd=1.14'."""
    if not sweep:
        return [""]
    name, _, values = sweep.partition("=")
    if not name or not values:
        raise ReportError(f"'{sweep}' is not NAME=VALUES")
    return [f" {name}={value}" for value in values.split(",")]


def command(config, benches, corners, sweep, out, jobs):
    words = ["signoff", "sim", "-j", str(jobs), "--out", out, "--corner", ",".join(corners), "--samples", "0"]
    if sweep:
        words += ["--at", sweep]
    return words + [config] + benches


def simulate(name, title, benches, corners, sweep, out, config, jobs):
    """Run one signoff sim and leave a record of its command and commit beside its values."""
    words = command(config, benches, corners, sweep, out, jobs)
    revision = commit()
    print(f"crossings: {name}: {shlex.join(words)}", flush=True)

    # drop the old record first, because a configuration error leaves the folder as it was
    Path(out, RECORD).unlink(missing_ok=True)
    status = subprocess.run(words).returncode

    # signoff sim exits 1 when a row is missed, which the f0 rows are outside tt
    if status not in (0, 1):
        raise ReportError(f"{shlex.join(words)} exited {status}")
    record = {"name": name, "title": title, "config": config, "benches": benches, "corners": corners,
              "sweep": sweep, "command": shlex.join(words), "commit": revision, "status": status}
    Path(out, RECORD).write_text(json.dumps(record, indent=1) + "\n")


def read_record(folder):
    path = Path(folder) / RECORD
    try:
        record = json.loads(path.read_text())
        fields = [record[key] for key in ("title", "benches", "corners", "command", "commit")]
        sweep = record["sweep"]
    except FileNotFoundError:
        raise ReportError(f"{path} is missing: make the run first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a run record: {error}") from None
    title, benches, corners, text, revision = fields
    if not (isinstance(benches, list) and benches and isinstance(corners, list) and corners
            and all(isinstance(item, str) for item in benches + corners)
            and all(isinstance(item, str) for item in (title, text, revision))
            and (sweep is None or isinstance(sweep, str))):
        raise ReportError(f"{path} is not a run record")
    return title, benches, corners, sweep, text, revision


def run_lines(folder, rows):
    """Lines of one run's section, with every row of its benches checked at every point of the run."""
    title, benches, corners, sweep, text, revision = read_record(folder)
    values_path = Path(folder) / "spec" / "values.csv"
    values = read_extracted(values_path)

    # every row of the benches at every corner and supply
    wheres = [corner + point for corner in corners for point in sweep_points(sweep)]
    expected = [name for name, row in rows.items()
                if row.get("figure", "").partition(".")[0] in benches and "samples" not in row]
    unknown = sorted(set(values) - set(expected))
    if unknown:
        raise ReportError(f"{values_path} holds rows that {', '.join(benches)} do not judge: {', '.join(unknown)}")
    for name in expected:
        found = sorted(where for where, _, _ in values.get(name, []))
        if found != sorted(wheres):
            lost = sorted(set(wheres) - set(found))
            raise ReportError(f"{values_path} has row {name} at {', '.join(found) or 'no corner'}, "
                              f"not at {', '.join(lost) or 'exactly ' + ', '.join(wheres)}")

    lines = ["", f"## {title}", "", f"This run was made with `{text}` at commit {revision}.", "",
             "| row | figure | limit | unit | worst | where | margin | state |",
             "|---|---|---|---|---|---|---|---|"]
    for name in expected:
        row = rows[name]
        least, where, value = worst(row, values[name])
        state = "figure only" if "corners" in row else ("met" if least >= 0 else "missed")
        lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | {value:.5g} | "
                     f"{where} | {least:.3g} | {state} |")
    lines += [""] + corner_table(wheres, expected, values)
    missed = [name for name in expected if "corners" not in rows[name] and worst(rows[name], values[name])[0] < 0]
    return lines, missed


def report(folders, limits, config):
    locked, rows = read_limits(limits)
    corners, names = crossing_corners(config)
    added = [corner for corner in corners if corner["name"] not in locked]
    pinned = [name for name, row in rows.items() if "corners" in row]

    lines = [
        "# Biquad at the corner crossings",
        "",
        f"This report is written by `python3 -m ennet.crossings` from the runs under `{Path(folders[0]).parent.as_posix()}`. "
        "The extracted `khn_biquad` is simulated here at the corners that the ranges of its specification allow "
        "beyond the locked ones (Ennet architecture, section Corners and mismatch). Each crossing pairs a MOS "
        "corner with a MIM corner or a supply that the locked corners do not combine.",
        "",
        "| corner | MOS | MIM | supply (V) | temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for corner in added:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('cap', 'typical')} | "
                     f"{corner['vdd']:g} | {corner['temp']:g} |")
    lines += ["", "Every limit is that of the locked specification. A row's worst is the value nearest to or "
              "furthest past its limits."]
    if pinned:
        where = ", ".join(sorted({corner for name in pinned for corner in rows[name]["corners"]}))
        if len(pinned) == 1:
            lines[-1] += (f" The row {pinned[0]} holds at {where} only, so at a crossing its worst figure is "
                          "given beside its range and is neither met nor missed.")
        else:
            lines[-1] += (f" The rows {' and '.join(pinned)} hold at {where} only, so at a crossing their worst "
                          "figures are given beside their ranges and are neither met nor missed.")
    missed = []
    for folder in folders:
        section, failed = run_lines(folder, rows)
        lines += section
        missed += failed
    lines += ["", f"Rows missed in these runs: {', '.join(sorted(set(missed))) or 'none'}."]
    return "\n".join(lines) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the biquad's corner crossings and report them")
    parser.add_argument("--run", action="store_true", help="make the runs before the report")
    parser.add_argument("--only", help="these runs, with commas between them: " + ", ".join(r[0] for r in RUNS))
    parser.add_argument("--corner", help="these crossing corners in place of all, for a cut-down run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", default="build/crossings", help="folder of the runs")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default="signoff/khn.limits.toml")
    parser.add_argument("--output", default="doc/reports/crossings.md")
    args = parser.parse_args(argv)

    chosen = args.only.split(",") if args.only else [run[0] for run in RUNS]
    unknown = [name for name in chosen if name not in {run[0] for run in RUNS}]
    if unknown:
        print(f"crossings: there is no run {', '.join(unknown)}", flush=True)
        return 1
    try:
        if args.run:
            locked, _ = read_limits(args.limits)
            _, names = crossing_corners(args.config)
            crossings = [name for name in names if name not in locked]
            for name, title, benches, corners, sweep in RUNS:
                if name not in chosen:
                    continue
                if corners == "crossings":
                    corners = args.corner.split(",") if args.corner else crossings
                elif corners == "locked":
                    corners = locked
                simulate(name, title, benches, corners, sweep, str(Path(args.build) / name), args.config, args.jobs)
        text, missed = report([Path(args.build) / name for name in chosen], args.limits, args.config)
    except (OSError, ReportError) as error:
        print(f"crossings: {error}", flush=True)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"crossings: wrote {args.output}, rows missed: {', '.join(sorted(set(missed))) or 'none'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
