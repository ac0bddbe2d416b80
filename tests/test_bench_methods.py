# Noise, THD, tuning and supply bench methods
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import constants
from scipy.integrate import solve_ivp

from ennet import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
MODEL = ROOT / "models" / "khn_ideal.sp"
BIAS = CASES / "bench_bias.sp"
TUNE_BIAS = CASES / "tune_bias.sp"

NOISE_FIGURES = ["lp_noise_na"]
THD_FIGURES = ["lp_thd_pct", "lp_hd2_pct", "lp_hd3_pct", "lp_peak_ua"]
TUNE_FIGURES = ["f0_low_mhz", "f0_high_mhz", "q_min", "q_max", "f0_split_top_pct", "s_f0_ib"]
SUPPLY_FIGURES = ["idd_ua", "lp_dc_ua"]


def parameters(path):
    """Return the .param values of a bias file, which are plain numbers or microamperes."""
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            match = re.fullmatch(r"\.param (\w+) = ([0-9.]+)(u?)", line.strip())
            assert match, f"unparsed line in {path}: {line}"
            name, number, micro = match.groups()
            values[name] = float(number) * (1e-6 if micro else 1.0)
    return values


# supply and bias of the runs, VDD being the runner's default
VDD = 1.2
VCM = parameters(BIAS)["vcm"]
IBIAS = parameters(BIAS)["ibias"]
TUNE = [parameters(TUNE_BIAS)[f"tune_{point}"] for point in range(1, 10)]
assert TUNE == sorted(TUNE)

# The benches set no temperature, so ngspice runs at its default of 27 C.
TEMPERATURE = constants.zero_Celsius + 27
NOISE_BAND = 2e6 - 1e3

# Design point of the ideal model and its stand-ins
F0 = 1e6
Q = 1 / math.sqrt(2)
GM1 = 75e-6
GM2 = 2 * GM1
CAP1 = GM1 * Q / (2 * math.pi * F0)
CAP2 = GM2 / (Q * 2 * math.pi * F0)

# IBIAS pin current at which the tune stand-in sits at 1 MHz
NOMINAL = 5e-6


def check_temperature(run_dir):
    log = (run_dir / "ngspice.log").read_text()
    assert "TEMP = 27.000000" in log, "the run is not at 27 C"


def garbled_model(tmp_path):
    text = MODEL.read_text()
    assert "gz vcm z p_lag vcm {gm1}" in text
    garbled = tmp_path / "khn_ideal.sp"
    garbled.write_text(text.replace("gz vcm z p_lag vcm {gm1}", "gz vcm z p_lag vcm"))
    return garbled


def test_noise_of_resistor(tmp_path):
    resistance = 10e3
    print(f"running benches/noise.sp on a {resistance / 1e3:g} kohm resistor on LP at 27 C")
    values = ngspice.run(BENCHES / "noise.sp", tmp_path / "run",
                         includes=[BIAS, CASES / "noise_resistor.sp"], figures=NOISE_FIGURES,
                         params={"noise_resistor": resistance})
    check_temperature(tmp_path / "run")
    expected = 1e9 * math.sqrt(4 * constants.k * TEMPERATURE / resistance * NOISE_BAND)

    print(f"lp_noise_na bench {values['lp_noise_na']:.5f}   sqrt(4kT/R x band) {expected:.5f}")
    assert values["lp_noise_na"] == pytest.approx(expected, rel=1e-3)


def test_noise_of_diode(tmp_path):
    saturation = 40e-15
    print(f"running benches/noise.sp on a diode of IS = {saturation:g} A from VDD to LP at 27 C")
    values = ngspice.run(BENCHES / "noise.sp", tmp_path / "run",
                         includes=[BIAS, CASES / "noise_diode.sp"], figures=NOISE_FIGURES,
                         params={"noise_diode_is": saturation})
    check_temperature(tmp_path / "run")

    # diode current at VDD - VCM
    thermal_voltage = constants.k * TEMPERATURE / constants.e
    current = saturation * math.expm1((VDD - VCM) / thermal_voltage)
    expected = 1e9 * math.sqrt(2 * constants.e * current * NOISE_BAND)

    print(f"diode current {1e6 * current:.4f} uA")
    print(f"lp_noise_na bench {values['lp_noise_na']:.5f}   sqrt(2qI x band) {expected:.5f}")
    assert values["lp_noise_na"] == pytest.approx(expected, rel=1e-3)


