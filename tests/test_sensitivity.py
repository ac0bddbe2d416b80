# f0 sensitivity comparison
import math

import numpy as np
import pytest

from ennet.design import gmid, sensitivity

SIZING = {"bias": {"ibias_ua": 5.0, "vcm_v": 0.7, "tune_ua": [1.0, 10.0]},
          "pair": {"device": "nmos", "w_um": 4.0, "l_um": 1.0, "fingers": 2}}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    build = tmp_path_factory.mktemp("gmid")
    print("sweeping the pair's length at tt and 27 C")
    gmid.sweep(build, devices=("nmos",), lengths=(1.0,), corners=("tt",), temps=(27,))
    return gmid.load(build, devices=("nmos",))


def test_prediction_by_hand(table):
    # gm at 2.5 uA per device of 8 um, 5 % either side, read straight off the table in log density
    rows = gmid.curve(table, "nmos", "tt", 27, 1.0)
    density = np.log(rows["id_w_ua_um"])

    def gm(current):
        return np.interp(math.log(current / 8.0), density, rows["gm_id_per_v"]) * current

    hand = math.log(gm(2.5 * 1.05) / gm(2.5 * 0.95)) / math.log(1.05 / 0.95)
    value = sensitivity.predicted(table, SIZING, "tt", 27)
    print(f"predicted S {value:.4f}, by hand {hand:.4f}")
    assert value == pytest.approx(hand, rel=1e-6)
    assert 0.5 < value < 1.0


def test_measured_figures_are_read(tmp_path):
    for corner, value in (("tt", 0.7), ("ss_hot", 0.69), ("ff_cold", 0.71)):
        (tmp_path / "tune" / corner).mkdir(parents=True)
        (tmp_path / "tune" / corner / "run.log").write_text(f"f0_low_mhz = 0.2\ns_f0_ib = {value}\n")
    values = sensitivity.measured(tmp_path, sensitivity.CORNERS)
    print(values)
    assert values == {"tt": 0.7, "ss_hot": 0.69, "ff_cold": 0.71}


@pytest.mark.parametrize("text", ["f0_low_mhz = 0.2\n", "s_f0_ib = nan value\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    (tmp_path / "tune" / "tt").mkdir(parents=True)
    (tmp_path / "tune" / "tt" / "run.log").write_text(text)
    with pytest.raises(ValueError, match="does not print s_f0_ib|is not finite"):
        sensitivity.measured(tmp_path, ["tt"])


def test_missing_run_fails(tmp_path, capsys):
    status = sensitivity.main(["--build", str(tmp_path), "--spec", str(tmp_path / "spec"),
                               "--output", str(tmp_path / "out.md")])
    print(capsys.readouterr().out)
    assert status == 1 and not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("rows, side", [
    ([("tt", 0.69, 0.79), ("ss_hot", 0.70, 0.78)], "below"),
    ([("tt", 0.89, 0.79), ("ss_hot", 0.80, 0.78)], "above"),
    ([("tt", 0.69, 0.79), ("ss_hot", 0.80, 0.78)], "on both sides of"),
])
def test_report_says_which_side(rows, side):
    parts = {"tail1": 0.93, "tail2": 0.92, "gm1_tail": 0.77, "gm2_tail": 0.79, "gm1": 0.716, "gm2": 0.727,
             "gm": 0.7215, "pair_vds": 0.37, "pair_vsb": 0.41, "tail1_ua": 6.2}
    text = sensitivity.report(rows, "a test run", parts, 0.70, 0.69, 0.785)
    print(text)
    assert f"lies {side} the prediction" in text
    assert f"| tt | {rows[0][1]:.3f} | {rows[0][2]:.3f} | {rows[0][1] - rows[0][2]:+.3f} |" in text


def test_shares_of_the_gap_by_hand():
    parts = {"tail1": 0.92, "tail2": 0.92, "gm1_tail": 0.78, "gm2_tail": 0.78, "gm1": 0.72, "gm2": 0.72,
             "gm": 0.72, "pair_vds": 0.37, "pair_vsb": 0.41, "tail1_ua": 6.2}
    text = sensitivity.report([("tt", 0.68, 0.80)], "a test run", parts, 0.70, 0.68, 0.79)
    print(text)

    # the gap is 0.68 - 0.80 = -0.12: 0.01 of it to VDS, 0.01 to the pair, 0.06 to the tails,
    # 0.02 to the excess phase and 0.02 to the layout
    for label, share in (("own VDS and VSB", "8 %"), ("as read from the circuit", "8 %"),
                         ("tails' sensitivity", "50 %"), ("excess phase", "17 %"), ("the layout", "17 %")):
        assert next(line for line in text.splitlines() if label in line).endswith(f"| {share} |")


def test_fingers_of_the_biquad(tmp_path):
    from ennet.blocks import khn
    spice = khn.khn_biquad(khn.load_sizing())
    found = sensitivity.fingers(spice)
    print({part: len(probes) for part, probes in found.items()})
    assert {part: len(probes) for part, probes in found.items()} == {"tail1": 4, "tail2": 8, "gm1": 2, "gm2": 4}
    assert found["tail1"][0].startswith("@n.xdut.xvdta.xbias.xm")
    with pytest.raises(ValueError, match="no subcircuit vdta_bias"):
        sensitivity.fingers(spice.replace("vdta_bias", "vdta_other"))
