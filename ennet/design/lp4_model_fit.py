# Fit of the low-pass's two-section model
import argparse
import math
import shutil
import sys
from pathlib import Path

from scipy import optimize

from .. import ngspice
from ..blocks import khn
from . import lp4_sections
from .lp4_sections import (AC_BENCH, BIASES, CELLS, StudyError, block_biases, check_netlist, run_point,
                           section_wrapper)

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "models" / "khn_lp4_model.sp"
SUPPLY_BENCH = ROOT / "benches" / "lp4" / "supply.sp"

# subcircuits of the sections, high-Q first
SECTIONS = CELLS
AC_FIGURES = ("f0_lp_mhz", "q_bp")

# IBIAS diode's thermal voltage at the model's 300.15 K
THERMAL = 8.617333262e-5 * 300.15


class FitError(RuntimeError):
    pass


def section_files(folder):
    """Each section's netlist in a folder of sections extracted alone, by section."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FitError(f"no folder of sections {folder}: signoff extract writes build/extracted")
    files = {section: folder / f"{subckt}.spice" for section, subckt in SECTIONS.items()}
    for section, path in files.items():
        check_netlist(path, SECTIONS[section])
    return files


def measure(netlist, build, sections_folder=None, command="ennet.design.lp4_model_fit"):
    """Each section's f0 and Q alone at half the block's IBIAS, and the IBIAS pin voltage of the whole netlist,
    at tt at the nominal bias and both ends of the tuning list. Each section is read out of the whole netlist,
    or out of its own file in sections_folder."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FitError(f"no netlist {netlist}: make build writes the schematic one")
    if sections_folder is None:
        sources = {section: netlist for section in SECTIONS}
    else:
        sources = {section: path.resolve() for section, path in section_files(sections_folder).items()}
    biases, vcm = block_biases(khn.lp4_sizings())
    corners = {corner[0]: corner for corner in ngspice.corners(lp4_sections.LIMITS)}
    if "tt" not in corners:
        raise FitError(f"{lp4_sections.LIMITS} has no corner tt")
    runs = Path(build).resolve() / "lp4_model_fit"
    shutil.rmtree(runs, ignore_errors=True)

    # Both bias diodes sit on the one pin and are drawn alike, so each section runs alone at half.
    sections = {}
    for section, subckt in SECTIONS.items():
        wrapper = section_wrapper(runs / "wrappers" / f"{section}.spice", subckt, command)
        sections[section] = {}
        for bias in BIASES:
            print(f"lp4 model fit: ac at tt, {section} section, {bias} bias", flush=True)
            sections[section][bias] = run_point(runs / f"{section}_{bias}", AC_BENCH, [sources[section], wrapper],
                                                corners["tt"], biases[bias] / 2, vcm, AC_FIGURES)

    # pin voltage at both ends of the list
    pin = {}
    for bias in ("lowest", "highest"):
        print(f"lp4 model fit: supply at tt, {bias} bias", flush=True)
        pin[bias] = run_point(runs / f"supply_{bias}", SUPPLY_BENCH, [netlist], corners["tt"], biases[bias], vcm,
                              ("ibias_v",))["ibias_v"]
    return biases, sections, pin


def powers(points, nominal_ua):
    """The powers of f0 = f0_nom (I/I_nom)^alpha below and above the nominal point, each through the nominal
    point and one end of the tuning list."""
    f0 = points["nominal"]["f0_lp_mhz"]
    return tuple(math.log(points[bias]["f0_lp_mhz"] / f0) / math.log(points[bias]["ibias_ua"] / nominal_ua)
                 for bias in ("lowest", "highest"))


def diode(low, high, v_low, v_high):
    """Is and n of a diode I = Is (exp(V / n Vt) - 1) through two points."""
    if not 0 < v_low < v_high:
        raise FitError(f"the IBIAS pin voltage {v_low} to {v_high} V does not rise with the current")

    # The -1 matters at the lowest bias, where the current is only some ten times Is, so Is is solved for.
    def mismatch(log_is):
        saturation = math.exp(log_is)
        return v_high * math.log1p(low / saturation) - v_low * math.log1p(high / saturation)
    bounds = (math.log(low) - 60, math.log(high) + 20)
    if mismatch(bounds[0]) * mismatch(bounds[1]) > 0:
        raise FitError(f"no diode passes through {v_low} V at {low:.4g} A and {v_high} V at {high:.4g} A")
    saturation = math.exp(optimize.brentq(mismatch, *bounds, xtol=1e-12))
    return saturation, v_low / (THERMAL * math.log1p(low / saturation))