def test_noise_band_edges(tmp_path):
    resistance = 10e3
    print("running benches/noise.sp on a flat 4kT/R density to read the band it integrates")
    values = ngspice.run(BENCHES / "noise.sp", tmp_path / "run",
                         includes=[BIAS, CASES / "noise_resistor.sp"], figures=NOISE_FIGURES,
                         params={"noise_resistor": resistance})
    density = 4 * constants.k * TEMPERATURE / resistance
    band = (1e-9 * values["lp_noise_na"])**2 / density
    print(f"band bench {band / 1e3:.2f} kHz   1 kHz to 2 MHz {NOISE_BAND / 1e3:.2f} kHz")
    assert band == pytest.approx(NOISE_BAND, rel=1e-4)


def test_noise_missing_model_raises(tmp_path):
    print("running benches/noise.sp on a model file that does not exist")
    with pytest.raises(FileNotFoundError):
        ngspice.run(BENCHES / "noise.sp", tmp_path / "run", includes=[BIAS, tmp_path / "missing.sp"],
                    figures=NOISE_FIGURES)


def test_noise_garbled_model_raises(tmp_path):
    print("running benches/noise.sp on the ideal model with the gz value removed")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(BENCHES / "noise.sp", tmp_path / "run", includes=[BIAS, garbled_model(tmp_path)],
                    figures=NOISE_FIGURES)


def test_thd_of_linear_model(tmp_path):
    print("running benches/thd.sp on the linear ideal model, 5 uA at 100 kHz")
    values = ngspice.run(BENCHES / "thd.sp", tmp_path / "run", includes=[BIAS, MODEL],
                         figures=THD_FIGURES)
    for name in THD_FIGURES:
        print(f"{name:12s} {values[name]:.6g}")
    assert values["lp_thd_pct"] < 0.01
    assert values["lp_hd2_pct"] < 0.01
    assert values["lp_hd3_pct"] < 0.01
    assert values["lp_peak_ua"] == pytest.approx(5.0, rel=0.01)


def tanh_loop(tail):
    """Harmonics of LP and the fundamental of node z from the node equations of the tanh loop."""
    omega = 2 * math.pi * 100e3

    def law(voltage):
        return tail * np.tanh(GM2 * voltage / tail)

    def currents(time, state):
        voltage_p, voltage_z = state
        into_p = 5e-6 * math.sin(omega * time) - GM1 * voltage_p - law(voltage_z)
        return [into_p / CAP1, GM1 * voltage_p / CAP2]

    # same two periods and grid as the bench
    times = 30e-6 + 5e-9 * np.arange(4000)
    solution = solve_ivp(currents, (0, 50e-6), [0.0, 0.0], method="DOP853", t_eval=times,
                         rtol=1e-10, atol=1e-14)
    assert solution.success, solution.message

    # Two periods put harmonic n in bin 2n.
    lp = np.abs(np.fft.rfft(law(solution.y[1]))) * 2 / len(times)
    swing = np.abs(np.fft.rfft(solution.y[1]))[2] * 2 / len(times)
    return lp[[2, 4, 6, 8, 10]], swing


def open_loop_hd3(tail, swing):
    phase = 2 * math.pi * np.arange(1024) / 1024
    spectrum = np.abs(np.fft.rfft(np.tanh(GM2 * swing * np.sin(phase) / tail)))
    return spectrum[3] / spectrum[1]


