# Mismatch counts
import re
import shutil
from pathlib import Path

import pytest

from ennet import yields

CASE = Path(__file__).resolve().parent / "cases" / "yields"


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(tree, capsys, samples=3, *options):
    status = yields.main(["--ac", str(tree / "ac"), "--thd", str(tree / "thd"), "--samples", str(samples),
                          "--limits", str(tree / "limits.toml"), *options])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out, captured.err


def line_of(text, figure):
    return next(line for line in text.splitlines() if line.startswith(f"| {figure} |"))


def set_figure(tree, bench, run_name, name, text):
    log = tree / bench / "spec" / bench / run_name / "run.log"
    log.write_text(re.sub(rf"^{name} = .*$", f"{name} = {text}", log.read_text(), flags=re.M))


def test_hand_checked_counts(tree, capsys):
    status, table, _ = run(tree, capsys)
    assert status == 0

    # sample 1 holds both f0, sample 2 has f0_bp at 1.06 and sample 3 f0_lp at 0.94
    assert line_of(table, "f0_lp_mhz") == "| f0_lp_mhz | tt | 0.95 to 1.05 MHz | 2 of 3 | 0.94 | 1.04 | 0.98 | 5.40 % |"
    assert line_of(table, "f0_bp_mhz") == "| f0_bp_mhz | tt | 0.95 to 1.05 MHz | 2 of 3 | 0.98 | 1.06 | 1.0133 | 4.11 % |"
    assert line_of(table, "both f0").startswith("| both f0 | tt | both rows | 1 of 3 |")

    # 1.00 % lies at the limit and counts, 1.01 % does not
    assert line_of(table, "lp_thd_pct") == "| lp_thd_pct | ss_hot | at most 1 % | 2 of 3 | 0.9 | 1.01 | 0.97 | 6.27 % |"
    assert "The worst THD is 1.01 % in ss_hot sample 3, against 0.88469 % at ss_hot without mismatch." in table
    assert "signoff sim signoff/khn.toml ac --corner tt --samples 3" in table
    assert "signoff sim signoff/khn.toml thd --corner ss_hot --samples 3" in table


def test_limits_come_from_the_file(tree, capsys):
    limits = tree / "limits.toml"
    limits.write_text(limits.read_text().replace("max = 1.05", "max = 1.03", 1))
    status, table, _ = run(tree, capsys)
    assert status == 0
    assert line_of(table, "f0_lp_mhz").startswith("| f0_lp_mhz | tt | 0.95 to 1.03 MHz | 1 of 3 |")
    assert line_of(table, "both f0").startswith("| both f0 | tt | both rows | 1 of 3 |")


@pytest.mark.parametrize("figure, value, count", [
    ("f0_lp_mhz", "0.9499", 1), ("f0_lp_mhz", "0.9501", 2), ("f0_lp_mhz", "1.0499", 2), ("f0_lp_mhz", "1.0501", 1),
    ("f0_bp_mhz", "0.9499", 1), ("f0_bp_mhz", "0.9501", 2), ("f0_bp_mhz", "1.0499", 2), ("f0_bp_mhz", "1.0501", 1),
])
def test_f0_just_inside_and_past_each_limit(tree, capsys, figure, value, count):
    set_figure(tree, "ac", "tt_sample_1", figure, value)
    status, table, _ = run(tree, capsys)
    assert status == 0
    assert f"| {count} of 3 |" in line_of(table, figure)


@pytest.mark.parametrize("value, count", [("1.0001", 1), ("0.9999", 2)])
def test_thd_just_inside_and_past_its_limit(tree, capsys, value, count):
    set_figure(tree, "thd", "ss_hot_sample_1", "lp_thd_pct", value)
    status, table, _ = run(tree, capsys)
    assert status == 0
    assert f"| {count} of 3 |" in line_of(table, "lp_thd_pct")


@pytest.mark.parametrize("first, second, where", [("0.95", "0.80", "sample 1"), ("0.80", "0.95", "sample 2")])
def test_worst_thd_in_both_orders(tree, capsys, first, second, where):
    set_figure(tree, "thd", "ss_hot_sample_1", "lp_thd_pct", first)
    set_figure(tree, "thd", "ss_hot_sample_2", "lp_thd_pct", second)
    set_figure(tree, "thd", "ss_hot_sample_3", "lp_thd_pct", "0.85")
    status, table, _ = run(tree, capsys)
    assert status == 0
    assert f"The worst THD is 0.95 % in ss_hot {where}," in table
    assert "| 3 of 3 | 0.8 | 0.95 |" in line_of(table, "lp_thd_pct")


