# Fourth-order low-pass benches on the ideal model
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import constants
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from ennet import ngspice
from test_bench_methods import parameters

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lp4"
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "models" / "lp4_ideal.sp"
BIAS = CASES / "lp4_bench_bias.sp"
FOLLOW = CASES / "lp4_follow.sp"
LIMITS = ROOT / "signoff" / "lp4.limits.toml"

RESPONSE_FIGURES = ["f3_mhz", "peak_db", "half_db", "atten_db"]
NOISE_FIGURES = ["lp_noise_na"]
THD_FIGURES = ["lp_thd_pct", "lp_hd2_pct", "lp_hd3_pct", "lp_peak_ua"]
TUNE_FIGURES = ["f3_low_mhz", "f3_high_mhz", "peak_max_db", "half_min_db"]
POINT_FIGURES = [f"{name}_{point}" for point in range(1, 10) for name in ("f3", "peak", "half")]
SUPPLY_FIGURES = ["idd_ua", "lp_dc_ua"]
FIGURES = {"response": RESPONSE_FIGURES, "noise": NOISE_FIGURES, "thd": THD_FIGURES,
           "tune": TUNE_FIGURES, "supply": SUPPLY_FIGURES}

# design point of the ideal model
FC = 1e6
Q1 = 0.5412
Q2 = 1.3066
GM1 = 75e-6
GM2 = 2 * GM1

# Butterworth figures of the specification
BUTTERWORTH = {"f3_mhz": 1.0, "peak_db": 0.0, "half_db": -0.017, "atten_db": 48.2}

# The benches set no temperature, so ngspice runs at its default of 27 C.
TEMPERATURE = constants.zero_Celsius + 27
NOISE_BAND = 2e6 - 1e3


IBIAS = parameters(BIAS)["ibias"]
TUNE = [parameters(BIAS)[f"tune_{point}"] for point in range(1, 10)]
assert TUNE == sorted(TUNE)

# IBIAS pin current at which the follow stand-in sits at its design point
NOMINAL = 5e-6


def limit(row):
    """Return (min, max) of a locked row of the low-pass, None where it has no bound."""
    rows = [spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == row]
    assert len(rows) == 1, f"row {row} is not in {LIMITS} once"
    return rows[0].get("min"), rows[0].get("max")


def section(frequency, f0, q):
    """LP current gain of one KHN section."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f0
    return w0**2 / (s**2 + s * w0 / q + w0**2)


def hand_response(fc=FC, q1=Q1, q2=Q2):
    """Compute the response figures from the cascade's transfer function without a frequency grid."""
    def relative(frequency):
        gain = abs(section(frequency, fc, q2) * section(frequency, fc, q1))
        return gain / abs(section(1e4, fc, q2) * section(1e4, fc, q1))

    # bracket the first half-power crossing
    grid = np.geomspace(1e4, 1e8, 4001)
    index = int(np.argmax(relative(grid) < 1 / math.sqrt(2)))
    assert index > 0, "no half-power crossing above 10 kHz"
    f3 = brentq(lambda f: relative(f) - 1 / math.sqrt(2), grid[index - 1], grid[index], xtol=1e-6)

    # highest gain from 10 kHz to f3, never below the reference
    peak = minimize_scalar(lambda x: -relative(10**x), bounds=(4, math.log10(f3)), method="bounded",
                           options={"xatol": 1e-10})
    return {
        "f3_mhz": f3 / 1e6,
        "peak_db": max(0.0, 20 * math.log10(relative(10**peak.x))),
        "half_db": 20 * math.log10(relative(f3 / 2)),
        "atten_db": -20 * math.log10(relative(4 * f3)),
    }


def check_response(values, expected, suffix=""):
    # f3 is held relatively, the decibel figures absolutely
    for name, value in expected.items():
        print(f"{name + suffix:14s} bench {values[name + suffix]:10.5g}   hand {value:10.5g}")
    for name, value in expected.items():
        if name.startswith("f3"):
            assert values[name + suffix] == pytest.approx(value, rel=0.002), name + suffix
        elif name.startswith("atten"):
            assert values[name + suffix] == pytest.approx(value, abs=0.02), name + suffix
        else:
            assert values[name + suffix] == pytest.approx(value, abs=0.005), name + suffix


