# Mismatch by device group
import math
from pathlib import Path

import pytest

from ennet.design import mismatch
from ennet.design.mismatch import MismatchError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "mismatch_netlist.sp").read_text()
LOG = (CASES / "mismatch_run.log").read_text()


def test_spread_by_hand():
    mean, sigma, relative = mismatch.spread([1.0, 1.1, 0.9])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.1)
    assert relative == pytest.approx(0.1)


def test_spread_needs_two_samples():
    with pytest.raises(MismatchError):
        mismatch.spread([1.0])


def test_shares_by_hand():
    # variances 0.01 and 0.04 of a sum of 0.05
    found = mismatch.shares({"bias": 0.1, "load1": 0.2})
    assert found["bias"] == pytest.approx(0.2)
    assert found["load1"] == pytest.approx(0.8)


def test_shares_of_nothing_fail():
    with pytest.raises(MismatchError):
        mismatch.shares({"bias": 0.0, "load1": 0.0})


@pytest.mark.parametrize("values, expected", [({"bias": 0.3, "load1": 0.7}, "load1"),
                                              ({"bias": 0.7, "load1": 0.3}, "bias")])
def test_dominant_in_both_orders(values, expected):
    assert mismatch.dominant(values) == expected


def test_dominant_tie_fails():
    with pytest.raises(MismatchError):
        mismatch.dominant({"bias": 0.5, "load1": 0.5})


def test_peers_just_either_side_of_the_f_limit():
    # F(0.975; 39, 39) is 1.8907
    assert mismatch.peers({"load1": 1.89, "bias": 1.0}, "load1", 40) == ["bias"]
    assert mismatch.peers({"load1": 1.892, "bias": 1.0}, "load1", 40) == []


def test_groups_are_the_roles_and_the_capacitors():
    found = mismatch.groups()
    assert list(found) == ["bias", "pair1", "load1", "flip1", "pair2", "load2", "flip2", "caps"]
    assert found["load1"] == {"vdta_load1a", "vdta_load1b"}
    assert found["caps"] == {"khn_caps", "khn_cff"}


def test_figures_of_a_run_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert mismatch.read_figures(tmp_path / "run.log") == {"f0_lp_mhz": 0.9687144, "f0_bp_mhz": 1.0074074207}


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read_figures(tmp_path / "run.log")


@pytest.mark.parametrize("old, new, message", [
    ("f0_bp_mhz = 1.0074074207e+00\n", "", "0 times"),
    ("f0_lp_mhz = 9.6871440000e-01", "f0_lp_mhz = 9.68714x0e-01", "not a number"),
    ("f0_lp_mhz = 9.6871440000e-01", "f0_lp_mhz = nan", "not finite"),
    ("q_bp", "f0_lp_mhz", "2 times"),
    ("No. of Data Rows : 801", "Error: no such vector f_lp", "no such vector"),
])
def test_broken_run_log_fails(tmp_path, old, new, message):
    assert old in LOG
    (tmp_path / "run.log").write_text(LOG.replace(old, new))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_figures(tmp_path / "run.log")


def test_failed_run_fails(tmp_path):
    start = tmp_path / "start"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    bias = CASES / "bench_bias.sp"
    with pytest.raises(MismatchError):
        mismatch.simulate(tmp_path / "run", tmp_path / "missing.spice", bias, 1, start)


def test_rewrite_switches_off_devices_outside_the_group():
    text = mismatch.rewrite(NETLIST, {"vdta_load1a"})
    lines = text.splitlines()

    # inside the group, continuation lines included
    for line in NETLIST.splitlines()[1:9]:
        assert line in lines
    assert text.count("mm_ok") == 3

    # outside the group, the one with mm_ok=1 and the one continued on a + line
    assert "XM0 IN IN S B sg13_lv_nmos w=2.75u l=8u ng=1 mm_ok=0" in lines
    assert "+ sg13_lv_nmos w=2.75u l=8u ng=1 mm_ok=0" in lines
    assert "XC0 T1 B1 cap_cmim w=24.44u l=24.44u mm_ok=0" in lines

    # subcircuit instances
    assert "Xbias IBIAS OUT VSS VSS vdta_bias" in lines


def test_rewrite_keeps_parameters_inside_and_continues_outside():
    lines = mismatch.rewrite(NETLIST, {"vdta_bias"}).splitlines()
    assert "XM0 IN IN S B sg13_lv_nmos w=2.75u l=8u ng=1 mm_ok=1" in lines
    assert "+ sg13_lv_nmos w=2.75u l=8u ng=1" in lines
    assert lines[lines.index("XM2 OUT1 IN S B sg13_lv_pmos") + 2] == "+ ng=1 mm_ok=0"


def test_rewrite_of_every_group_changes_nothing():
    assert mismatch.rewrite(NETLIST, {"vdta_load1a", "vdta_bias", "khn_caps"}) == NETLIST


def test_switched_cells_and_working_fingers():
    assert mismatch.switched_cells(NETLIST) == {"vdta_load1a", "vdta_bias", "khn_caps"}

    # two working PMOS fingers of 4.4 by 0.6 um, both dummies left out
    count, area = mismatch.working(NETLIST, {"vdta_load1a"})
    assert count == 2
    assert math.isclose(area, 5.28)
