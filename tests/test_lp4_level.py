# Low-pass input level for 1 % THD
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from ennet import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lp4" / "thd_level.sp"
CASES = ROOT / "tests" / "cases"
BIAS = CASES / "lp4_bench_bias.sp"
FOLLOW = CASES / "lp4_follow.sp"
POLY = CASES / "lp4_poly.sp"

# amplitude list of the bench, in microamperes
LEVELS = [2, 2.5, 3, 3.5, 4, 5, 6, 8, 10, 15, 20]
THD_FIGURES = [f"lp_thd_{round(1000 * level)}na_pct" for level in LEVELS]

# design point of the follow stand-in at its nominal IBIAS
FC = 1e6
Q1 = 0.5412
Q2 = 1.3066
GM1 = 75e-6
GM2 = 2 * GM1
NOMINAL = 5e-6

# tone and measured window of the bench
TONE = 800e3
WINDOW = 5e-6 + 1.25e-9 * np.arange(4000)


def figures_to(thd):
    """The figures that the bench prints for a THD list: each level up to the first over 1 %, and the
    crossing."""
    over = next(index for index, value in enumerate(thd) if value > 1)
    return THD_FIGURES[:over + 1] + ["in_max_ua"]


def run(run_dir, model, params, figures, includes=None):
    print(f"running benches/lp4/thd_level.sp on {model.name} with {params}")
    return ngspice.run(BENCH, run_dir, includes=includes or [BIAS, model], figures=figures, params=params)


def crossing(thd):
    """Amplitude where a THD list first goes over 1 %, interpolated as the bench does, or None."""
    over = next((index for index, value in enumerate(thd) if value > 1), None)
    if not over:
        return None
    low = over - 1
    slope = (LEVELS[over] - LEVELS[low]) / (thd[over] - thd[low])
    return LEVELS[low] + (1 - thd[low]) * slope


def poly_thd(amplitude, cubic, quintic=0.0):
    """THD in % of x + cubic*x^3 + quintic*x^5 for a tone of this amplitude, by hand."""
    # sin^3 = (3 sin - sin 3)/4 and sin^5 = (10 sin - 5 sin 3 + sin 5)/16
    h1 = amplitude + 3 * cubic * amplitude**3 / 4 + 10 * quintic * amplitude**5 / 16
    h3 = -cubic * amplitude**3 / 4 - 5 * quintic * amplitude**5 / 16
    h5 = quintic * amplitude**5 / 16
    return 100 * math.hypot(h3, h5) / abs(h1)


def tanh_thd(amplitude, tail):
    """THD in % of LP from the node equations of the follow stand-in with tanh gm2 stages."""
    omega = 2 * math.pi * TONE
    w0 = 2 * math.pi * FC
    capacitors = [(GM1 * q / w0, GM2 / (q * w0)) for q in (Q2, Q1)]

    def law(voltage):
        return tail * np.tanh(GM2 * voltage / tail)

    def currents(time, state):
        current = amplitude * 1e-6 * math.sin(omega * time)
        slopes = []
        for (cap1, cap2), voltage_p, voltage_z in zip(capacitors, state[0::2], state[1::2]):
            slopes += [(current - GM1 * voltage_p - law(voltage_z)) / cap1, GM1 * voltage_p / cap2]
            current = law(voltage_z)
        return slopes

    solution = solve_ivp(currents, (0, 10e-6), [0.0] * 4, method="DOP853", t_eval=WINDOW,
                         rtol=1e-9, atol=1e-13)
    assert solution.success, solution.message

    # Four periods put harmonic n in bin 4n.
    lp = np.abs(np.fft.rfft(law(solution.y[3]))) * 2 / len(WINDOW)
    harmonics = lp[[4, 8, 12, 16, 20]]
    return 100 * math.sqrt(np.sum(harmonics[1:]**2)) / harmonics[0]


def check_list(values, expected, rel):
    """Check the printed THD figures against the expected list; the list stops at the first over 1 %."""
    printed = [(name, value) for name, value in zip(THD_FIGURES, expected) if name in values]
    for name, value in printed:
        print(f"{name:18s} bench {values[name]:10.5g}   expected {value:10.5g}")
    assert [name for name, _ in printed] == figures_to(expected)[:-1]
    for name, value in printed:
        assert values[name] == pytest.approx(value, rel=rel), name


def check_pair(values, expected, low, high):
    """Check in_max_ua against the expected figure and the pair of levels around it."""
    bench = values["in_max_ua"]
    thd = [values[name] for name in THD_FIGURES if name in values]
    print(f"in_max_ua bench {bench:.5g}   expected {expected:.5g}   between {low} and {high} uA")
    assert bench == pytest.approx(expected, rel=1e-3)
    assert low < bench <= high

    # the bench's own figures give the same point
    assert bench == pytest.approx(crossing(thd), rel=1e-5)
    assert thd[LEVELS.index(low)] <= 1 < thd[LEVELS.index(high)]


def cubic_for(level, target):
    """Cubic coefficient that puts the THD at this level on the target, by hand."""
    return brentq(lambda cubic: poly_thd(level, cubic) - target, -0.2, -1e-9, xtol=1e-14)


# polynomial stand-in with figures by hand

