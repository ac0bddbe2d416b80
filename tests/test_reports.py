# Schematic report
import math

import pytest

from ennet import reports
from ennet.design import vdta_read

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


# extracted report
NETLIST = """* two nodes and their parasitics
C0 IN VSS 4e-14
C1 IN__t3 z 1e-14
C2 z__n1 VSS 2e-13
C3 IN IN__t1 5e-15
"""


def write_extracted(tmp_path, values, reference, limits=LIMITS, netlist=NETLIST):
    (tmp_path / "limits.toml").write_text(limits)
    for name, entries, kind in (("values.csv", values, "layout"), ("schematic.csv", reference, "schematic")):
        (tmp_path / name).write_text("row,where,value,unit,netlist\n" + "".join(
            f"{row},{where},{value},,{kind}\n" for row, where, value in entries))
    (tmp_path / "khn_biquad.spice").write_text(netlist)
    return dict(values_path=tmp_path / "values.csv", schematic_paths=[tmp_path / "schematic.csv"],
                limits_path=tmp_path / "limits.toml", run="a test run", figures={"khn_biquad.area_um2": 62824},
                netlist=tmp_path / "khn_biquad.spice", nodes=[("IN", "p (pin IN)", 2.5), ("Z", "z", 10.0)])


SCHEMATIC = [("noise", "tt", 9.0), ("noise", "ss_hot", 9.2), ("reach", "tt", 2.5), ("reach", "ss_hot", 2.2),
             ("q", "tt", 0.72), ("q", "ss_hot", 0.71)]


@pytest.mark.parametrize("order", [1, -1])
def test_extracted_worst_beside_the_schematic_in_both_orders(tmp_path, order):
    values = [("noise", "tt", 8.0), ("noise", "ss_hot", 9.5), ("reach", "tt", 2.6), ("reach", "ss_hot", 2.1),
              ("q", "tt", 0.80), ("q", "ss_hot", 0.70)][::order]
    text = reports.extracted(**write_extracted(tmp_path, values, SCHEMATIC[::order]))
    print(text)
    assert line_of(text, "noise") == "| noise | at most 10 | nA rms | 9.5 | ss_hot | 0.5 | 9.2 | ss_hot | +3.26 % |"
    assert line_of(text, "reach") == "| reach | at least 2 | MHz | 2.1 | ss_hot | 0.1 | 2.2 | ss_hot | -4.55 % |"
    assert line_of(text, "q").startswith("| q | 0.6 to 0.85 |  | 0.8 | tt | 0.05 | 0.71 | ss_hot |")


def test_extracted_just_past_a_limit(tmp_path):
    values = [("noise", "tt", 10.01), ("reach", "tt", 2.6), ("q", "tt", 0.7)]
    text = reports.extracted(**write_extracted(tmp_path, values, SCHEMATIC))
    print(line_of(text, "noise"))
    assert "| 10.01 | tt | -0.01 |" in line_of(text, "noise")


def test_node_capacitance_against_the_hand_sum(tmp_path):
    values = [("noise", "tt", 9.0), ("reach", "tt", 2.6), ("q", "tt", 0.7)]
    text = reports.extracted(**write_extracted(tmp_path, values, SCHEMATIC))
    print(text)

    # p: 40 fF to VSS and 10 fF to z; its own pieces' 5 fF is inside the net. z: 10 fF and 200 fF.
    assert "| p (pin IN) | 50.0 | 2.50 | 2.00 % | 2 % |" in text
    assert "| z | 210.0 | 10.00 | 2.10 % | 2 % |" in text


@pytest.mark.parametrize("reference, words", [
    ([("noise", "tt", 9.0), ("q", "tt", 0.7)], "the schematic values has no value for the row reach"),
])
def test_extracted_without_a_schematic_row_fails(tmp_path, reference, words):
    values = [("noise", "tt", 9.0), ("reach", "tt", 2.6), ("q", "tt", 0.7)]
    with pytest.raises(reports.ReportError, match=words):
        reports.extracted(**write_extracted(tmp_path, values, reference))


def test_schematic_figures_as_extracted_fail(tmp_path):
    arguments = write_extracted(tmp_path, [("noise", "tt", 9.0), ("reach", "tt", 2.6), ("q", "tt", 0.7)], SCHEMATIC)
    arguments["values_path"] = arguments["schematic_paths"][0]
    with pytest.raises(reports.ReportError, match="not from the extracted netlist"):
        reports.extracted(**arguments)