def run(bench, run_dir, model=MODEL, params=None, figures=None, includes=None):
    print(f"running benches/lp4/{bench}.sp on {model.name} with {params or 'defaults'}")
    return ngspice.run(BENCHES / f"{bench}.sp", run_dir, includes=includes or [BIAS, model],
                       figures=figures or FIGURES[bench], params=params)


def test_butterworth_by_hand():
    exact = hand_response(q1=1 / (2 * math.cos(math.pi / 8)), q2=1 / (2 * math.cos(3 * math.pi / 8)))
    rounded = hand_response()

    # A fourth-order Butterworth has |H|^2 = 1/(1 + (f/fc)^8).
    closed = {"f3_mhz": 1.0, "peak_db": 0.0, "half_db": -10 * math.log10(1 + 0.5**8),
              "atten_db": 10 * math.log10(1 + 4**8)}
    for name in RESPONSE_FIGURES:
        print(f"{name:10s} exact Q {exact[name]:10.5g}   rounded Q {rounded[name]:10.5g}   "
              f"closed form {closed[name]:10.5g}   specification {BUTTERWORTH[name]}")
    for name in RESPONSE_FIGURES:
        assert exact[name] == pytest.approx(closed[name], rel=1e-6, abs=1e-9), name
        assert rounded[name] == pytest.approx(closed[name], rel=1e-4, abs=1e-4), name
    assert round(closed["half_db"], 3) == BUTTERWORTH["half_db"]
    assert round(closed["atten_db"], 1) == BUTTERWORTH["atten_db"]


def test_response_butterworth(tmp_path):
    values = run("response", tmp_path / "run")
    check_response(values, hand_response())

    # the specification's figures of an ideal Butterworth
    assert values["f3_mhz"] == pytest.approx(FC / 1e6, rel=0.005)
    assert values["peak_db"] == pytest.approx(0.0, abs=0.01)
    assert values["peak_db"] >= 0
    assert values["half_db"] == pytest.approx(-0.017, abs=0.005)
    assert values["atten_db"] == pytest.approx(48.2, abs=0.1)

    # the LP curve in the run folder, 0 dB at 10 kHz
    rows = [line.split() for line in (tmp_path / "run" / "lp4_response.txt").read_text().splitlines()]
    print(f"lp4_response.txt: {len(rows)} rows, first {rows[0]}")
    assert len(rows) == 331 and all(len(row) == 2 for row in rows)
    assert float(rows[0][0]) == pytest.approx(1e4)
    assert float(rows[0][1]) == pytest.approx(0.0, abs=1e-4)


def test_response_q2_high(tmp_path):
    q2 = 1.1 * Q2
    values = run("response", tmp_path / "run", params={"ideal_q2": q2})
    hand = hand_response(q2=q2)
    check_response(values, hand)
    assert hand["peak_db"] == pytest.approx(0.20, abs=0.02)
    assert values["peak_db"] == pytest.approx(0.20, abs=0.02)


def check_side(row, hand, measured, past):
    """Check that the hand figure lies just past or just inside a locked row, and the bench with it."""
    low, high = limit(row)
    bound = min((value for value in (low, high) if value is not None), key=lambda value: abs(value - hand))

    def outside(value):
        return (low is not None and value < low) or (high is not None and value > high)

    print(f"row {row}: bound {bound}, hand {hand:.5g}, bench {measured:.5g}, "
          f"{'past' if past else 'inside'} expected")
    assert abs(hand - bound) <= 0.05 * max(abs(bound), 1.0), "the case is not near the bound"
    assert outside(hand) == past
    assert outside(measured) == past


# Each row once just past its bound and once just inside, where the ideal model can
# place the figure. The attenuation and the droop are moved by a low Q1, the
# peaking by a high Q2, the cut-off by fc.
RESPONSE_CASES = [
    ("f3", "f3_mhz", {"fc": 1.06e6}, True),
    ("f3", "f3_mhz", {"fc": 1.04e6}, False),
    ("f3", "f3_mhz", {"fc": 0.94e6}, True),
    ("f3", "f3_mhz", {"fc": 0.96e6}, False),
    ("peaking", "peak_db", {"q2": 1.20 * Q2}, True),
    ("peaking", "peak_db", {"q2": 1.19 * Q2}, False),
    ("droop", "half_db", {"q1": 0.90 * Q1}, True),
    ("droop", "half_db", {"q1": 0.91 * Q1}, False),
    ("stopband", "atten_db", {"q1": 0.845 * Q1}, True),
    ("stopband", "atten_db", {"q1": 0.85 * Q1}, False),
]