@pytest.mark.parametrize("first, second", [("0.97", "1.02"), ("1.02", "0.97")])
def test_f0_least_and_greatest_in_both_orders(tree, capsys, first, second):
    set_figure(tree, "ac", "tt_sample_1", "f0_lp_mhz", first)
    set_figure(tree, "ac", "tt_sample_2", "f0_lp_mhz", second)
    set_figure(tree, "ac", "tt_sample_3", "f0_lp_mhz", "1.00")
    status, table, _ = run(tree, capsys)
    assert status == 0
    assert "| 3 of 3 | 0.97 | 1.02 | 0.99667 |" in line_of(table, "f0_lp_mhz")


def garble_values(tree, bench, change):
    path = tree / bench / "spec" / "values.csv"
    path.write_text(change(path.read_text()))


@pytest.mark.parametrize("bench", ["ac", "thd"])
def test_missing_values_fail(tree, capsys, bench):
    (tree / bench / "spec" / "values.csv").unlink()
    status, table, error = run(tree, capsys)
    assert status == 1 and table == ""
    assert "values.csv" in error


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "q_bp_mismatch,tt sample 4\n", "line 7 has 2 fields, not 5"),
    (lambda text: text.replace("0.68893650818", "0.68893,650818"), "line 5 has 6 fields, not 5"),
    (lambda text: text.replace("0.68893650818", "fast"), "'fast' is not a number"),
    (lambda text: "".join(",".join(line.split(",")[:2] + line.split(",")[3:]) for line in text.splitlines(True)),
     "lacks the columns"),
    (lambda text: "", "lacks the columns"),
])
def test_garbled_values_fail(tree, capsys, change, message):
    garble_values(tree, "ac", change)
    status, table, error = run(tree, capsys)
    assert status == 1 and table == ""
    assert message in error


def drop_line(text):
    return text.replace("q_bp_mismatch,tt sample 3,0.71334665559,,layout\n", "")


def drop_figure(tree):
    log = tree / "ac" / "spec" / "ac" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("f0_bp_mhz = 1.0600\n", ""))


@pytest.mark.parametrize("breaks, message", [
    (lambda tree: garble_values(tree, "ac", drop_line), "lists 2 samples, not 3"),
    (lambda tree: garble_values(tree, "thd", lambda text: text.replace("lp_thd,", "idd,")), "has no lp_thd at ss_hot"),
    (lambda tree: shutil.rmtree(tree / "thd" / "spec" / "thd" / "ss_hot_sample_2"),
     "holds 2 samples at ss_hot, not the 3 asked"),
    (lambda tree: (tree / "ac" / "spec" / "ac" / "tt_sample_2" / "run.log").unlink(), "run.log"),
    (drop_figure, "does not print f0_bp_mhz"),
    (lambda tree: (tree / "limits.toml").unlink(), "limits.toml"),
    (lambda tree: garble_values(tree, "ac", lambda text: text.replace(
        "tt sample 2,0.68893650818,,layout", "tt sample 2,0.68893650818,,schematic")), "not from the extracted netlist"),
], ids=["other samples in values", "thd values without the row", "missing sample", "missing run log",
        "missing figure", "missing limits", "schematic values"])
def test_broken_input_fails(tree, capsys, breaks, message):
    breaks(tree)
    status, _, error = run(tree, capsys)
    assert status == 1
    assert message in error


@pytest.mark.parametrize("samples", [2, 4])
def test_other_sample_count_fails(tree, capsys, samples):
    status, table, error = run(tree, capsys, samples)
    assert status == 1 and table == ""
    assert f"holds 3 samples at tt, not the {samples} asked" in error


@pytest.mark.parametrize("text, message", [("fast", "is not a figure"), ("nan", "is not finite")])
def test_non_numeric_figure_fails(tree, capsys, text, message):
    set_figure(tree, "thd", "ss_hot_sample_3", "lp_thd_pct", text)
    status, _, error = run(tree, capsys)
    assert status == 1
    assert message in error


def test_named_revision_stands_in_the_table(tree, capsys):
    status, table, _ = run(tree, capsys, 3, "--revision", "abc1234")
    assert status == 0
    assert table.splitlines()[0].endswith("at abc1234:")