@pytest.mark.parametrize("netlist, words", [
    ("C0 IN VSS 4e-14\n", "no capacitance on \\['Z'\\]"),
    ("C0 IN VSS 4e-14\nC1 z VSS forty\n", "has no value"),
])
def test_unreadable_parasitics_fail(tmp_path, netlist, words):
    values = [("noise", "tt", 9.0), ("reach", "tt", 2.6), ("q", "tt", 0.7)]
    with pytest.raises(vdta_read.ReadError, match=words):
        reports.extracted(**write_extracted(tmp_path, values, SCHEMATIC, netlist=netlist))


# figures beside the plan's goals, and rows of a run at other supplies
def write_goals(tmp_path, entries, split="0.99"):
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir()
    values.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},,layout\n" for row, where, value in entries))
    if split is not None:
        (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
        (tmp_path / "spec" / "ac" / "tt" / "run.log").write_text(f"f0_split_pct = {split}\n")
    return values


GOAL_ROWS = {"idd": {"name": "idd", "max": 150.0}, "lp_noise": {"name": "lp_noise", "max": 10.0}}


def test_dynamic_range_by_hand():
    # 5 uA peak is 3.5355 uA rms; over 3.5355 nA rms that is 1000, or 60 dB
    assert reports.dynamic_range_db(5.0, 5000 / math.sqrt(2) / 1000) == pytest.approx(60.0)
    assert reports.dynamic_range_db(5.0, 9.42) == pytest.approx(51.49, abs=0.01)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None])
def test_dynamic_range_of_a_bad_noise_fails(bad):
    with pytest.raises(reports.ReportError):
        reports.dynamic_range_db(5.0, bad)


@pytest.mark.parametrize("order", [1, -1])
def test_goals_take_the_greatest_in_both_orders(tmp_path, order):
    entries = [("idd", "tt", 58.0), ("idd", "ff_hot", 61.0), ("lp_noise", "tt", 9.0), ("lp_noise", "ff_cold", 9.42)]
    values = write_goals(tmp_path, entries[::order])
    text = "\n".join(reports.goal_lines(values, reports.read_values(values), GOAL_ROWS))
    print(text)
    assert "| f0 split at tt | 0.99 % | tt | under 1 % | met |" in text
    assert "| worst supply current | 61 uA | ff_hot | under 60 uA | not met |" in text
    assert "| 51.49 dB | LP noise 9.42 nA at ff_cold | over 55 dB | not met |" in text


def test_goal_just_past_fails_its_state(tmp_path):
    values = write_goals(tmp_path, [("idd", "tt", 59.99), ("lp_noise", "tt", 9.0)], split="1.01")
    text = "\n".join(reports.goal_lines(values, reports.read_values(values), GOAL_ROWS))
    assert "| 1.01 % | tt | under 1 % | not met |" in text and "| 59.99 uA | tt | under 60 uA | met |" in text


@pytest.mark.parametrize("entries, split, words", [
    ([("lp_noise", "tt", 9.0)], "1.9", "no value for the row idd"),
    ([("idd", "tt", 58.0), ("lp_noise", "tt", 9.0)], None, "run.log"),
    ([("idd", "tt", 58.0), ("lp_noise", "tt", 9.0)], "two", "is not a figure"),
])
def test_goals_with_a_missing_or_garbled_input_fail(tmp_path, entries, split, words):
    values = write_goals(tmp_path, entries, split)
    with pytest.raises((reports.ReportError, OSError), match=words):
        reports.goal_lines(values, reports.read_values(values), GOAL_ROWS)


def test_step_rows_against_their_limits(tmp_path):
    path, limits = write(tmp_path, [("reach", "ss_hot vdd=1.14", 1.99), ("reach", "ss_hot vdd=1.26", 2.18),
                                    ("other", "tt", 1.0)])
    _, rows = reports.read_limits(limits)
    text = "\n".join(reports.step_lines(path, rows, "a test run"))
    print(text)
    assert "| reach | ss_hot vdd=1.14 | 1.99 | MHz | at least 2 | -0.01 | missed |" in text
    assert "| reach | ss_hot vdd=1.26 | 2.18 | MHz | at least 2 | 0.18 | met |" in text
    assert "other" not in text


