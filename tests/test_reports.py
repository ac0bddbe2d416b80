# Schematic report
import pytest

from ennet import reports

LIMITS = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
[[spec]]
name = "noise"
figure = "noise.lp_noise_na"
max = 10.0
unit = "nA rms"
[[spec]]
name = "reach"
figure = "tune.f0_high_mhz"
min = 2.0
unit = "MHz"
[[spec]]
name = "q"
figure = "ac.q_bp"
min = 0.6
max = 0.85
"""


def write(tmp_path, values, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    text = "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},,schematic\n" for row, where, value in values)
    (tmp_path / "values.csv").write_text(text)
    return tmp_path / "values.csv", tmp_path / "limits.toml"


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(tmp_path, order):
    values = [("noise", "tt", 8.0), ("noise", "ss_hot", 9.5), ("reach", "tt", 2.6), ("reach", "ss_hot", 2.1),
              ("q", "tt", 0.80), ("q", "ss_hot", 0.70)][::order]
    text = reports.schematic(*write(tmp_path, values), run="a test run")
    print(text)
    assert "| noise | at most 10 | nA rms | 9.5 | ss_hot | 0.5 | 5.0 % |" in text
    assert "| reach | at least 2 | MHz | 2.1 | ss_hot | 0.1 | 5.0 % |" in text

    # Q of 0.80 lies 0.05 inside its maximum, nearer than 0.70 to its minimum
    assert line_of(text, "q").startswith("| q | 0.6 to 0.85 |  | 0.8 | tt | 0.05 |")


@pytest.mark.parametrize("value, sign", [(10.01, "-"), (9.99, "")])
def test_just_past_and_inside_a_limit(tmp_path, value, sign):
    values = [("noise", "tt", value), ("noise", "ss_hot", 1.0), ("reach", "tt", 3.0), ("q", "tt", 0.7)]
    text = reports.schematic(*write(tmp_path, values), run="a test run")
    print(line_of(text, "noise"))
    assert f"| {value:.4g} | tt | {sign}0.01 |" in line_of(text, "noise")


def test_supply_against_the_hand_count(tmp_path):
    limits = LIMITS + '[[spec]]\nname = "idd"\nfigure = "supply.idd_ua"\nmax = 150.0\nunit = "uA"\n'
    values = [("noise", "tt", 8.0), ("reach", "tt", 3.0), ("q", "tt", 0.7), ("idd", "tt", 63.0)]
    text = reports.schematic(*write(tmp_path, values, limits), run="a test run", ibias_ua=6.0)
    print(text.splitlines()[-1])
    assert "= 63.00 uA at IBIAS = 6 uA, +0.0 %." in text


def test_missing_row_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no value for the rows reach"):
        reports.schematic(*write(tmp_path, [("noise", "tt", 8.0), ("q", "tt", 0.7)]), run="a test run")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="is not a number"):
        reports.schematic(*write(tmp_path, [("noise", "tt", "eight"), ("reach", "tt", 3.0), ("q", "tt", 0.7)]),
                          run="a test run")


def test_missing_columns_fail(tmp_path):
    values, limits = write(tmp_path, [("noise", "tt", 8.0)])
    values.write_text("row,value\nnoise,8.0\n")
    with pytest.raises(reports.ReportError, match="lacks the columns"):
        reports.schematic(values, limits, run="a test run")


def test_missing_files_fail(tmp_path, capsys):
    status = reports.main(["--values", str(tmp_path / "values.csv"), "--limits", str(tmp_path / "limits.toml"),
                           "--run", "a test run", "--output", str(tmp_path / "out.md")])
    print(capsys.readouterr().out)
    assert status == 1 and not (tmp_path / "out.md").exists()


def test_missing_printed_figure_fails(tmp_path):
    values, limits = write(tmp_path, [("noise", "tt", 8.0), ("reach", "tt", 3.0), ("q", "tt", 0.7)])
    (tmp_path / "thd" / "tt").mkdir(parents=True)
    (tmp_path / "thd" / "tt" / "run.log").write_text("lp_thd_pct = 0.5\nlp_hd2_pct = 0.2\n")
    with pytest.raises(reports.ReportError, match="does not print lp_hd3_pct"):
        reports.schematic(values, limits, run="a test run")
