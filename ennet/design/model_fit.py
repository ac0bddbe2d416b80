# Verilog-A model fit
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from .. import ngspice
from ..blocks import khn
from ..reports import caps_pf, feedforward_pf

ROOT = Path(__file__).resolve().parents[2]
FIT = ROOT / "models" / "khn_biquad_fit.vams"
EXTRACTED = ROOT / "build" / "extracted" / "khn_biquad.spice"

# the model's measurement grid, as fine as the ac bench's
GRID = np.logspace(3, 9, 6001)


class FitError(RuntimeError):
    pass


def response(gm1, wp, r2, c1, c2, frequencies, cff=0.0):
    """LP and BP of the model's small-signal loop: one pole a stage, R2 in series with C2 and Cff from p to z."""
    s = 2j * math.pi * frequencies
    lag = 1 / (1 + s / wp)
    gm2 = 2 * gm1
    z_admittance = 1 / (r2 + 1 / (s * c2))
    feed = s * cff

    # node z: gm1 lag Vp + s Cff (Vp - Vz) = Vz / Zc2
    # node p: s C1 Vp + s Cff (Vp - Vz) = Iin - gm1 lag Vp - gm2 lag Vz
    ratio = (gm1 * lag + feed) / (z_admittance + feed)
    vp = 1 / (s * c1 + feed + gm1 * lag + (gm2 * lag - feed) * ratio)
    vz = ratio * vp
    return gm2 * lag * vz, gm1 * lag * vp


def figures(gm1, wp, r2, c1, c2, cff=0.0):
    """f0 of LP (phase -90 degrees), f0 of BP (geometric mean of its -3 dB points) and Q, as the ac bench."""
    lp, bp = response(gm1, wp, r2, c1, c2, GRID, cff)
    phase = np.unwrap(np.angle(lp))
    crossing = np.nonzero((phase[:-1] > -math.pi / 2) & (phase[1:] <= -math.pi / 2))[0]
    magnitude = np.abs(bp)
    peak = int(np.argmax(magnitude))
    relative = magnitude / magnitude[peak]
    below = np.nonzero(relative[:peak] < 1 / math.sqrt(2))[0]
    above = np.nonzero(relative[peak:] < 1 / math.sqrt(2))[0]
    if not len(crossing) or not len(below) or not len(above):
        raise FitError(f"the model at gm1 {gm1:g}, wp {wp:g}, R2 {r2:g} has no f0 inside the grid")

    def cross(values, index, level):
        f1, f2 = GRID[index], GRID[index + 1]
        v1, v2 = values[index], values[index + 1]
        return f1 + (level - v1) * (f2 - f1) / (v2 - v1)

    f_lp = cross(phase, crossing[0], -math.pi / 2)
    f_lo = cross(relative, below[-1], 1 / math.sqrt(2))
    f_hi = cross(relative, peak + above[0] - 1, 1 / math.sqrt(2))
    f_bp = math.sqrt(f_lo * f_hi)
    return f_lp, f_bp, f_bp / (f_hi - f_lo)


def solve_point(f_lp, f_bp, q, c1, c2, cff=0.0):
    """gm1, pole and R2 at which the model reads the measured f0_lp, f0_bp and Q."""
    f0 = math.sqrt(f_lp * f_bp)
    guess = [math.log(2 * math.pi * f0 * math.sqrt(c1 * c2 / 2)), math.log(2 * math.pi * 30 * f0), math.log(50.0)]

    def error(x):
        got = figures(math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), c1, c2, cff)
        return [math.log(got[0] / f_lp), math.log(got[1] / f_bp), math.log(got[2] / q)]

    result = optimize.least_squares(error, guess, x_scale=[1, 1, 1], xtol=1e-12, ftol=1e-12, max_nfev=400)
    if max(abs(value) for value in result.fun) > 1e-4:
        raise FitError(f"no model fits f0_lp {f_lp:g}, f0_bp {f_bp:g}, Q {q:g}: residual {result.fun}")
    return [math.exp(value) for value in result.x]


def lp_noise(white, flicker, gm1, wp, r2, c1, c2, cff=0.0):
    """LP noise integrated over 1 kHz to 2 MHz for a current noise density put in at node p, in A rms."""
    frequencies = np.logspace(3, math.log10(2e6), 2001)
    lp, _ = response(gm1, wp, r2, c1, c2, frequencies, cff)
    density = (white + flicker / frequencies) * np.abs(lp) ** 2
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return math.sqrt(integrate(density, frequencies))


