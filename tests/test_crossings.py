# Corner crossings report
import json
import shutil
from pathlib import Path

import pytest

from ennet import crossings

CASE = Path(__file__).resolve().parent / "cases" / "crossings"
RUNS = "corners,tune_supply"


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(tree, capsys, only=RUNS):
    output = tree / "crossings.md"
    status = crossings.main(["--build", str(tree), "--only", only, "--config", str(tree / "config.toml"),
                             "--limits", str(tree / "limits.toml"), "--output", str(output)])
    printed = capsys.readouterr().out
    print(printed)
    text = output.read_text() if output.exists() else ""
    print(text)
    return status, text, printed


def section(text, title):
    return text.split(f"## {title}")[1].split("\n## ")[0]


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def edit(tree, run_name, old, new):
    path = tree / run_name / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_hand_checked_report(tree, capsys):
    status, text, printed = run(tree, capsys)
    assert status == 0
    assert "rows missed: reach" in printed
    assert "| ss_bcs_cold | ss | bcs | 1.2 | -20 |" in text
    assert "The row f0 holds at tt only" in text

    corners = section(text, "The ac and tune benches at the crossing corners")
    assert "`signoff sim -j 2 --out build/crossings/corners --corner ss_bcs_cold,ff_wcs_hot" in corners
    assert "at commit 0123abc." in corners
    assert line_of(corners, "f0") == "| f0 | ac.f0_bp_mhz | 0.95 to 1.05 | MHz | 1.238 | ss_bcs_cold | -0.188 | figure only |"
    assert line_of(corners, "q") == "| q | ac.q_bp | 0.6 to 0.85 |  | 0.66 | ff_wcs_hot | 0.06 | met |"
    assert line_of(corners, "reach") == "| reach | tune.f0_high_mhz | at least 2 | MHz | 2.1 | ff_wcs_hot | 0.1 | met |"
    assert line_of(corners, "low") == "| low | tune.f0_low_mhz | at most 0.25 | MHz | 0.24 | ff_wcs_hot | 0.01 | met |"

    # 1.997 MHz at ss_hot and 1.14 V lies 3 kHz under the reach
    supply = section(text, "The tune bench at every locked corner at 1.14 V and 1.26 V")
    assert "at commit 0123abc (dirty)." in supply
    assert line_of(supply, "reach") == "| reach | tune.f0_high_mhz | at least 2 | MHz | 1.997 | ss_hot vdd=1.14 | -0.003 | missed |"
    assert line_of(supply, "low") == "| low | tune.f0_low_mhz | at most 0.25 | MHz | 0.18 | tt vdd=1.26 | 0.07 | met |"
    assert "| ss_hot vdd=1.26 | 2.18 | 0.14 |" in supply
    assert text.endswith("Rows missed in these runs: reach.\n")


@pytest.mark.parametrize("row, old, new, state", [
    ("q", "q,ff_wcs_hot,0.66", "q,ff_wcs_hot,0.5999", "missed"),
    ("q", "q,ff_wcs_hot,0.66", "q,ff_wcs_hot,0.6001", "met"),
    ("q", "q,ff_wcs_hot,0.66", "q,ff_wcs_hot,0.8499", "met"),
    ("q", "q,ff_wcs_hot,0.66", "q,ff_wcs_hot,0.8501", "missed"),
    ("reach", "reach,ff_wcs_hot,2.1", "reach,ff_wcs_hot,1.9999", "missed"),
    ("reach", "reach,ff_wcs_hot,2.1", "reach,ff_wcs_hot,2.0001", "met"),
    ("low", "low,ff_wcs_hot,0.24", "low,ff_wcs_hot,0.2501", "missed"),
    ("low", "low,ff_wcs_hot,0.24", "low,ff_wcs_hot,0.2499", "met"),
])
def test_just_inside_and_past_each_limit(tree, capsys, row, old, new, state):
    edit(tree, "corners", old, new)
    status, text, _ = run(tree, capsys)
    assert status == 0
    line = line_of(section(text, "The ac and tune benches at the crossing corners"), row)
    assert line.endswith(f"| ff_wcs_hot | {'-' if state == 'missed' else ''}0.0001 | {state} |")


@pytest.mark.parametrize("value", ["0.9499", "0.9501", "1.0499", "1.0501"])
def test_row_held_at_tt_is_a_figure_only(tree, capsys, value):
    edit(tree, "corners", "f0,ss_bcs_cold,1.238", f"f0,ss_bcs_cold,{value}")
    edit(tree, "corners", "f0,ff_wcs_hot,0.80", "f0,ff_wcs_hot,1.0")
    status, text, _ = run(tree, capsys)
    assert status == 0
    line = line_of(section(text, "The ac and tune benches at the crossing corners"), "f0")
    assert f"| {value.rstrip('0')} | ss_bcs_cold |" in line and line.endswith("| figure only |")


@pytest.mark.parametrize("first, second, where", [("2.1", "3.5", "ss_bcs_cold"), ("3.5", "2.1", "ff_wcs_hot")])
def test_worst_in_both_orders(tree, capsys, first, second, where):
    edit(tree, "corners", "reach,ss_bcs_cold,3.5", f"reach,ss_bcs_cold,{first}")
    edit(tree, "corners", "reach,ff_wcs_hot,2.1", f"reach,ff_wcs_hot,{second}")
    status, text, _ = run(tree, capsys)
    assert status == 0
    assert f"| 2.1 | {where} | 0.1 | met |" in line_of(section(text, "The ac and tune benches at the crossing corners"), "reach")


