# Pair and mirror bench methods on ideal stand-ins
from pathlib import Path

import pytest

from ennet import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "ideal_primitives.sp"


def test_pair_bench(tmp_path):
    figures = ngspice.run(ROOT / "benches" / "pair.sp", tmp_path, includes=[CELLS],
                          figures=["imbalance_pct", "offset_mv"], repeated=["imbalance_pct"])
    print(figures)

    # the tail splits as the transconductances, so the balance is their difference over the mean
    nmos, pmos = figures["imbalance_pct"]
    assert nmos == pytest.approx(100 * 1 / 100.5, rel=1e-3)
    assert pmos == pytest.approx(100 * 2 / 101, rel=1e-3)

    # equal currents of 10 uA need a gate difference of 10u * (1/g1 - 1/g2)
    assert figures["offset_mv"] == pytest.approx(-1000 * 10e-6 * (1 / 101e-6 - 1 / 100e-6), rel=2e-3)
    assert figures["offset_mv"] > 0


def test_mirror_bench(tmp_path):
    figures = ngspice.run(ROOT / "benches" / "mirror.sp", tmp_path, includes=[CELLS],
                          figures=["ratio_err_pct"], repeated=["ratio_err_pct"])
    print(figures)
    assert figures["ratio_err_pct"] == pytest.approx([1.0, 0.5, 2.0, 0.3, 0.4, 0.8], rel=1e-3)


def test_bench_without_its_cell_fails(tmp_path):
    print("the pair bench with no pair defined")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ROOT / "benches" / "pair.sp", tmp_path, figures=["imbalance_pct", "offset_mv"],
                    repeated=["imbalance_pct"])


def test_repeated_figure_must_be_allowed(tmp_path):
    print("a figure printed twice where one value is expected")
    with pytest.raises(ngspice.SimulationError, match="printed twice"):
        ngspice.run(ROOT / "benches" / "mirror.sp", tmp_path, includes=[CELLS], figures=["ratio_err_pct"])


def test_caps_bench(tmp_path):
    figures = ngspice.run(ROOT / "benches" / "caps.sp", tmp_path, includes=[CELLS],
                          figures=["c1_pf", "c2_pf", "ratio_err_pct"])
    print(figures)

    # each capacitor holds its own plates, the 10 fF between the tops, and C1 its 5 fF to VSS
    assert figures["c1_pf"] == pytest.approx(1.015, rel=1e-4)
    assert figures["c2_pf"] == pytest.approx(4.05, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(100 * (1 - 4.05 / (4 * 1.015)), rel=1e-3)


def test_caps_bench_error_above_the_ratio(tmp_path):
    print("C2 of 4.2 pF against a C1 of 1 pF reads +5 %")
    cells = tmp_path / "caps.sp"
    cells.write_text(".subckt cap_array T1 B1 T2 B2 VSS\nc1 T1 B1 1p\nc2 T2 B2 4.2p\n.ends cap_array\n")
    figures = ngspice.run(ROOT / "benches" / "caps.sp", tmp_path / "run", includes=[cells],
                          figures=["ratio_err_pct"])
    assert figures["ratio_err_pct"] == pytest.approx(5.0, rel=1e-4)


def test_caps_bench_with_c1_open_fails(tmp_path):
    print("a capacitor array whose C1 is open reads no capacitance, so the ratio cannot be formed")
    cells = tmp_path / "caps.sp"
    cells.write_text(".subckt cap_array T1 B1 T2 B2 VSS\nr1 T1 B1 1g\nc2 T2 B2 4p\n.ends cap_array\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(ROOT / "benches" / "caps.sp", tmp_path / "run", includes=[cells],
                    figures=["ratio_err_pct"])