def run_benches(build, netlist):
    """Tune, noise, ac and supply at tt on the extracted netlist, with the project's runner."""
    bias = build / "spice" / "khn_bias.spice"
    header = ngspice.corner("tt", 27)
    runs = build / "model_fit"
    if runs.exists():
        subprocess.run(["rm", "-rf", str(runs)], check=True)
    names = [f"{figure}_{point}" for point in range(1, 10) for figure in ("f0_lp", "f0_bp", "q")]
    print("model fit: tune at tt", flush=True)
    tune = ngspice.run(ROOT / "benches" / "tune.sp", runs / "tune", includes=[bias, netlist], figures=names,
                       header=header)
    print("model fit: ac at tt, nominal bias", flush=True)
    nominal = ngspice.run(ROOT / "benches" / "ac.sp", runs / "ac", includes=[bias, netlist],
                          figures=["f0_lp_mhz", "f0_bp_mhz", "q_bp"], header=header)
    print("model fit: noise at tt", flush=True)
    noise = ngspice.run(ROOT / "benches" / "noise.sp", runs / "noise", includes=[bias, netlist],
                        figures=["lp_noise_na", "lp_density_1k_pa", "lp_density_10k_pa"], header=header)
    supply = {}
    for name in ("tune_1", "ibias", "tune_9"):
        print(f"model fit: supply at tt, IBIAS = {name}", flush=True)
        supply[name] = ngspice.run(ROOT / "benches" / "supply.sp", runs / f"supply_{name}",
                                   includes=[bias, netlist], figures=["idd_ua", "ibias_v"],
                                   params={} if name == "ibias" else {"ibias": f"{{{name}}}"}, header=header)
    return tune, nominal, noise, supply


def table_function(name, xs, ys):
    """A Verilog-A function that interpolates y over x on straight lines, extended past both ends."""
    lines = [f"    analog function real {name};", "        input x;", "        real x;", "        begin"]
    last = len(xs) - 2
    for index in range(last + 1):
        slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
        if index == last:
            keyword = "else" if last else ""
        else:
            keyword = ("if" if index == 0 else "else if") + f" (x < {xs[index + 1]:.9g})"
        if keyword:
            lines.append(f"            {keyword}")
        lines.append(f"                {name} = {ys[index]:.9g} + ({slope:.9g}) * (x - ({xs[index]:.9g}));")
    lines += ["        end", "    endfunction", ""]
    return lines