@pytest.mark.parametrize("row, figure, design, past", RESPONSE_CASES)
def test_response_limits(tmp_path, row, figure, design, past):
    values = run("response", tmp_path / "run", params={f"ideal_{name}": value for name, value in design.items()})
    hand = hand_response(**design)
    check_response(values, hand)
    check_side(row, hand[figure], values[figure], past)


# The ideal model reads the same shape at every point of the list, so its fc
# places both ends of the tuning range and its Qs the shape rows.
TUNE_CASES = [
    ("tune_f3_low", "f3_low_mhz", "f3_mhz", {"fc": 0.26e6}, True),
    ("tune_f3_low", "f3_low_mhz", "f3_mhz", {"fc": 0.24e6}, False),
    ("tune_f3_high", "f3_high_mhz", "f3_mhz", {"fc": 1.96e6}, True),
    ("tune_f3_high", "f3_high_mhz", "f3_mhz", {"fc": 2.04e6}, False),
    ("tune_peaking", "peak_max_db", "peak_db", {"q2": 1.20 * Q2}, True),
    ("tune_peaking", "peak_max_db", "peak_db", {"q2": 1.19 * Q2}, False),
    ("tune_droop", "half_min_db", "half_db", {"q1": 0.90 * Q1}, True),
    ("tune_droop", "half_min_db", "half_db", {"q1": 0.91 * Q1}, False),
]


@pytest.mark.parametrize("row, figure, shape, design, past", TUNE_CASES)
def test_tune_limits(tmp_path, row, figure, shape, design, past):
    values = run("tune", tmp_path / "run", params={f"ideal_{name}": value for name, value in design.items()})
    hand = hand_response(**design)
    check_response(values, {"f3_low_mhz": hand["f3_mhz"], "f3_high_mhz": hand["f3_mhz"],
                            "peak_max_db": hand["peak_db"], "half_min_db": hand["half_db"]})
    check_side(row, hand[shape], values[figure], past)


def follow_points(damping):
    """Hand figures at each point of the list for the follow stand-in."""
    points = []
    for current in TUNE:
        level = current / NOMINAL
        points.append(hand_response(fc=FC * level, q2=Q2 * level**(1 - damping)))
    return points


# Q2 follows IBIAS^(1 - damping): with 0.9 it rises along the list, so the
# highest peaking is at tune_9 and the lowest droop at tune_1, and with 1.1
# both worst points swap ends.
@pytest.mark.parametrize("damping, worst_peak, worst_half", [(0.9, 9, 1), (1.1, 1, 9), (1.0, None, None)])
def test_tune_follows_bias(tmp_path, damping, worst_peak, worst_half):
    values = run("tune", tmp_path / "run", model=FOLLOW, figures=TUNE_FIGURES + POINT_FIGURES,
                 params={"follow_nominal": NOMINAL, "follow_damping": damping})
    points = follow_points(damping)

    # every point under its own name
    for point, hand in enumerate(points, start=1):
        check_response(values, {name: hand[f"{name}_{unit}"] for name, unit in
                                (("f3", "mhz"), ("peak", "db"), ("half", "db"))}, suffix=f"_{point}")

    # both ends and the worst points
    peaks = [hand["peak_db"] for hand in points]
    halves = [hand["half_db"] for hand in points]
    check_response(values, {"f3_low_mhz": points[0]["f3_mhz"], "f3_high_mhz": points[-1]["f3_mhz"],
                            "peak_max_db": max(peaks), "half_min_db": min(halves)})
    if worst_peak:
        print(f"highest peaking at tune_{worst_peak}, lowest droop at tune_{worst_half}")
        assert int(np.argmax(peaks)) + 1 == worst_peak
        assert int(np.argmin(halves)) + 1 == worst_half
        assert max(peaks) > sorted(peaks)[-2] + 0.01
        assert min(halves) < sorted(halves)[1] - 0.01


