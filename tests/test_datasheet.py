# Datasheet regeneration
import pytest

from ennet import datasheet

COMMITTED = """| row | limit | unit | minimum | typical | maximum |
| q_bp | 0.6 to 0.85 |  | 0.7024 | 0.7052 | 0.7089 |
| idd | at most 150 | uA | 60.15 | 65.09 | 69.83 |
![LP, BP and HP at tt](datasheet/response.svg)

Run: signoff run signoff/khn.toml at 61eca83, 2026-12-24, on 2 cores
"""


@pytest.mark.parametrize("new_value, misses", [("69.83", 0), ("70.52", 0), ("70.54", 1), ("69.14", 0), ("69.13", 1)])
def test_a_figure_just_inside_and_past_one_percent(new_value, misses):
    new = COMMITTED.replace("69.83", new_value)
    found = datasheet.compare(COMMITTED, new)
    print(f"69.83 against {new_value}: {found}")
    assert len(found) == misses


def test_run_line_and_plot_names_are_not_figures():
    new = COMMITTED.replace("61eca83, 2026-12-24, on 2 cores", "1234567, 2027-01-02, on 8 cores")
    assert datasheet.compare(COMMITTED, new) == []
    assert datasheet.numbers(COMMITTED) == [0.6, 0.85, 0.7024, 0.7052, 0.7089, 150, 60.15, 65.09, 69.83]


def test_a_lost_figure_fails():
    found = datasheet.compare(COMMITTED, COMMITTED.replace("| 65.09 ", "| "))
    print(found)
    assert found == ["the committed datasheet has 9 figures and the new one 8"]


@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("1e3 2.0 1e3\n", "has 3 columns, not 2"),
    ("1e3 abc\n", "is not numbers"),
])
def test_garbled_curves_fail(tmp_path, text, words):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_columns(path, 1)


def test_missing_curve_and_tune_log_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no curve file"):
        datasheet.read_columns(tmp_path / "missing.txt", 1)
    with pytest.raises(datasheet.DatasheetError, match="no tune log"):
        datasheet.tune_points(tmp_path, ["tt"])


def test_tune_log_without_a_point_fails(tmp_path):
    log = tmp_path / "tune" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"f0_bp_{k} = {0.2 * k}\nq_{k} = 0.7\n" for k in range(1, 9)))
    with pytest.raises(datasheet.DatasheetError, match="does not print 'f0_bp_9'"):
        datasheet.tune_points(tmp_path, ["tt"])


def test_missing_run_fails(tmp_path):
    assert datasheet.main(["--build", str(tmp_path), "--check"]) == 1