# The crossing lies between the first pair and between the last pair, and each
# end is moved to just under 1 % or just over it.
@pytest.mark.parametrize("level, target, low, high", [
    (2, 0.98, 2, 2.5),
    (2.5, 1.5, 2, 2.5),
    (15, 0.8, 15, 20),
    (20, 1.02, 15, 20),
])
def test_poly_crossing_pair(tmp_path, level, target, low, high):
    cubic = cubic_for(level, target)
    expected = [poly_thd(amplitude, cubic) for amplitude in LEVELS]
    values = run(tmp_path / "run", POLY, {"poly_cubic": cubic}, figures_to(expected))
    check_list(values, expected, rel=1e-3)
    check_pair(values, crossing(expected), low, high)


# The THD goes over 1 % between 3 and 3.5 uA, back under at 6 uA and over again
# at 8 uA, so only the first crossing is the level up to which THD stays under
# 1 %, and the bench runs no level past it.
def test_poly_first_of_two_crossings(tmp_path):
    cubic, quintic = -0.005, 1.1e-4
    expected = [poly_thd(amplitude, cubic, quintic) for amplitude in LEVELS]
    print("THD by hand: " + ", ".join(f"{value:.3g}" for value in expected))
    assert [value > 1 for value in expected[:8]] == [False, False, False, True, True, True, False, True]

    values = run(tmp_path / "run", POLY, {"poly_cubic": cubic, "poly_quintic": quintic}, figures_to(expected))
    check_list(values, expected, rel=1e-3)
    check_pair(values, crossing(expected), 3, 3.5)
    assert "lp_thd_4000na_pct" not in (tmp_path / "run" / "ngspice.log").read_text()


@pytest.mark.parametrize("level, target, reason", [
    (2, 1.02, "already"),
    (20, 0.98, "stays at or under"),
])
def test_poly_no_crossing_fails(tmp_path, level, target, reason):
    cubic = cubic_for(level, target)
    with pytest.raises(ngspice.SimulationError, match=reason):
        values = run(tmp_path / "run", POLY, {"poly_cubic": cubic}, figures=THD_FIGURES[:1])
        print(f"in_max_ua {values.get('in_max_ua')} with THD {target} % at {level} uA")
    assert "in_max_ua =" not in (tmp_path / "run" / "ngspice.log").read_text()


# follow stand-in with tanh gm2 stages against solve_ivp

# A 20 uA tail puts the crossing between 6 and 8 uA.
def test_tanh_cascade(tmp_path):
    tail = 20e-6
    expected = [tanh_thd(amplitude, tail) for amplitude in LEVELS]
    values = run(tmp_path / "run", FOLLOW, {"follow_nominal": NOMINAL, "follow_tail": tail}, figures_to(expected))
    check_list(values, expected, rel=0.01)
    check_pair(values, crossing(expected), 6, 8)

    # The exact crossing lies a little above the interpolated one, because THD
    # grows about as the square of the amplitude there.
    exact = brentq(lambda amplitude: tanh_thd(amplitude, tail) - 1, 6, 8, xtol=1e-3)
    print(f"in_max_ua bench {values['in_max_ua']:.5g}   exact crossing by solve_ivp {exact:.5g}")
    assert values["in_max_ua"] == pytest.approx(exact, rel=0.05)
    assert values["in_max_ua"] <= exact


@pytest.mark.parametrize("tail, reason", [(1.0, "stays at or under"), (2e-6, "already")])
def test_tanh_no_crossing_fails(tmp_path, tail, reason):
    with pytest.raises(ngspice.SimulationError, match=reason):
        run(tmp_path / "run", FOLLOW, {"follow_nominal": NOMINAL, "follow_tail": tail}, figures=THD_FIGURES[:1])


# missing and garbled inputs
# The cubic puts the crossing between 2 and 2.5 uA, so that only the broken input can fail the run.
CROSSING = {"poly_cubic": -0.0083}
CROSSING_FIGURES = THD_FIGURES[:2] + ["in_max_ua"]


def test_missing_bias_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError) as error:
        run(tmp_path / "run", POLY, CROSSING, CROSSING_FIGURES, includes=[POLY])
    print(f"without the bias file: {error.value}")
    assert "in_max_ua lies" not in str(error.value)


def test_missing_model_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run(tmp_path / "run", POLY, CROSSING, CROSSING_FIGURES, includes=[BIAS, tmp_path / "missing.sp"])


def test_netlist_without_lp4_raises(tmp_path):
    # the biquad's ideal model defines khn_biquad only
    with pytest.raises(ngspice.SimulationError) as error:
        run(tmp_path / "run", POLY, CROSSING, CROSSING_FIGURES, includes=[BIAS, ROOT / "models" / "khn_ideal.sp"])
    print(f"without khn_lp4: {error.value}")
    assert "in_max_ua lies" not in str(error.value)


def test_garbled_model_raises(tmp_path):
    text = POLY.read_text()
    assert "bx x vss v = 1e6*i(vsense)" in text
    model = tmp_path / POLY.name
    model.write_text(text.replace("bx x vss v = 1e6*i(vsense)", "bx x vss v = 1e6*i(vsense"))
    with pytest.raises(ngspice.SimulationError) as error:
        run(tmp_path / "run", POLY, CROSSING, CROSSING_FIGURES, includes=[BIAS, model])
    print(f"with a garbled model line: {error.value}")
    assert "in_max_ua lies" not in str(error.value)