def fit(tune, nominal, noise, supply, sizing, run):
    """Text of khn_biquad_fit.vams."""
    c1, c2 = (value * 1e-12 for value in caps_pf(sizing))
    cff = feedforward_pf(sizing) * 1e-12
    bias = sizing["bias"]
    points = [(bias["tune_ua"][k - 1] * 1e-6, tune[f"f0_lp_{k}"] * 1e6, tune[f"f0_bp_{k}"] * 1e6, tune[f"q_{k}"])
              for k in range(1, 10)]
    points.append((bias["ibias_ua"] * 1e-6, nominal["f0_lp_mhz"] * 1e6, nominal["f0_bp_mhz"] * 1e6,
                   nominal["q_bp"]))
    points.sort()
    rows = []
    for ib, f_lp, f_bp, q in points:
        gm1, wp, r2 = solve_point(f_lp, f_bp, q, c1, c2, cff)
        print(f"model fit: IBIAS {ib * 1e6:7.3f} uA: gm1 {gm1 * 1e6:7.2f} uS, pole {wp / 2 / math.pi / 1e6:6.1f} MHz "
              f"({wp / (2 * math.pi * math.sqrt(f_lp * f_bp)):5.1f} f0), R2 {r2:6.1f} ohm", flush=True)
        rows.append((ib, gm1, wp, r2))

    # noise: flicker from 1 and 10 kHz, white from the integral at the nominal bias
    d1, d10 = noise["lp_density_1k_pa"] * 1e-12, noise["lp_density_10k_pa"] * 1e-12
    flicker = (d1 ** 2 - d10 ** 2) / (1 / 1e3 - 1 / 1e4)
    nominal_row = next(row for row in rows if abs(row[0] - bias["ibias_ua"] * 1e-6) < 1e-12)
    target = noise["lp_noise_na"] * 1e-9
    flicker_only = lp_noise(0.0, flicker, *nominal_row[1:], c1, c2, cff)
    if flicker_only >= target:
        raise FitError(f"the flicker term alone gives {flicker_only * 1e9:.2f} nA, above {target * 1e9:.2f} nA")
    white = optimize.brentq(lambda w: lp_noise(w, flicker, *nominal_row[1:], c1, c2, cff) - target, 0, 1e-18,
                            xtol=1e-32)

    # supply current besides IBIAS, a power of IBIAS through the three biases
    currents = np.array([sizing_current(bias, name) for name in ("tune_1", "ibias", "tune_9")])
    others = np.array([supply[name]["idd_ua"] * 1e-6 for name in ("tune_1", "ibias", "tune_9")]) - currents
    power, scale = np.polyfit(np.log(currents), np.log(others), 1)

    # IBIAS diode through its voltage at both ends of the list
    v_low, v_high = supply["tune_1"]["ibias_v"], supply["tune_9"]["ibias_v"]
    thermal = 8.617333262e-5 * 300.15
    slope = (v_high - v_low) / math.log(currents[2] / currents[0])
    diode_n = slope / thermal
    diode_is = currents[0] / (math.exp(v_low / slope) - 1)

    xs = [math.log(row[0]) for row in rows]
    lines = [
        "// Fitted constants and tables of models/khn_biquad.va",
        "// Generated by python3 -m ennet.design.model_fit. Do not edit: change the script and run it again.",
        f"// Fitted from {run}, on build/extracted/khn_biquad.spice at tt and 27 C: the tune, ac, noise",
        "// and supply benches through the project's ngspice runner, in build/model_fit/.",
        "",
        f"    // C1 and C2 at the typical MIM corner, from the sizing",
        f"    parameter real c1 = {c1:.6g};",
        f"    parameter real c2 = {c2:.6g};",
        "    // feed-forward capacitor from p to z at the typical MIM corner, from the sizing",
        f"    parameter real cff = {cff:.6g};",
        f"    // IBIAS diode, from the pin voltage at {currents[0] * 1e6:.3g} and {currents[2] * 1e6:.3g} uA (supply bench)",
        f"    parameter real diode_is = {diode_is:.6g};",
        f"    parameter real diode_n = {diode_n:.6g};",
        "    // supply current besides IBIAS, a power of IBIAS through the supply bench at both ends and the nominal",
        f"    parameter real supply_scale = {math.exp(scale):.6g};",
        f"    parameter real supply_power = {power:.6g};",
        f"    // current noise at node p in A^2/Hz: flicker from the noise bench's density at 1 and 10 kHz,",
        f"    // white so that LP integrates to its {noise['lp_noise_na']:.4g} nA from 1 kHz to 2 MHz",
        f"    parameter real noise_flicker = {flicker:.6g};",
        f"    parameter real noise_white = {white:.6g};",
        "",
        "    // gm1, the mirror pole and C2's series resistance against ln(IBIAS), through every point of",
        "    // the tune bench and the ac bench's nominal bias, each solved so that the model's f0_lp, f0_bp",
        "    // and Q equal the extracted biquad's",
    ]
    lines += table_function("fit_lngm1", xs, [math.log(row[1]) for row in rows])
    lines += table_function("fit_lnwp", xs, [math.log(row[2]) for row in rows])
    lines += table_function("fit_r2", xs, [row[3] for row in rows])
    lines += ["`define khn_fit_tables gm1 = exp(fit_lngm1(lnib)); wp = exp(fit_lnwp(lnib)); r2 = max(fit_r2(lnib), 1e-3);"]
    return "\n".join(lines) + "\n"


def sizing_current(bias, name):
    return (bias["ibias_ua"] if name == "ibias" else bias["tune_ua"][int(name.split("_")[1]) - 1]) * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the Verilog-A model to the extracted biquad at tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", default="a run of python3 -m ennet.design.model_fit")
    parser.add_argument("--output", default=str(FIT))
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()
    netlist = build / "extracted" / "khn_biquad.spice"
    try:
        if not netlist.is_file():
            raise FitError(f"{netlist} does not exist: run signoff extract signoff/khn.toml khn_biquad")
        tune, nominal, noise, supply = run_benches(build, netlist)
        text = fit(tune, nominal, noise, supply, khn.load_sizing(), args.run)
    except (FitError, ngspice.SimulationError, OSError) as error:
        print(f"model fit: {error}", flush=True)
        return 1
    Path(args.output).write_text(text)
    print(f"model fit: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