def test_worst_with_the_lines_reversed(tree, capsys):
    path = tree / "tune_supply" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines(True)
    path.write_text(header + "".join(reversed(lines)))
    status, text, _ = run(tree, capsys)
    assert status == 0
    supply = section(text, "The tune bench")
    assert "| 1.997 | ss_hot vdd=1.14 | -0.003 | missed |" in line_of(supply, "reach")
    assert "| 0.18 | tt vdd=1.26 | 0.07 | met |" in line_of(supply, "low")


def fails(tree, capsys, message, only=RUNS):
    status, text, printed = run(tree, capsys, only)
    assert status == 1 and text == ""
    assert message in printed


def test_missing_run_fails(tree, capsys):
    shutil.rmtree(tree / "tune_supply")
    fails(tree, capsys, "crossing.json is missing")


def test_missing_values_fail(tree, capsys):
    (tree / "corners" / "spec" / "values.csv").unlink()
    fails(tree, capsys, "values.csv")


@pytest.mark.parametrize("text", ["{", '{"title": "a run"}', "[]"])
def test_garbled_record_fails(tree, capsys, text):
    (tree / "corners" / "crossing.json").write_text(text)
    fails(tree, capsys, "is not a run record")


def test_record_with_wrong_types_fails(tree, capsys):
    path = tree / "corners" / "crossing.json"
    record = json.loads(path.read_text())
    record["corners"] = "ss_bcs_cold"
    path.write_text(json.dumps(record))
    fails(tree, capsys, "is not a run record")


@pytest.mark.parametrize("old, new, message", [
    ("q,ff_wcs_hot,0.66,,layout", "q,ff_wcs_hot", "line 5 has 2 fields, not 5"),
    ("q,ff_wcs_hot,0.66,,layout", "q,ff_wcs_hot,0.66,,layout,7", "line 5 has 6 fields, not 5"),
    ("q,ff_wcs_hot,0.66,", "q,ff_wcs_hot,slow,", "'slow' is not a number"),
    ("q,ff_wcs_hot,0.66,", "q,ff_wcs_hot,inf,", "is not finite"),
    ("q,ff_wcs_hot,0.66,,layout", "q,ff_wcs_hot,0.66,,schematic", "not from the extracted netlist"),
])
def test_garbled_line_fails(tree, capsys, old, new, message):
    edit(tree, "corners", old, new)
    fails(tree, capsys, message)


def test_missing_column_fails(tree, capsys):
    path = tree / "corners" / "spec" / "values.csv"
    path.write_text("".join(",".join(line.split(",")[:2] + line.split(",")[3:])
                            for line in path.read_text().splitlines(True)))
    fails(tree, capsys, "lacks the columns")


def test_missing_corner_fails(tree, capsys):
    edit(tree, "tune_supply", "low,ss_hot vdd=1.26,0.14,MHz,layout\n", "")
    fails(tree, capsys, "has row low at ss_hot vdd=1.14, tt vdd=1.14, tt vdd=1.26, not at ss_hot vdd=1.26")


def test_missing_row_fails(tree, capsys):
    edit(tree, "corners", "low,ss_bcs_cold,0.218,MHz,layout\nlow,ff_wcs_hot,0.24,MHz,layout\n", "")
    fails(tree, capsys, "has row low at no corner")


def test_row_of_another_bench_fails(tree, capsys):
    edit(tree, "corners", "low,ff_wcs_hot,0.24,MHz,layout\n", "low,ff_wcs_hot,0.24,MHz,layout\nnoise,ff_wcs_hot,9.0,nA rms,layout\n")
    fails(tree, capsys, "holds rows that ac, tune do not judge: noise")


def test_unknown_run_fails(tree, capsys):
    fails(tree, capsys, "there is no run noon_supply", only="corners,noon_supply")


def test_locked_configuration_names_the_crossings():
    root = Path(__file__).resolve().parents[1]
    locked = [corner["name"] for corner in crossings.crossing_corners(root / "signoff" / "khn.limits.toml")[0]]
    _, names = crossings.crossing_corners(root / crossings.CONFIG)
    assert sorted(names) == sorted(["ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot", "ss_cold_low", "ss_hot_low", "ff_hot_low"])
    assert not set(names) & set(locked)


@pytest.mark.parametrize("old, new", [('temp = -20\n', ''), ('process = "ff"', 'process = 3')])
def test_garbled_corner_fails(tree, capsys, old, new):
    path = tree / "config.toml"
    path.write_text(path.read_text().replace(old, new, 1))
    fails(tree, capsys, "does not name its corners")


def test_command_and_its_points():
    words = crossings.command("signoff/crossings/khn.toml", ["tune"], ["tt", "ss_hot"], crossings.SUPPLIES,
                              "build/crossings/tune_supply", 2)
    assert " ".join(words) == ("signoff sim -j 2 --out build/crossings/tune_supply --corner tt,ss_hot --samples 0 "
                               "--at vdd=1.14,1.26 signoff/crossings/khn.toml tune")

    # signoff sim names a point of a sweep as the corner, a space and NAME=VALUE
    assert crossings.sweep_points(crossings.SUPPLIES) == [" vdd=1.14", " vdd=1.26"]
    assert crossings.sweep_points(None) == [""]