def fit(biases, sections, pin, ratios):
    """Instance values of both sections: f0 and Q at the nominal bias, the powers of f0 below and above it,
    gm2/gm1 and the IBIAS diode."""
    for name in ("lowest", "nominal", "highest"):
        if name not in biases:
            raise FitError(f"no {name} bias")
    if not biases["lowest"] < biases["nominal"] < biases["highest"]:
        raise FitError(f"the biases {biases} do not rise")
    low, high = biases["lowest"] * 1e-6, biases["highest"] * 1e-6

    # Both diodes take half the pin current at the same voltage.
    try:
        diode_is, diode_n = diode(low / 2, high / 2, pin["lowest"], pin["highest"])
    except KeyError as error:
        raise FitError(f"no IBIAS pin voltage at the {error.args[0]} bias") from None

    values = {}
    for section in SECTIONS:
        try:
            figures = sections[section]
            points = {bias: {"ibias_ua": biases[bias] / 2, **{name: figures[bias][name] for name in AC_FIGURES}}
                      for bias in BIASES}
        except KeyError as error:
            raise FitError(f"the {section} section has no figure {error.args[0]}") from None
        for bias, point in points.items():
            if not all(math.isfinite(point[name]) and point[name] > 0 for name in AC_FIGURES):
                raise FitError(f"the {section} section at the {bias} bias has {point}")
        i_nom = biases["nominal"] / 2
        alpha_low, alpha_high = powers(points, i_nom)
        values[section] = {
            "f0": points["nominal"]["f0_lp_mhz"] * 1e6, "q": points["nominal"]["q_bp"],
            "i_nom": i_nom * 1e-6, "alpha_low": alpha_low, "alpha_high": alpha_high, "ratio": ratios[section],
            "diode_is": diode_is, "diode_n": diode_n,
            "measured": points,
        }
    return values


def instance(name, pins, values):
    fields = " ".join(f"{key}={values[key]:.6g}" for key in ("f0", "q", "i_nom", "alpha_low", "alpha_high",
                                                                 "ratio", "diode_is", "diode_n"))
    return f"{name} {pins} khn_section_va {fields}"


def model_text(values, command, netlist, commit, sections_folder=None):
    """Text of models/khn_lp4_model.sp."""
    if sections_folder is None:
        fitted = [f"* Fitted on the tree of {commit} to {netlist} at tt and 27 C: each section alone on the"]
    else:
        fitted = [f"* Fitted on the tree of {commit} at tt and 27 C to the sections in {sections_folder}",
                  f"* and to {netlist}: each section alone on the"]
    lines = [f"* Fourth-order low-pass as two Verilog-A KHN sections",
             f"* Generated by {command}. Do not edit: change the script and run it again.",
             *fitted,
             "* biquad's ac bench at half the block's IBIAS, at the nominal bias and both ends of the tuning",
             "* list, and the IBIAS pin voltage on the low-pass's supply bench at both ends. f0 follows one",
             "* power of the bias below the nominal point and another above, each through one end.",
             "* The section model is compiled by OpenVAF into build/va/khn_section.osdi, which the run",
             "* folder's .spiceinit loads with the osdi command before ngspice reads this file.",
             "*"]
    for section, label in (("high_q", "high-Q"), ("low_q", "low-Q")):
        measured = values[section]["measured"]
        shown = ", ".join(f"{bias} {point['ibias_ua']:.4g} uA {point['f0_lp_mhz']:.4f} MHz Q {point['q_bp']:.4f}"
                          for bias, point in measured.items())
        lines.append(f"* {label} section measured: {shown}")
    lines += [".model khn_section_va khn_section",
              ".subckt khn_lp4 VDD VSS IBIAS VCM IN LP",
              "",
              "* high-Q section first, its LP current into IN of the low-Q section",
              instance("N1", "VDD VSS IBIAS VCM IN MID", values["high_q"]),
              instance("N2", "VDD VSS IBIAS VCM MID LP", values["low_q"]),
              ".ends khn_lp4"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the two-section Verilog-A model of khn_lp4 at tt")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--sections", help="folder of khn_lp4_s1.spice and khn_lp4_s2.spice, each section "
                                           "extracted alone, read in place of the sections in --netlist")
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", default=str(MODEL))
    args = parser.parse_args(argv)
    command = f"python3 -m ennet.design.lp4_model_fit --netlist {args.netlist} --build {args.build}"
    if args.sections is not None:
        command += f" --sections {args.sections}"

    try:
        commit = lp4_sections.revision()
        ratios = dict(zip(SECTIONS, (khn.gm2_units(sizing) for sizing in khn.lp4_sizings())))
        biases, sections, pin = measure(args.netlist, args.build, args.sections, command)
        values = fit(biases, sections, pin, ratios)
        text = model_text(values, command, args.netlist, commit, args.sections)
    except (FitError, StudyError, ngspice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"lp4 model fit: {error}", flush=True)
        print("LP4 MODEL FIT FAIL", flush=True)
        return 1

    for section, found in values.items():
        print(f"lp4 model fit: {section}: f0 {found['f0'] / 1e6:.4f} MHz, Q {found['q']:.4f}, "
              f"alpha {found['alpha_low']:.4f} below and {found['alpha_high']:.4f} above, "
              f"gm2/gm1 {found['ratio']:g}", flush=True)
    print(f"lp4 model fit: IBIAS diode n {values['high_q']['diode_n']:.4g}, "
          f"Is {values['high_q']['diode_is']:.4g} A each", flush=True)
    Path(args.output).write_text(text)
    print(f"lp4 model fit: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
