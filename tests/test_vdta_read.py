# Extracted VDTA read
import pytest

from ennet.design import vdta_read
from ennet.design.vdta_read import ReadError

FIGURES = {"f0_lp_mhz": 0.97825, "f0_bp_mhz": 1.0212, "q_bp": 0.71593, "f0_split_pct": 4.298}


def test_node_capacitance_sums_every_piece():
    spice = """* pieces of A1 and FA1
Cw0 a1__a_1_2n0 VSS 2e-15
Cw1 a1__a_1_2n1 fa1__a_3_4n0 0.5e-15
Cw2 a1__a_1_2n0 a1__a_1_2n1 9e-15
Cw3 fa1 VDD 1e-15
Rw0 a1 a1__a_1_2n0 10
"""
    totals = vdta_read.node_capacitance(spice, ["A1", "FA1"])
    print(totals)

    # a capacitor between two pieces of one net is not on the node
    assert totals["A1"] == pytest.approx(2.5)
    assert totals["FA1"] == pytest.approx(1.5)


@pytest.mark.parametrize("spice, words", [
    ("Cw0 b1 VSS 1e-15\n", "no capacitance on ['A1']"),
    ("Cw0 a1 VSS one\n", "has no value"),
    ("", "no capacitance on ['A1']"),
])
def test_node_capacitance_fails_on_bad_input(spice, words):
    print(f"expecting: {words}")
    with pytest.raises(ReadError, match=words.replace("[", r"\[").replace("]", r"\]")):
        vdta_read.node_capacitance(spice, ["A1"])


def test_wire_capacitance_by_hand():
    # 10 um of Metal4, 0.3 um wide: 8.948 aF/um2 x 3 um2 and 2 x 29.083 aF/um x 10 um
    value = vdta_read.wire_capacitance("metal4", (0.0, 0.0, 0.3, 10.0))
    print(f"{value:.4f} fF")
    assert value == pytest.approx((8.948 * 3 + 2 * 29.083 * 10) / 1000)


def test_sidewall_reach_and_order():
    wire = (0.0, 0.0, 0.3, 10.0)
    inside = (0.3 + 1.49, 2.0, 0.6 + 1.49, 20.0)
    outside = (0.3 + 1.51, 2.0, 0.6 + 1.51, 20.0)
    near = vdta_read.sidewall("metal4", wire, inside)
    print(f"beside at 1.49 um: {near:.5f} fF")

    # 8 um side by side at 1.49 um, the same taken from either wire
    assert near == pytest.approx(49.526 / (1.49 + 0.004) * 8 / 1000, rel=1e-3)
    assert vdta_read.sidewall("metal4", inside, wire) == pytest.approx(near)
    assert vdta_read.sidewall("metal4", wire, outside) == 0.0

    # wires end to end are not beside each other
    assert vdta_read.sidewall("metal4", wire, (0.0, 10.5, 0.3, 20.0)) == 0.0


def test_signoff_line_is_read():
    text = ("ac tt: f0_lp_mhz=0.97825, f0_bp_mhz=1.0212, q_bp=0.71593, f0_split_pct=4.298, lp_gain_db=-0.026\n"
            "row f0_lp, met on the schematic: 0.978255 MHz\n")
    figures = vdta_read.signoff_figures(text)
    print(figures)
    assert figures["f0_bp_mhz"] == 1.0212 and figures["lp_gain_db"] == -0.026


@pytest.mark.parametrize("text, words", [
    ("row f0_lp, met\n", "no line 'ac tt"),
    ("ac tt: f0_lp_mhz=0.97825, f0_bp_mhz=x, q_bp=0.7, f0_split_pct=4\n", "f0_bp_mhz=x"),
    ("ac tt: f0_lp_mhz=0.97825, q_bp=0.7, f0_split_pct=4\n", "no \\['f0_bp_mhz'\\]"),
])
def test_signoff_line_fails_on_bad_output(text, words):
    print(f"expecting: {words}")
    with pytest.raises(ReadError, match=words):
        vdta_read.signoff_figures(text)


@pytest.mark.parametrize("name", ["f0_lp_mhz", "q_bp"])
def test_disagreement_finds_the_worst_figure_either_way(name):
    for factor in (1.0011, 1 / 1.0011):
        other = dict(FIGURES, **{name: FIGURES[name] * factor})
        worst, found = vdta_read.disagreement(FIGURES, other)
        print(f"{name} x {factor:.5f}: {100 * worst:.4f} % on {found}")
        assert found == name and worst > vdta_read.AGREEMENT

    # just inside the runner's limit, and the split is not a figure it compares
    worst, _ = vdta_read.disagreement(FIGURES, dict(FIGURES, q_bp=FIGURES["q_bp"] * 1.0009, f0_split_pct=9.0))
    assert worst < vdta_read.AGREEMENT


@pytest.mark.parametrize("growth, q_factor, named", [
    (0.49, 1.0, False), (0.51, 1.0, True), (0.0, 1.021, True), (0.0, 1 / 1.021, True), (0.0, 1.019, False),
])
def test_report_names_the_nodes_past_the_layout_budget(tmp_path, growth, q_factor, named):
    extracted = dict(FIGURES, f0_split_pct=FIGURES["f0_split_pct"] + growth, q_bp=FIGURES["q_bp"] * q_factor)
    nodes = {"A1": (16.8, 2.5, 4.8, 1.5, 38), "FA2": (21.6, 4.7, 9.5, 2.0, 75), "B1": (12.5, 2.4, 4.4, 1.1, 37),
             "A2": (24.0, 3.1, 7.4, 2.3, 49)}
    report = tmp_path / "vdta.md"
    vdta_read.write_report(report, "a test", {"signoff": FIGURES, "schematic": FIGURES, "extracted": extracted},
                           nodes, 3518.0, 297.9)
    text = report.read_text()
    print(text.split("## Area")[0][-400:])
    assert ("A2, FA2, A1" in text) == named
    assert "(a test)" in text
