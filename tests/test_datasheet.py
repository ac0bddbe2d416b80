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


# the low-pass's level study

def write_levels(folder, texts):
    for corner, text in texts.items():
        log = folder / "thd_level" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)


def test_levels_read_each_corner(tmp_path):
    write_levels(tmp_path, {"tt": "lp_thd_3000na_pct = 1.1\nin_max_ua = 2.84\n",
                            "ss_hot": "in_max_ua = 3.32\n", "ff_cold": "in_max_ua = 3.62\n"})
    assert datasheet.level_points(tmp_path) == {"tt": 2.84, "ss_hot": 3.32, "ff_cold": 3.62}


@pytest.mark.parametrize("levels, least", [
    ({"tt": 2.84, "ss_hot": 3.32, "ff_cold": 3.62}, ("tt", 2.84)),
    ({"tt": 3.62, "ss_hot": 3.32, "ff_cold": 2.84}, ("ff_cold", 2.84)),
    ({"tt": 3.32, "ss_hot": 2.84, "ff_cold": 3.62}, ("ss_hot", 2.84)),
])
def test_least_level_in_any_order(levels, least):
    assert datasheet.least_level(levels) == least


@pytest.mark.parametrize("text, words", [
    ("lp_thd_2000na_pct = 1.2\n", "prints in_max_ua 0 times"),
    ("in_max_ua = 2.8\nin_max_ua = 2.9\n", "prints in_max_ua 2 times"),
    ("in_max_ua = 2,84\n", "is not a number"),
    ("in_max_ua = nan\n", "is not a positive current"),
    ("in_max_ua = -2.84\n", "is not a positive current"),
    ("Error: LP THD is over 1 % at 2 uA already, so in_max_ua lies below the list\n", "already"),
    ("in_max_ua = 2.84\nError: no such vector\n", "no such vector"),
])
def test_garbled_level_log_fails(tmp_path, text, words):
    write_levels(tmp_path, {"tt": text})
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.level_points(tmp_path, ["tt"])


def test_missing_level_log_fails(tmp_path):
    write_levels(tmp_path, {"tt": "in_max_ua = 2.84\n", "ss_hot": "in_max_ua = 3.32\n"})
    with pytest.raises(datasheet.DatasheetError, match="no level log .*ff_cold"):
        datasheet.level_points(tmp_path)


def test_lp4_row_without_a_value_fails(tmp_path):
    values = {"f3": [("tt", 1.0, "schematic")]}
    report = {"verdict": "OPEN"}
    with pytest.raises(datasheet.DatasheetError, match="no value for the row peaking"):
        datasheet.lp4_text(report, values, datasheet.LP4_LIMITS, {"tt": 2.84}, TUNE, "a run")


# f3 along the tuning list at every corner of the low-pass's limits
TUNE = {corner: [0.2 * k for k in range(1, 10)] for corner in datasheet.read_limits(datasheet.LP4_LIMITS)[0]}


def test_lp4_tune_log_without_a_point_fails(tmp_path):
    log = tmp_path / "tune" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"f3_{k} = {0.2 * k}\npeak_{k} = 0\n" for k in range(1, 9)))
    with pytest.raises(datasheet.DatasheetError, match="does not print 'f3_9'"):
        datasheet.lp4_tune_points(tmp_path, ["tt"])
    with pytest.raises(datasheet.DatasheetError, match="no tune log"):
        datasheet.lp4_tune_points(tmp_path, ["ss_hot"])


def test_lp4_tune_log_read_in_order(tmp_path):
    log = tmp_path / "tune" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"f3_{k} = {0.3 * k}\n" for k in reversed(range(1, 10))) + "f3_low_mhz = 0.3\n")
    assert datasheet.lp4_tune_points(tmp_path, ["tt"])["tt"] == pytest.approx([0.3 * k for k in range(1, 10)])


def test_lp4_extracted_section_says_so():
    values = {name: [("tt", 1.0, "layout")] for name in datasheet.read_limits(datasheet.LP4_LIMITS)[1]}
    markdown = datasheet.lp4_text({"verdict": "PASS"}, values, datasheet.LP4_LIMITS, {"tt": 2.86}, TUNE, "a run")
    print(markdown)
    assert "from the netlist extracted from its layout" in markdown
    assert "The low-pass's sign-off run gave PASS." in markdown
    assert "| 1.632 | 0.2 |" in markdown
    assert "| lp_thd | 5 uA peak at 100 kHz and the nominal IBIAS (11.592 uA). The input for 1 % THD falls with " \
           "IBIAS. | at most 1 | % | 1 | 1 | 1 |" in markdown
    assert "| idd |  | at most 300 | uA |" in markdown


def lp4_values(netlist):
    """A value for every row of the low-pass but its area."""
    _, rows = datasheet.read_limits(datasheet.LP4_LIMITS)
    return {name: [("tt", 1.0, netlist)] for name in rows if name != "area"}


def test_lp4_area_not_in_a_run_of_the_schematic():
    markdown = datasheet.lp4_text({"verdict": "OPEN"}, lp4_values("schematic"), datasheet.LP4_LIMITS,
                                  {"tt": 2.86, "ss_hot": 3.34}, TUNE, "a run")
    print(markdown)
    assert "| area (stretch) |  | at most 120000 | um2 | not in this run | | |" in markdown
    assert "The least is 2.86 uA at tt" in markdown


def test_lp4_area_missing_after_extraction_fails():
    with pytest.raises(datasheet.DatasheetError, match="no value for the row area"):
        datasheet.lp4_text({"verdict": "OPEN"}, lp4_values("layout"), datasheet.LP4_LIMITS, {"tt": 2.86}, TUNE,
                           "a run")
