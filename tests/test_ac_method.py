# AC bench method on the ideal model
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from ennet import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ac.sp"
MODEL = ROOT / "models" / "khn_ideal.sp"
BIAS = ROOT / "tests" / "cases" / "bench_bias.sp"
FIGURES = ["f0_lp_mhz", "f0_bp_mhz", "q_bp", "f0_split_pct", "lp_gain_db", "peak_above_5mhz_db"]

# Design-review finding 3, for one and for two mirror poles at 10 f0 in each stage
FINDING = {
    1: {"f0_lp_mhz": 0.940, "f0_bp_mhz": 1.058, "q_bp": 0.787},
    2: {"f0_lp_mhz": 0.900, "f0_bp_mhz": 1.104, "q_bp": 0.921},
}


def responses(frequency, f0, q, fpole, poles=1):
    """LP and BP current gains of the loop equations, with poles in each stage when fpole > 0."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f0
    lag = (1 / (1 + s / (2 * np.pi * fpole)))**poles if fpole else 1
    denominator = s**2 + s * (w0 / q) * lag + w0**2 * lag**2
    return w0**2 * lag**2 / denominator, s * (w0 / q) * lag / denominator


def hand_figures(f0, q, fpole, poles=1):
    """Compute the bench figures from the transfer functions without a frequency grid."""
    def lp(f):
        return responses(f, f0, q, fpole, poles)[0]

    def bp(f):
        return responses(f, f0, q, fpole, poles)[1]

    # bracket the LP phase crossing
    grid = np.geomspace(1e4, 1e8, 4001)
    phase = np.degrees(np.unwrap(np.angle(lp(grid))))
    index = int(np.argmax(phase < -90))
    f_lp = brentq(lambda f: np.degrees(np.angle(lp(f))) + 90, grid[index - 1], grid[index])

    # locate the BP peak and its half-power points
    peak = minimize_scalar(lambda x: -abs(bp(10**x)), bounds=(4, 8), method="bounded",
                           options={"xatol": 1e-10})
    f_peak = 10**peak.x
    level = abs(bp(f_peak)) / math.sqrt(2)
    f_lo = brentq(lambda f: abs(bp(f)) - level, 1e3, f_peak)
    f_hi = brentq(lambda f: abs(bp(f)) - level, f_peak, 1e9)

    # high band from 5 MHz to 100 MHz
    band = np.geomspace(5e6, 1e8, 20001)
    high = 20 * np.log10(np.maximum(abs(lp(band)), abs(bp(band))).max())

    f0_lp = f_lp / 1e6
    f0_bp = math.sqrt(f_lo * f_hi) / 1e6
    return {
        "f0_lp_mhz": f0_lp,
        "f0_bp_mhz": f0_bp,
        "q_bp": math.sqrt(f_lo * f_hi) / (f_hi - f_lo),
        "f0_split_pct": 200 * abs(f0_lp - f0_bp) / (f0_lp + f0_bp),
        "lp_gain_db": 20 * math.log10(abs(lp(1e4))),
        "peak_above_5mhz_db": high,
    }


def check_figure(name, measured, expected):
    # Relative limits hold the frequencies and Q, absolute ones the percentages and decibels.
    if name in ("f0_lp_mhz", "f0_bp_mhz", "q_bp"):
        assert measured == pytest.approx(expected, rel=0.002), name
    elif name == "f0_split_pct":
        assert measured == pytest.approx(expected, abs=0.1), name
    else:
        assert measured == pytest.approx(expected, abs=0.02), name


@pytest.mark.parametrize("f0, q, fpole, poles", [
    (1e6, 1 / math.sqrt(2), 0, 1),
    (0.5e6, 2.0, 0, 1),
    (1e6, 1 / math.sqrt(2), 10e6, 1),
    (1e6, 1 / math.sqrt(2), 10e6, 2),
])
def test_ac_bench_against_hand(tmp_path, f0, q, fpole, poles):
    print(f"running benches/ac.sp on the ideal model at f0 = {f0 / 1e6} MHz, Q = {q:.4f}, "
          f"{poles} pole(s) at {fpole / 1e6} MHz in each stage")
    values = ngspice.run(BENCH, tmp_path / "run", includes=[BIAS, MODEL], figures=FIGURES,
                         params={"ideal_f0": f0, "ideal_q": q, "ideal_fpole": fpole,
                                 "ideal_poles": poles})
    hand = hand_figures(f0, q, fpole, poles)

    # compare every figure
    for name in FIGURES:
        print(f"{name:20s} bench {values[name]:12.6g}   hand {hand[name]:12.6g}")
    for name in FIGURES:
        check_figure(name, values[name], hand[name])


@pytest.mark.parametrize("poles", [1, 2])
def test_pole_reproduces_finding(poles):
    print(f"hand calculation with {poles} pole(s) at 10 MHz in each stage, "
          "held to design-review finding 3 within 1 %")
    hand = hand_figures(1e6, 1 / math.sqrt(2), 10e6, poles)
    for name, expected in FINDING[poles].items():
        print(f"{name:10s} {hand[name]:.4f} (finding {expected})")
    for name, expected in FINDING[poles].items():
        assert hand[name] == pytest.approx(expected, rel=0.01), name


def test_missing_model_raises(tmp_path):
    print("running the bench on a model file that does not exist")
    with pytest.raises(FileNotFoundError):
        ngspice.run(BENCH, tmp_path / "run", includes=[BIAS, tmp_path / "missing.sp"], figures=FIGURES)


@pytest.mark.parametrize("old, new", [
    ("{gm1*q/(two_pi*f0)}", "{gm1*q/(two_pi*f0}"),
    ("gz vcm z p_lag vcm {gm1}", "gz vcm z p_lag vcm"),
])
def test_garbled_model_raises(tmp_path, old, new):
    print(f"running the bench on a model with '{old}' garbled to '{new}'")
    text = MODEL.read_text()
    assert old in text
    garbled = tmp_path / "khn_ideal.sp"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(BENCH, tmp_path / "run", includes=[BIAS, garbled], figures=FIGURES)


def test_reversed_lp_sense_raises(tmp_path):
    print("running the bench with the LP sense source reversed")
    text = BENCH.read_text()
    assert "vlp LP VCM dc 0" in text
    bench = tmp_path / "ac_reversed.sp"
    bench.write_text(text.replace("vlp LP VCM dc 0", "vlp VCM LP dc 0"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(bench, tmp_path / "run", includes=[BIAS, MODEL], figures=FIGURES)