def test_step_rows_of_a_bad_file_fail(tmp_path):
    path, limits = write(tmp_path, [("other", "tt", 1.0)])
    _, rows = reports.read_limits(limits)
    with pytest.raises(reports.ReportError, match="no row"):
        reports.step_lines(path, rows, "a test run")
    path.write_text("row,where,value,unit,netlist\nreach,tt,x,,layout\n")
    with pytest.raises(reports.ReportError, match="not a number"):
        reports.step_lines(path, rows, "a test run")
    with pytest.raises(OSError):
        reports.step_lines(tmp_path / "missing.csv", rows, "a test run")


@pytest.mark.parametrize("line", ["ac.q_bp,tt,0.7,,layout,extra", "ac.q_bp,tt,0.7"])
def test_values_line_with_a_field_too_many_or_too_few_fails(tmp_path, line):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(reports.ReportError, match="fields, not 5"):
        reports.read_values(values)


def test_sections_are_appended_in_order(tmp_path):
    first, second = tmp_path / "first.md", tmp_path / "second.md"
    first.write_text("## First\n")
    second.write_text("## Second\n")
    assert reports.append_sections("# Report\n", [first, second]) == "# Report\n\n## First\n\n## Second\n"


def test_a_missing_or_empty_section_fails(tmp_path):
    empty = tmp_path / "empty.md"
    empty.write_text("\n")
    with pytest.raises(reports.ReportError, match="empty"):
        reports.append_sections("# Report\n", [empty])
    with pytest.raises(OSError):
        reports.append_sections("# Report\n", [tmp_path / "absent.md"])


def test_schematic_title_and_sections(tmp_path):
    values, limits = write(tmp_path, [("noise", "tt", 8.0), ("reach", "tt", 3.0), ("q", "tt", 0.7)])
    section = tmp_path / "study.md"
    section.write_text("## Attempts\n\nwritten by hand\n")
    status = reports.main(["--values", str(values), "--limits", str(limits), "--run", "a test run",
                           "--title", "Low-pass on the schematic", "--sections", str(section),
                           "--output", str(tmp_path / "out.md")])
    text = (tmp_path / "out.md").read_text()
    print(text)
    assert status == 0
    assert text.startswith("# Low-pass on the schematic\n")
    assert text.endswith("## Attempts\n\nwritten by hand\n")


def test_schematic_with_an_empty_or_missing_section_fails(tmp_path):
    values, limits = write(tmp_path, [("noise", "tt", 8.0), ("reach", "tt", 3.0), ("q", "tt", 0.7)])
    (tmp_path / "empty.md").write_text("\n")
    for section in (tmp_path / "empty.md", tmp_path / "none.md"):
        status = reports.main(["--values", str(values), "--limits", str(limits), "--run", "a test run",
                               "--sections", str(section), "--output", str(tmp_path / "out.md")])
        assert status == 1 and not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("printed", [["thd"], ["=lp_hd2_pct"], ["thd="]])
def test_schematic_with_a_garbled_printed_list_fails(tmp_path, printed):
    values, limits = write(tmp_path, [("noise", "tt", 8.0), ("reach", "tt", 3.0), ("q", "tt", 0.7)])
    status = reports.main(["--values", str(values), "--limits", str(limits), "--run", "a test run",
                           "--printed", *printed, "--output", str(tmp_path / "out.md")])
    assert status == 1 and not (tmp_path / "out.md").exists()


def test_lp4_nodes_are_both_sections_p_and_z():
    nodes = reports.lp4_nodes()
    print(nodes)
    assert [net for net, _, _ in nodes] == ["IN", "XS1_Z", "MID", "XS2_Z"]

    # the low-Q section's C2 is 125 units against its C1's 10; the high-Q section's 25 against 20
    (_, _, c1), (_, _, c2), (_, _, c3), (_, _, c4) = nodes
    assert c2 / c1 == pytest.approx(25 / 20, rel=0.01)
    assert c4 / c3 == pytest.approx(125 / 10, rel=0.01)


def test_lp4_report_without_its_figures_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"khn_lp4.area_um2": 167290}}')
    with pytest.raises(reports.ReportError, match="no figure khn_lp4.wiring_fF"):
        reports.run_figures(report, reports.EXTRACTED["khn_lp4"]["figures"])
