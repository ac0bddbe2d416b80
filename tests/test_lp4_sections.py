# Section study of the fourth-order low-pass
import subprocess
from pathlib import Path

import pytest

from ennet.design import lp4_sections
from ennet.design.lp4_sections import StudyError

CASES = Path(__file__).resolve().parent / "cases"
ROWS = lp4_sections.read_rows(lp4_sections.LIMITS)


def point(corner="tt", bias="nominal", high=1.3066, low=0.5412, f3=1.0, peak=0.0, half=-0.02):
    """One study point with the given Qs and cascade figures, f0 of both sections at f3."""
    section = {"f0_lp_mhz": f3, "f0_bp_mhz": f3}
    return {"corner": corner, "bias": bias, "ibias_ua": 11.592,
            "high_q": dict(section, q_bp=high), "low_q": dict(section, q_bp=low),
            "cascade": {"f3_mhz": f3, "peak_db": peak, "half_db": half}}


# run logs

def test_section_log_is_read():
    values = lp4_sections.read_log(CASES / "lp4_sections_ac.log", lp4_sections.SECTION_FIGURES)
    assert values == {"f0_lp_mhz": 2.089339, "f0_bp_mhz": 2.152275, "q_bp": 0.5412505}


def test_cascade_log_is_read():
    values = lp4_sections.read_log(CASES / "lp4_sections_response.log", lp4_sections.CASCADE_FIGURES)
    assert values == {"f3_mhz": 2.114557, "peak_db": 0.0, "half_db": -0.0889891}


def test_missing_log_fails():
    with pytest.raises(StudyError, match="missing"):
        lp4_sections.read_log(CASES / "lp4_sections_none.log", lp4_sections.SECTION_FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(StudyError, match="q_bp"):
        lp4_sections.read_log(CASES / "lp4_sections_garbled.log", lp4_sections.SECTION_FIGURES)


def test_cut_log_fails():
    with pytest.raises(StudyError, match="peak_db"):
        lp4_sections.read_log(CASES / "lp4_sections_cut.log", lp4_sections.CASCADE_FIGURES)


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("q_bp = 1.3\nf0_lp_mhz = 1.0\nf0_bp_mhz = 1.0\nq_bp = 1.2\n")
    with pytest.raises(StudyError, match="2 times"):
        lp4_sections.read_log(log, lp4_sections.SECTION_FIGURES)


def test_error_line_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Error: no such vector q_bp\nf0_lp_mhz = 1.0\nf0_bp_mhz = 1.0\nq_bp = 1.2\n")
    with pytest.raises(StudyError, match="no such vector"):
        lp4_sections.read_log(log, lp4_sections.SECTION_FIGURES)


# block bias from the section sizings

def section(ibias, tune, vcm=0.7):
    return {"bias": {"ibias_ua": ibias, "vcm_v": vcm, "tune_ua": tune}}


HIGH = section(5.796, [0.816, 1.231, 1.857, 2.801, 4.226, 6.375, 9.616, 14.506, 21.882])
LOW = section(5.796, [0.816, 1.232, 1.862, 2.813, 4.25, 6.422, 9.703, 14.661, 22.151])


def test_bias_ends_are_the_sections_added():
    biases, vcm = lp4_sections.block_biases([HIGH, LOW])
    assert biases == pytest.approx({"lowest": 1.632, "nominal": 11.592, "highest": 44.033})
    assert vcm == 0.7


@pytest.mark.parametrize("sections, message", [
    ([HIGH, section(5.796, [0.816] * 8)], "9 rising"),
    ([HIGH, section(5.796, list(reversed(LOW["bias"]["tune_ua"])))], "9 rising"),
    ([HIGH, section(5.796, LOW["bias"]["tune_ua"], vcm=0.65)], "different VCM"),
    ([HIGH, {"bias": {"ibias_ua": 5.796, "vcm_v": 0.7}}], "tune_ua"),
    ([HIGH, section(50.0, LOW["bias"]["tune_ua"])], "does not rise around"),
])
def test_bad_section_bias_fails(sections, message):
    with pytest.raises(StudyError, match=message):
        lp4_sections.block_biases(sections)


# limits file

def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = \"f3\"\nmin = \n")
    with pytest.raises(StudyError, match="not a limits file"):
        lp4_sections.read_rows(path)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    text = lp4_sections.LIMITS.read_text()
    path.write_text(text.replace('name = "tune_droop"', 'name = "tune_sag"'))
    with pytest.raises(StudyError, match="tune_droop"):
        lp4_sections.read_rows(path)


# Q error

@pytest.mark.parametrize("q, target, expected", [(1.3066 * 1.033, 1.3066, 3.3), (0.5412 * 0.98, 0.5412, -2.0),
                                                 (0.5412, 0.5412, 0.0)])
def test_q_error_by_hand(q, target, expected):
    assert lp4_sections.q_error(q, target) == pytest.approx(expected)


@pytest.mark.parametrize("q, target", [(1.3, 0.0), (1.3, -1.0), (float("nan"), 1.3066), (1.3, float("inf"))])
def test_q_error_without_a_target_fails(q, target):
    with pytest.raises(StudyError):
        lp4_sections.q_error(q, target)


