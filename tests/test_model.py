# Verilog-A model, its fit and its check
import math
import shutil
import subprocess

import pytest
from scipy import optimize

from ennet.checks import model_check
from ennet.design import model_fit

ROOT = model_check.ROOT
BIAS = ROOT / "tests" / "cases" / "bench_bias.sp"
WRAPPER = ROOT / "models" / "khn_biquad_model.sp"
C1, C2 = 7.64e-12, 30.57e-12


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    print(f"compiling models/khn_biquad.va into {folder}")
    subprocess.run(["openvaf", str(ROOT / "models" / "khn_biquad.va"), "-o", str(folder / "khn_biquad.osdi")],
                   check=True)
    return folder / "khn_biquad.osdi"


def scaled_wrapper(tmp_path, scale):
    text = WRAPPER.read_text().replace(".model khn_biquad_va khn_biquad", f".model khn_biquad_va khn_biquad f0_scale={scale}")
    path = tmp_path / f"wrapper_{scale}.sp"
    path.write_text(text)
    return path


# the check
@pytest.mark.parametrize("scale, result", [(1.06, "FAIL"), (1.04, "PASS"), (0.94, "FAIL"), (0.96, "PASS")])
def test_model_moved_in_f0(tmp_path, osdi, scale, result):
    points = {"nominal": {}}
    reference = {"nominal": model_check.run_model(osdi, WRAPPER, BIAS, tmp_path / "reference", {})}
    rows = model_check.compare(osdi, scaled_wrapper(tmp_path, scale), None, BIAS, tmp_path / "runs", points, reference)
    print(model_check.table(rows))
    found, (worst, point, name) = model_check.verdict(rows)
    print(f"f0_scale {scale}: {found}, worst {name} {100 * worst:.2f} %")
    assert found == result
    assert name in ("f0_lp_mhz", "f0_bp_mhz")
    assert worst == pytest.approx(abs(scale - 1), rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_takes_the_worst_in_both_orders(order):
    rows = [("lowest", {}, {}, {"f0_lp_mhz": 0.01, "f0_bp_mhz": -0.02, "q_bp": 0.0}),
            ("highest", {}, {}, {"f0_lp_mhz": 0.0, "f0_bp_mhz": 0.0, "q_bp": -0.051})][::order]
    assert model_check.verdict(rows) == ("FAIL", (0.051, "highest", "q_bp"))


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(model_check.CheckError, match="no compiled model"):
        model_check.run_model(tmp_path / "missing.osdi", WRAPPER, BIAS, tmp_path / "run", {})


def test_missing_netlist_fails(tmp_path, osdi):
    print("the check with no extracted netlist")
    assert model_check.main(["--build", str(tmp_path), "--netlist", str(tmp_path / "missing.spice")]) == 1


# the fit
def test_figures_against_the_closed_form():
    gm1 = 70e-6
    f_lp, f_bp, q = model_fit.figures(gm1, 1e15, 0.0, C1, C2)
    f0 = math.sqrt(2 * gm1 ** 2 / (C1 * C2)) / (2 * math.pi)
    print(f"no pole: {f_lp:.6g} {f_bp:.6g} Q {q:.5g} against {f0:.6g} Q {math.sqrt(2 * C1 / C2):.5g}")
    assert f_lp == pytest.approx(f0, rel=1e-4) and f_bp == pytest.approx(f0, rel=1e-4)
    assert q == pytest.approx(math.sqrt(2 * C1 / C2), rel=1e-4)

    # one pole at ten times f0 in each stage: 0.940 and 1.058 f0 with Q 0.787, as the ac method's hand case
    f_lp, f_bp, q = model_fit.figures(gm1, 2 * math.pi * 10 * f0, 0.0, C1, C2)
    print(f"one pole at 10 f0: {f_lp / f0:.4f} {f_bp / f0:.4f} Q {q:.4f}")
    assert (f_lp / f0, f_bp / f0) == pytest.approx((0.940, 1.058), rel=0.002)


def test_feedforward_against_the_closed_form():
    # with no pole and no R2 the loop is s2 (C1 C2 + Cff (C1 + C2)) + s (gm1 C2 + gm2 Cff) + gm1 gm2
    gm1, cff = 70e-6, 0.05 * C1
    mass = C1 * C2 + cff * (C1 + C2)
    w0 = math.sqrt(2 * gm1 ** 2 / mass)
    q = w0 * mass / (gm1 * C2 + 2 * gm1 * cff)

    # LP = gm2 (gm1 + s Cff) / D, so its phase is -90 degrees where D leads by 90 degrees plus the zero's
    def lead(w):
        return math.atan2(w * (gm1 * C2 + 2 * gm1 * cff), 2 * gm1 ** 2 - w ** 2 * mass) - math.pi / 2 \
            - math.atan(w * cff / gm1)
    w_lp = optimize.brentq(lead, 0.5 * w0, 2 * w0)
    f_lp, f_bp, found_q = model_fit.figures(gm1, 1e15, 0.0, C1, C2, cff)
    print(f"Cff {cff:.3g} F: LP {f_lp:.6g} BP {f_bp:.6g} Q {found_q:.5g}, by hand "
          f"{w_lp / 2 / math.pi:.6g} {w0 / 2 / math.pi:.6g} {q:.5g}")
    assert f_bp == pytest.approx(w0 / (2 * math.pi), rel=1e-4) and found_q == pytest.approx(q, rel=1e-4)
    assert f_lp == pytest.approx(w_lp / (2 * math.pi), rel=1e-4) and f_lp > f_bp


@pytest.mark.parametrize("cff", [0.0, 0.04 * C1])
def test_solve_returns_the_point_it_was_given(cff):
    given = (60e-6, 2 * math.pi * 25e6, 150.0)
    measured = model_fit.figures(*given, C1, C2, cff)
    found = model_fit.solve_point(*measured, C1, C2, cff)
    print(f"Cff {cff:.3g} F: given {given}, found {found}")
    assert found == pytest.approx(given, rel=1e-3)


def test_white_noise_against_the_bandwidth():
    # Butterworth LP at 100 kHz: noise bandwidth pi/(2 sqrt 2) f0, less the first kilohertz
    gm1 = 2 * math.pi * 1e5 * math.sqrt(C1 * C2 / 2)
    white = 1e-22
    found = model_fit.lp_noise(white, 0.0, gm1, 1e15, 0.0, C1, C2)
    expected = math.sqrt(white * (math.pi / (2 * math.sqrt(2)) * 1e5 - 1e3))
    print(f"integrated {found:.4g} A, by hand {expected:.4g} A")
    assert found == pytest.approx(expected, rel=0.01)


def test_fit_without_a_netlist_fails(tmp_path):
    assert model_fit.main(["--build", str(tmp_path), "--output", str(tmp_path / "fit.vams")]) == 1
    assert not (tmp_path / "fit.vams").exists()


def test_table_function_interpolates_and_extends():
    text = "\n".join(model_fit.table_function("f", [0.0, 1.0, 3.0], [1.0, 3.0, 4.0]))
    print(text)
    assert "if (x < 1)" in text and "else\n" in text
    assert "f = 1 + (2) * (x - (0));" in text
    assert "f = 3 + (0.5) * (x - (1));" in text
    assert shutil.which("openvaf")