def test_thd_of_tanh_model(tmp_path):
    tail = 10e-6
    print(f"running benches/thd.sp on the ideal model with a tanh gm2 stage of {tail * 1e6:g} uA tail")
    values = ngspice.run(BENCHES / "thd.sp", tmp_path / "run", includes=[BIAS, CASES / "khn_tanh.sp"],
                         figures=THD_FIGURES, params={"tanh_tail": tail})

    # separate calculation of the same loop
    harmonics, swing = tanh_loop(tail)
    expected = {
        "lp_thd_pct": 100 * math.sqrt(np.sum(harmonics[1:]**2)) / harmonics[0],
        "lp_hd2_pct": 100 * harmonics[1] / harmonics[0],
        "lp_hd3_pct": 100 * harmonics[2] / harmonics[0],
        "lp_peak_ua": 1e6 * harmonics[0],
    }
    for name in THD_FIGURES:
        print(f"{name:12s} bench {values[name]:.6g}   solve_ivp {expected[name]:.6g}")
    estimate = 0.42 * 100 * open_loop_hd3(tail, swing)
    print(f"estimate 0.42 x open-loop HD3 at a z swing of {1e3 * swing:.2f} mV: {estimate:.4g} %")

    assert values["lp_thd_pct"] == pytest.approx(expected["lp_thd_pct"], rel=0.05)
    assert values["lp_hd3_pct"] == pytest.approx(expected["lp_hd3_pct"], rel=0.05)
    assert values["lp_peak_ua"] == pytest.approx(expected["lp_peak_ua"], rel=0.01)

    # An odd law makes no HD2.
    assert values["lp_hd2_pct"] < 0.001 * values["lp_hd3_pct"]


def test_thd_missing_model_raises(tmp_path):
    print("running benches/thd.sp on a model file that does not exist")
    with pytest.raises(FileNotFoundError):
        ngspice.run(BENCHES / "thd.sp", tmp_path / "run", includes=[BIAS, tmp_path / "missing.sp"],
                    figures=THD_FIGURES)


def run_tune(run_dir, params):
    print(f"running benches/tune.sp on the stand-in that follows IBIAS with {params}")
    return ngspice.run(BENCHES / "tune.sp", run_dir,
                       includes=[BIAS, TUNE_BIAS, CASES / "khn_follow.sp"], figures=TUNE_FIGURES,
                       params={"follow_nominal": NOMINAL, **params})


def check_tune(values, expected):
    for name, value in expected.items():
        print(f"{name:16s} bench {values[name]:10.5g}   expected {value:10.5g}")
    for name, value in expected.items():
        if name == "f0_split_top_pct":
            assert values[name] == pytest.approx(value, abs=0.1), name
        elif name == "s_f0_ib":
            assert values[name] == pytest.approx(value, rel=0.01), name
        else:
            assert values[name] == pytest.approx(value, rel=0.002), name


def test_tune_follows_bias(tmp_path):
    values = run_tune(tmp_path / "run", {})

    # f0 follows IBIAS from 1 MHz at the nominal current, and Q stays put
    check_tune(values, {
        "f0_low_mhz": TUNE[0] / NOMINAL,
        "f0_high_mhz": TUNE[-1] / NOMINAL,
        "q_min": Q,
        "q_max": Q,
        "f0_split_top_pct": 0.0,
        "s_f0_ib": 1.0,
    })


def test_tune_prints_every_point(tmp_path):
    names = [f"{figure}_{point}" for point in range(1, 10) for figure in ("f0_lp", "f0_bp", "q")]
    print("running benches/tune.sp on the stand-in with LP 20 % above BP")
    values = ngspice.run(BENCHES / "tune.sp", tmp_path / "run",
                         includes=[BIAS, TUNE_BIAS, CASES / "khn_follow.sp"], figures=TUNE_FIGURES + names,
                         params={"follow_nominal": NOMINAL, "follow_lp_scale": 1.2, "follow_bp_scale": 1.0})

    # each point's f0 in MHz follows its own IBIAS, so a swapped point or output shows
    for point, current in enumerate(TUNE, start=1):
        expected = current / NOMINAL
        print(f"point {point}: LP {values[f'f0_lp_{point}']:.5g} BP {values[f'f0_bp_{point}']:.5g} "
              f"Q {values[f'q_{point}']:.5g}, expected LP {1.2 * expected:.5g} BP {expected:.5g}")
        assert values[f"f0_lp_{point}"] == pytest.approx(1.2 * expected, rel=0.002)
        assert values[f"f0_bp_{point}"] == pytest.approx(expected, rel=0.002)
        assert values[f"q_{point}"] == pytest.approx(Q, rel=0.002)