# worst points

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_q_in_both_orders(order):
    # +1.0 % at tt against -2.0 % at ss_hot: the larger size wins whatever its sign
    candidates = [point("tt", high=1.3066 * 1.01), point("ss_hot", high=1.3066 * 0.98)]
    points = [candidates[index] for index in order]
    assert lp4_sections.worst_q(points, "high_q")["corner"] == "ss_hot"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_q_reads_its_own_section(order):
    candidates = [point("tt", high=1.3066 * 1.05, low=0.5412 * 1.001), point("ff_cold", low=0.5412 * 1.01)]
    points = [candidates[index] for index in order]
    assert lp4_sections.worst_q(points, "low_q")["corner"] == "ff_cold"
    assert lp4_sections.worst_q(points, "high_q")["corner"] == "tt"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_of_f3_high_in_both_orders(order):
    candidates = [point("ss_hot", "highest", f3=2.11), point("ff_cold", "highest", f3=3.85)]
    points = [candidates[index] for index in order]
    found, least = lp4_sections.worst_cascade(points, ROWS, "highest", "f3_mhz")
    assert found["corner"] == "ss_hot"
    assert least == pytest.approx(0.11)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_of_droop_in_both_orders(order):
    candidates = [point("ss_hot", "lowest", half=-0.09), point("ff_cold", "lowest", half=-0.01)]
    points = [candidates[index] for index in order]
    found, least = lp4_sections.worst_cascade(points, ROWS, "lowest", "half_db")
    assert found["corner"] == "ss_hot"
    assert least == pytest.approx(0.41)


def test_nominal_f3_is_judged_at_tt_only():
    # ss_hot reads far below the row, which holds at tt alone
    points = [point("tt", f3=1.02), point("ss_hot", f3=0.75)]
    found, least = lp4_sections.worst_cascade(points, ROWS, "nominal", "f3_mhz")
    assert found["corner"] == "tt"
    assert least == pytest.approx(0.03)


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError):
        lp4_sections.worst([], abs)
    with pytest.raises(StudyError):
        lp4_sections.worst_cascade([point("ss_hot")], ROWS, "nominal", "f3_mhz")


# limits of the cascade

@pytest.mark.parametrize("bias, figure, inside, past", [
    ("lowest", "f3_mhz", 0.2499, 0.2501),
    ("highest", "f3_mhz", 2.0001, 1.9999),
    ("nominal", "f3_mhz", 1.0499, 1.0501),
    ("nominal", "f3_mhz", 0.9501, 0.9499),
    ("nominal", "peak_db", 0.4999, 0.5001),
    ("lowest", "peak_db", 0.4999, 0.5001),
    ("highest", "peak_db", 0.4999, 0.5001),
    ("nominal", "half_db", -0.4999, -0.5001),
    ("lowest", "half_db", -0.4999, -0.5001),
    ("highest", "half_db", -0.4999, -0.5001),
])
def test_cascade_limits_just_either_side(bias, figure, inside, past):
    good, bad = point("tt", bias), point("tt", bias)
    good["cascade"][figure], bad["cascade"][figure] = inside, past
    assert lp4_sections.cascade_cell(good, ROWS, figure, 4) == f"{inside:.4f}"
    assert lp4_sections.cascade_cell(bad, ROWS, figure, 4) == f"{past:.4f} (miss)"
    assert lp4_sections.worst_cascade([good, bad], ROWS, bias, figure)[1] == pytest.approx(-0.0001)


def test_nominal_f3_off_tt_is_no_miss():
    assert lp4_sections.cascade_cell(point("ss_hot", f3=0.75), ROWS, "f3_mhz", 4) == "0.7500"


# report

def test_report_holds_the_worst_points():
    points = [point(corner, bias, high=1.30, low=0.55) for corner in lp4_sections.CORNERS
              for bias in lp4_sections.BIASES]
    points[4]["high_q"]["q_bp"] = 1.36
    points[4]["cascade"]["peak_db"] = 0.6
    for each in points:
        each["cascade"]["f3_mhz"] = {"lowest": 0.2, "nominal": 1.0, "highest": 2.2}[each["bias"]]
    text = lp4_sections.report(points, ROWS, "python3 -m ennet.design.lp4_sections", "abc1234")
    print(text)
    assert "| ss_hot | nominal | 11.59 / 5.796 |" in text
    assert "1.3600 (+4.1 %)" in text
    assert "0.600 (miss)" in text
    assert "largest Q error is +4.1 % (Q = 1.3600), at ss_hot and the nominal bias" in text
    assert "| peaking | nominal | ss_hot | 0.6 dB | -0.1 dB |" in text
    assert "at commit abc1234." in text


# commit

def test_revision_marks_uncommitted_changes(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    git("add", "a.txt")
    git("commit", "-q", "-m", "a")
    clean = lp4_sections.revision(tmp_path)
    assert clean and " " not in clean
    (tmp_path / "a.txt").write_text("b\n")
    assert lp4_sections.revision(tmp_path) == f"{clean} (dirty)"


def test_revision_outside_git_fails(tmp_path):
    with pytest.raises(StudyError):
        lp4_sections.revision(tmp_path)