def test_noise_of_ideal_model(tmp_path):
    values = run("noise", tmp_path / "run")

    # The G-source model has no noise source of its own.
    print(f"lp_noise_na {values['lp_noise_na']:.4g}")
    assert values["lp_noise_na"] == 0.0
    rows = (tmp_path / "run" / "lp4_noise.txt").read_text().splitlines()
    assert len(rows) > 150


@pytest.mark.parametrize("resistance, past", [(145.0, True), (150.0, False)])
def test_noise_limit(tmp_path, resistance, past):
    values = run("noise", tmp_path / "run", model=CASES / "lp4_noise.sp",
                 params={"noise_resistor": resistance})
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "TEMP = 27.000000" in log, "the run is not at 27 C"
    expected = 1e9 * math.sqrt(4 * constants.k * TEMPERATURE / resistance * NOISE_BAND)
    print(f"{resistance:g} ohm on LP: lp_noise_na bench {values['lp_noise_na']:.5f}   "
          f"sqrt(4kT/R x band) {expected:.5f}")
    assert values["lp_noise_na"] == pytest.approx(expected, rel=1e-3)
    check_side("lp_noise", expected, values["lp_noise_na"], past)


def test_thd_of_ideal_model(tmp_path):
    values = run("thd", tmp_path / "run")
    for name in THD_FIGURES:
        print(f"{name:12s} {values[name]:.6g}")
    assert values["lp_thd_pct"] < 0.01
    assert values["lp_hd2_pct"] < 0.01
    assert values["lp_hd3_pct"] < 0.01
    gain = abs(section(100e3, FC, Q2) * section(100e3, FC, Q1))
    assert values["lp_peak_ua"] == pytest.approx(5.0 * gain, rel=0.001)


def tanh_cascade(tail):
    """Harmonics of LP from the node equations of the follow stand-in with tanh gm2 stages."""
    omega = 2 * math.pi * 100e3
    w0 = 2 * math.pi * FC
    capacitors = [(GM1 * q / w0, GM2 / (q * w0)) for q in (Q2, Q1)]

    def law(voltage):
        return tail * np.tanh(GM2 * voltage / tail)

    def currents(time, state):
        current = 5e-6 * math.sin(omega * time)
        slopes = []
        for (cap1, cap2), voltage_p, voltage_z in zip(capacitors, state[0::2], state[1::2]):
            slopes += [(current - GM1 * voltage_p - law(voltage_z)) / cap1, GM1 * voltage_p / cap2]
            current = law(voltage_z)
        return slopes

    # same period and grid as the bench
    times = 10e-6 + 5e-9 * np.arange(2000)
    solution = solve_ivp(currents, (0, 20e-6), [0.0] * 4, method="DOP853", t_eval=times,
                         rtol=1e-9, atol=1e-13)
    assert solution.success, solution.message

    # One period puts harmonic n in bin n.
    lp = np.abs(np.fft.rfft(law(solution.y[3]))) * 2 / len(times)
    return lp[[1, 2, 3, 4, 5]]


@pytest.mark.parametrize("tail, past", [(13.0e-6, True), (13.4e-6, False)])
def test_thd_limit(tmp_path, tail, past):
    values = run("thd", tmp_path / "run", model=FOLLOW, params={"follow_nominal": NOMINAL, "follow_tail": tail})

    # separate calculation of the same cascade
    harmonics = tanh_cascade(tail)
    expected = {
        "lp_thd_pct": 100 * math.sqrt(np.sum(harmonics[1:]**2)) / harmonics[0],
        "lp_hd3_pct": 100 * harmonics[2] / harmonics[0],
        "lp_peak_ua": 1e6 * harmonics[0],
    }
    for name, value in expected.items():
        print(f"{name:12s} bench {values[name]:.6g}   solve_ivp {value:.6g}")
    assert values["lp_thd_pct"] == pytest.approx(expected["lp_thd_pct"], rel=0.01)
    assert values["lp_hd3_pct"] == pytest.approx(expected["lp_hd3_pct"], rel=0.01)
    assert values["lp_peak_ua"] == pytest.approx(expected["lp_peak_ua"], rel=0.001)

    # An odd law makes no HD2.
    assert values["lp_hd2_pct"] < 0.001 * values["lp_hd3_pct"]
    check_side("lp_thd", expected["lp_thd_pct"], values["lp_thd_pct"], past)


