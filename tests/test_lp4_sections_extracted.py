# Section study on the extracted low-pass
import pytest

from ennet.design import lp4_model_fit, lp4_sections
from ennet.design.lp4_sections import StudyError

ROOT = lp4_sections.ROOT
STAND_IN = ROOT / "tests" / "cases" / "lp4_ideal_sections.sp"
ROWS = lp4_sections.read_rows(lp4_sections.LIMITS)


def point(corner="tt", bias="nominal", high=1.0, low=1.0):
    """One study point with the sections' f0 of LP given in MHz, and figures that pass."""
    return {"corner": corner, "bias": bias, "ibias_ua": 11.592,
            "high_q": {"f0_lp_mhz": high, "f0_bp_mhz": high, "q_bp": 1.3066},
            "low_q": {"f0_lp_mhz": low, "f0_bp_mhz": low, "q_bp": 0.5412},
            "cascade": {"f3_mhz": 1.0, "peak_db": 0.0, "half_db": -0.02}}


def build_folder(folder, sections=True, cascade=True):
    """A build folder that holds the stand-in low-pass where the extractions write theirs."""
    netlists = lp4_sections.extracted_netlists(folder)
    for what, path in netlists.items():
        if (what == "cascade" and cascade) or (what != "cascade" and sections):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(STAND_IN.read_text())
    return netlists


# split of the sections' f0

@pytest.mark.parametrize("high, low, expected", [(1.02, 1.0, 2.0), (1.0, 1.02, -1.9608), (0.75, 0.75, 0.0)])
def test_split_by_hand(high, low, expected):
    assert lp4_sections.split(point(high=high, low=low)) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("high, low", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0),
                                       (1.0, float("inf"))])
def test_split_of_a_bad_f0_fails(high, low):
    with pytest.raises(StudyError, match="no split"):
        lp4_sections.split(point(high=high, low=low))


def test_split_without_a_section_fails():
    broken = point()
    del broken["low_q"]["f0_lp_mhz"]
    with pytest.raises(StudyError, match="f0_lp_mhz"):
        lp4_sections.split(broken)
    del broken["low_q"]
    with pytest.raises(StudyError, match="low_q"):
        lp4_sections.split(broken)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widest_split_in_both_orders(order):
    # +1.0 % at tt against -2.0 % at ss_hot: the larger size wins whatever its sign
    candidates = [point("tt", high=1.01), point("ss_hot", high=0.98)]
    points = [candidates[index] for index in order]
    assert lp4_sections.widest_split(points)["corner"] == "ss_hot"


def test_widest_split_of_nothing_fails():
    with pytest.raises(StudyError):
        lp4_sections.widest_split([])


# netlists

def test_extracted_netlists_sit_where_the_extractions_write_them(tmp_path):
    netlists = lp4_sections.extracted_netlists(tmp_path)
    assert netlists == {"high_q": tmp_path / "extracted" / "khn_lp4_s1.spice",
                        "low_q": tmp_path / "extracted" / "khn_lp4_s2.spice",
                        "cascade": tmp_path / "signoff" / "lp4" / "netlists" / "khn_lp4.spice"}


@pytest.mark.parametrize("missing, writer", [((True, False), "signoff run"), ((False, True), "signoff extract")])
def test_missing_extracted_netlist_fails_before_any_run(tmp_path, missing, writer):
    netlists = build_folder(tmp_path / "build", *missing)
    with pytest.raises(StudyError, match=f"no extracted netlist .*{writer}"):
        lp4_sections.wrap_extracted(tmp_path / "wrappers", netlists, "a test")
    assert not (tmp_path / "wrappers").exists()


def test_netlist_without_its_subcircuit_fails(tmp_path):
    netlists = build_folder(tmp_path / "build")
    netlists["low_q"].write_text(STAND_IN.read_text().replace("khn_lp4_s2", "khn_lp4_s9"))
    with pytest.raises(StudyError, match="defines no subcircuit khn_lp4_s2"):
        lp4_sections.wrap_extracted(tmp_path / "wrappers", netlists, "a test")


def test_wrapper_names_its_command_and_exists_once(tmp_path):
    path = lp4_sections.section_wrapper(tmp_path / "wrapper.spice", "khn_lp4_s2", "python3 -m a.test")
    print(path.read_text())
    assert path.read_text().splitlines()[0] == "* khn_lp4_s2 of the low-pass as khn_biquad, written by python3 -m a.test"
    assert "Xsection VDD VSS IBIAS VCM IN LP BP HP khn_lp4_s2" in path.read_text()
    assert lp4_model_fit.section_wrapper is lp4_sections.section_wrapper


def test_main_without_extracted_netlists_fails(tmp_path, capsys):
    report = tmp_path / "report.md"
    assert lp4_sections.main(["--build", str(tmp_path), "--extracted", "--report", str(report)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "LP4 SECTIONS FAIL: no extracted netlist" in out
    assert not report.exists()


# report

def test_extracted_report_names_its_netlists_and_the_split():
    points = [point(corner, bias) for corner in lp4_sections.CORNERS for bias in lp4_sections.BIASES]
    points[5]["high_q"]["f0_lp_mhz"] = 1.03
    points[7]["low_q"]["f0_lp_mhz"] = 1.02
    netlists = lp4_sections.extracted_netlists("build")
    command = "python3 -m ennet.design.lp4_sections --build build --jobs 2 --extracted"
    text = lp4_sections.report(points, ROWS, command, "abc1234", netlists)
    print(text)
    assert text.splitlines()[0] == "# Sections of the fourth-order low-pass over the tuning list, extracted"
    assert text.splitlines()[2].startswith(f"This report was written by `{command}` at commit abc1234,")
    for path in ("build/extracted/khn_lp4_s1.spice", "build/extracted/khn_lp4_s2.spice",
                 "build/signoff/lp4/netlists/khn_lp4.spice"):
        assert f"`{path}`" in text
    assert "| ss_hot | highest | 1.0300 | 1.0000 | +3.00 % |" in text
    assert "| ff_cold | nominal | 1.0000 | 1.0200 | -1.96 % |" in text
    assert "The largest split is +3.00 %, at ss_hot and the highest bias." in text


def test_schematic_report_has_no_split():
    points = [point(corner, bias) for corner in lp4_sections.CORNERS for bias in lp4_sections.BIASES]
    text = lp4_sections.report(points, ROWS, "python3 -m ennet.design.lp4_sections", "abc1234")
    assert text.splitlines()[0] == "# Sections of the fourth-order low-pass over the tuning list"
    assert "split" not in text.lower()
    assert "extract" not in text.lower()


def test_extracted_mode_on_a_stand_in(tmp_path, capsys):
    # The stand-in's sections keep 1.0 and 1.1 MHz at any bias, so every split is 1.0/1.1 - 1.
    build_folder(tmp_path / "build")
    report = tmp_path / "report.md"
    assert lp4_sections.main(["--build", str(tmp_path / "build"), "--jobs", "1", "--extracted",
                              "--report", str(report)]) == 0
    text = report.read_text()
    print(text)
    rows = [line for line in text.splitlines() if line.endswith("-9.09 % |")]
    assert len(rows) == len(lp4_sections.CORNERS) * len(lp4_sections.BIASES)
    assert "--extracted` at commit" in text.splitlines()[2]