@pytest.mark.parametrize("lp_scale, bp_scale", [(1.2, 0.8), (0.8, 1.2)])
def test_tune_picks_f0(tmp_path, lp_scale, bp_scale):
    values = run_tune(tmp_path / "run", {"follow_lp_scale": lp_scale, "follow_bp_scale": bp_scale})

    # higher f0 at the lowest bias, lower one at the highest
    low_output = "LP" if lp_scale > bp_scale else "BP"
    high_output = "LP" if lp_scale < bp_scale else "BP"
    print(f"f0_low_mhz should come from {low_output}, f0_high_mhz from {high_output}")
    check_tune(values, {
        "f0_low_mhz": max(lp_scale, bp_scale) * TUNE[0] / NOMINAL,
        "f0_high_mhz": min(lp_scale, bp_scale) * TUNE[-1] / NOMINAL,
        "f0_split_top_pct": 200 * abs(lp_scale - bp_scale) / (lp_scale + bp_scale),
        "s_f0_ib": 1.0,
    })


@pytest.mark.parametrize("damping, sense", [(0, "rises"), (2, "falls")])
def test_tune_picks_q(tmp_path, damping, sense):
    values = run_tune(tmp_path / "run", {"follow_damping": damping})

    # Q follows IBIAS^(1 - damping) from Q at the nominal current
    ends = [Q * (current / NOMINAL)**(1 - damping) for current in (TUNE[0], TUNE[-1])]
    print(f"Q {sense} with IBIAS, from {ends[0]:.4f} to {ends[1]:.4f}")
    check_tune(values, {
        "f0_low_mhz": TUNE[0] / NOMINAL,
        "f0_high_mhz": TUNE[-1] / NOMINAL,
        "q_min": min(ends),
        "q_max": max(ends),
    })


# Missing measures: LP phase out of the sweep at every point, BP upper half-power
# point out of the sweep at every point, or either one only at the top of the list.
# A failed f_hi at tune_9 alone leaves the tune_8 value in place, so the bench
# still prints all six figures and only ngspice's error line stops the run.
@pytest.mark.parametrize("case, params", [
    ("LP f0 at 400 MHz and above", {"follow_lp_scale": 1000}),
    ("BP f0 at 400 MHz and above", {"follow_bp_scale": 1000}),
    ("LP f0 at 120 MHz at tune_9 only", {"tune_9": "150u", "follow_lp_scale": 4}),
    ("BP upper edge at 116 MHz at tune_9 only", {"tune_9": "300u"}),
])
def test_tune_missing_measure_raises(tmp_path, case, params):
    print(f"{case}, beyond the 100 MHz sweep")
    with pytest.raises(ngspice.SimulationError, match="measure"):
        run_tune(tmp_path / "run", params)


def test_tune_missing_model_raises(tmp_path):
    print("running benches/tune.sp on a model file that does not exist")
    with pytest.raises(FileNotFoundError):
        ngspice.run(BENCHES / "tune.sp", tmp_path / "run",
                    includes=[BIAS, TUNE_BIAS, tmp_path / "missing.sp"], figures=TUNE_FIGURES)


def run_supply(run_dir, sink, lp):
    print(f"running benches/supply.sp on a {sink * 1e6:g} uA sink with {lp * 1e6:g} uA out of LP")
    values = ngspice.run(BENCHES / "supply.sp", run_dir, includes=[BIAS, CASES / "khn_supply.sp"],
                         figures=SUPPLY_FIGURES, params={"supply_sink": sink, "supply_lp": lp})

    # The bench's IBIAS source draws from VDD too.
    expected = {"idd_ua": 1e6 * (sink + IBIAS), "lp_dc_ua": 1e6 * lp}
    for name in SUPPLY_FIGURES:
        print(f"{name:10s} bench {values[name]:10.5g}   expected {expected[name]:10.5g}")
    for name in SUPPLY_FIGURES:
        assert values[name] == pytest.approx(expected[name], rel=1e-4), name
    return values


def test_supply_currents(tmp_path):
    run_supply(tmp_path / "run", 100e-6, 20e-6)


def test_supply_sense(tmp_path):
    more = run_supply(tmp_path / "more", 100e-6, 20e-6)
    less = run_supply(tmp_path / "less", 40e-6, -15e-6)

    # signs and order
    assert more["lp_dc_ua"] > 0 > less["lp_dc_ua"]
    assert more["idd_ua"] > less["idd_ua"] > 0


def test_supply_missing_model_raises(tmp_path):
    print("running benches/supply.sp on a model file that does not exist")
    with pytest.raises(FileNotFoundError):
        ngspice.run(BENCHES / "supply.sp", tmp_path / "run", includes=[BIAS, tmp_path / "missing.sp"],
                    figures=SUPPLY_FIGURES)