def test_supply_of_ideal_model(tmp_path):
    values = run("supply", tmp_path / "run")

    # IBIAS and the 1 Gohm rail load
    expected = 1e6 * (IBIAS + 1.2 / 1e9)
    print(f"idd_ua bench {values['idd_ua']:.6g}   expected {expected:.6g}")
    assert values["idd_ua"] == pytest.approx(expected, rel=1e-6)
    assert values["lp_dc_ua"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sink, lp, past", [(296e-6, 20e-6, True), (294e-6, -15e-6, False)])
def test_supply_limit(tmp_path, sink, lp, past):
    values = run("supply", tmp_path / "run", model=CASES / "lp4_supply.sp",
                 params={"supply_sink": sink, "supply_lp": lp})

    # The bench's IBIAS source draws from VDD too.
    expected = {"idd_ua": 1e6 * (sink + IBIAS), "lp_dc_ua": 1e6 * lp}
    for name in SUPPLY_FIGURES:
        print(f"{name:10s} bench {values[name]:10.5g}   expected {expected[name]:10.5g}")
    for name in SUPPLY_FIGURES:
        assert values[name] == pytest.approx(expected[name], rel=1e-4), name
    check_side("idd", expected["idd_ua"], values["idd_ua"], past)


# missing and garbled inputs
BENCH_NAMES = list(FIGURES)


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_missing_bias_raises(tmp_path, bench):
    with pytest.raises(ngspice.SimulationError):
        run(bench, tmp_path / "run", includes=[MODEL])


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_missing_model_raises(tmp_path, bench):
    with pytest.raises(FileNotFoundError):
        run(bench, tmp_path / "run", includes=[BIAS, tmp_path / "missing.sp"])


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_netlist_without_lp4_raises(tmp_path, bench):
    # the biquad's ideal model defines khn_biquad only
    with pytest.raises(ngspice.SimulationError):
        run(bench, tmp_path / "run", includes=[BIAS, ROOT / "models" / "khn_ideal.sp"])


def garbled(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


@pytest.mark.parametrize("bench", BENCH_NAMES)
@pytest.mark.parametrize("old, new", [
    (".param vcm = 0.7", ".param vcm = 0.7.1"),
    (".param tune_9 = 12u", ".param tune_9 = 12u 13u"),
])
def test_garbled_bias_raises(tmp_path, bench, old, new):
    print(f"bias line '{old}' garbled to '{new}'")
    with pytest.raises(ngspice.SimulationError):
        run(bench, tmp_path / "run", includes=[garbled(tmp_path, BIAS, old, new), MODEL])


@pytest.mark.xfail(strict=True, reason="ngspice reads an unknown scale suffix as none, so 5q is taken as "
                                       "5 A and the run prints figures; the runner does not check the bias")
def test_garbled_bias_suffix_raises(tmp_path):
    bias = garbled(tmp_path, BIAS, ".param ibias = 5u", ".param ibias = 5q")
    with pytest.raises(ngspice.SimulationError):
        values = run("supply", tmp_path / "run", includes=[bias, MODEL])
        print(f"idd_ua {values['idd_ua']:.6g} from a bias of 5q")


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_garbled_model_raises(tmp_path, bench):
    model = garbled(tmp_path, MODEL, "gz vcm z p vcm {gm1}", "gz vcm z p vcm")
    with pytest.raises(ngspice.SimulationError):
        run(bench, tmp_path / "run", includes=[BIAS, model])


# Measures out of the sweep: 4*f3 above 100 MHz, f3 above the tune bench's
# 20 MHz at every point, or at tune_9 only.
@pytest.mark.parametrize("bench, model, params", [
    ("response", MODEL, {"ideal_fc": 30e6}),
    ("tune", MODEL, {"ideal_fc": 30e6}),
    ("tune", FOLLOW, {"follow_nominal": NOMINAL, "tune_9": "120u"}),
])
def test_measure_out_of_sweep_raises(tmp_path, bench, model, params):
    with pytest.raises(ngspice.SimulationError, match="measure"):
        run(bench, tmp_path / "run", model=model, params=params)
