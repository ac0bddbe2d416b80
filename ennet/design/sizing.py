# KHN biquad sizing
import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import MIM_AREA_F_UM2, MIM_EDGE_F_UM
from . import gmid
from ..primitives.row import strap_width
from .sensitivity import CORNERS as S_CORNERS, STEP as S_STEP, slope

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "ennet" / "blocks" / "khn_sizing.toml"
REPORT = ROOT / "doc" / "reports" / "sizing.md"
LIMITS = ROOT / "signoff" / "khn.limits.toml"

VDD = 1.2
VCM = 0.70
PEAK = 5e-6
TONE = 100e3
BOLTZMANN = 1.380649e-23

# Corner factors of the kit's cap_cmim model
CAP_CORNER = {None: 1.0, "typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# The bias current of the gm1 tail at scale 1, and the scale chosen from the trade table
IBIAS_UNIT_UA = 5.0
SCALE = 1.15
TRADE_SCALES = (0.9, 1.0, 1.1, 1.15, 1.2, 1.3)

# Gate lengths in um. The PMOS loads are at the shortest routed gate, which keeps their mirror
# pole high at the width that their VDSAT at the top of the list needs, and the NMOS flips long
# for flicker noise. The cascodes are short, so that their VGS and VDSAT leave room above the
# flips at the top of the list. The pairs are short, so that they stay in weak inversion at the
# top at the least width, and the tails long, so that the IBIAS diode's current density lifts its
# VGS at the bottom of the list and its copies follow it as closely as they can.
LENGTH = {"pair": 0.6, "load": 0.6, "flip": 2.0, "cascode": 0.6, "tail": 8.0}
DEVICE = {"pair": "nmos", "load": "pmos", "flip": "nmos", "cascode": "nmos", "tail": "nmos"}

# gm/ID of each group at the top of the tuning range at ss and 85 C, which sets its width. The
# plan asks for 10. The loads take 11, which lowers their VDSAT where the PMOS copies into the
# flips and the pairs below them have least room. The flips are held at 8, which keeps them
# narrow, so that their diodes' density lifts VGS at the bottom of the list. The cascodes take
# the flips' width, since the cascoded mirror draws both rows at one width, and the tails are as
# narrow as their straps allow (see Design).
GM_ID_TOP = {"load": 11.0, "flip": 8.0}

# gm/ID of the pair devices at the top of the tuning range at ss and 85 C: weak inversion there
# keeps gm following the tail current, so that the list spans the least. The trade table over it
# weighs THD, area and the mirror poles.
GM_ID_PAIR_TOP = 20.0
TRADE_PAIR_TOP = (14.0, 16.0, 18.0, 20.0, 22.0)

# rounds of the fixed point between the pair's width and the top of the list
PAIR_ROUNDS = 8

# Fingers of one unit device of the gm1 stage; the gm2 stage takes two units of every device.
FINGERS = {"pair": 2, "load": 2, "flip": 2, "cascode": 2, "tail": 4}

# Metal3 straps across the widest row of each group: D1 S D2 of a pair, IN, three copies and S of
# the first gm1 load, IN, both tails and S of the bias mirror, and IN and both copies on the cascode
# row of the first gm1 flip, which is drawn at the flip's width.
STRAPS = {"pair": 3, "load": 5, "flip": 3, "tail": 4}

# Feed-forward capacitor from p to z. Its zero at gm1/Cff gives node z a lead that follows the
# bias, as the mirror poles' lag does, so the f0 split is held over the whole tuning list. The
# value is set on the extracted biquad, whose wiring already cancels part of the lag, and the
# width is what the gap beside the VDTA holds.
FEEDFORWARD_FF = 415.0
FEEDFORWARD_WIDTH_UM = 5.3

# Nominal IBIAS over the calibrated one, read on the extracted biquad so that f0 of LP and BP lie
# the same distance either side of 1 MHz
EXTRACTED_TRIM = 1.008

# Capacitor units in columns of five, so the array is wide and low and the VDTA sits beside it
CAP_ROWS = 5

# Targets of the tuning list with 5 % margin on the row: the LP f0 at the top at ss and 85 C,
# the BP f0 at the bottom at ff and -20 C, the harder of the two at each end
F0_TOP_TARGET = 2.0e6 * 1.05
F0_BOTTOM_TARGET = 0.25e6 / 1.05
TUNE_POINTS = 9

# Rounds of the calibration on the schematic, and the slope of f0 on bias that each round assumes
CALIBRATION_ROUNDS = 4
CALIBRATION_SLOPE = 0.8

# the calibration's last runs measure S at the sensitivity study's corners and steps of IBIAS
CORNER_POINTS = {"tt": ("tt", 27), "ss_hot": ("ss", 85), "ff_cold": ("ff", -20)}


@dataclass(frozen=True)
class Section:
    """What one biquad section is sized for: f0 in Hz, Q, and gm2/gm1 as the gm2 stage's units of each gm1 device.
    q_trim is the schematic's Q over Q: a section whose Q falls after extraction is centred that much higher
    on the schematic, so the extracted section reads Q."""
    f0: float = 1.0e6
    q: float = 1 / math.sqrt(2)
    ratio: int = 2
    q_trim: float = 1.0

    def check(self):
        if not (math.isfinite(self.f0) and self.f0 > 0 and math.isfinite(self.q) and self.q > 0):
            raise ValueError(f"a section at f0 = {self.f0} Hz and Q = {self.q} cannot be sized")
        if not (math.isfinite(self.q_trim) and 0.8 <= self.q_trim <= 1.25):
            raise ValueError(f"a Q trim of {self.q_trim} lies outside 0.8 to 1.25")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, int) or not 1 <= self.ratio <= 8:
            raise ValueError(f"gm2/gm1 = {self.ratio} is not a whole count of units from 1 to 8")
        return self

    def aim(self):
        """Product of the unit counts that the counts are chosen near."""
        return COUNT_AIM * self.ratio

    @property
    def q_schematic(self):
        """The Q that the schematic is centred on."""
        return self.q * self.q_trim

    def title(self):
        if self == BIQUAD:
            return "KHN biquad sizing"
        trim = "" if self.q_trim == 1.0 else f", Q {self.q_schematic:.4g} on the schematic"
        return f"KHN biquad section sizing: f0 {self.f0 / 1e6:g} MHz, Q {self.q:g}{trim}, gm2/gm1 {self.ratio}"

    def arguments(self):
        """The sizing's command-line arguments for this section."""
        trim = "" if self.q_trim == 1.0 else f" --q-trim {self.q_trim:g}"
        return f" --f0 {self.f0:g} --q {self.q:g} --ratio {self.ratio}{trim}"


# the KHN biquad of release 1
BIQUAD = Section()

# Unit counts that the sizing may choose: both multiples of the array's rows, with at most one odd
# column count so both centroids fall on the middle column, and within this range in all. Of the
# counts whose Q lies within the tolerance, the product C1·C2 in units nearest the aim wins. C1·C2
# grows with gm2/gm1, and so does the aim, so the units keep about the biquad's size.
COUNT_RANGE = (30, 160)
COUNT_AIM = 200
COUNT_Q_TOLERANCE = 0.02


def counts_for(ratio, rows=CAP_ROWS, total=COUNT_RANGE, aim=2 * COUNT_AIM, tolerance=COUNT_Q_TOLERANCE):
    """C1 and C2 unit counts for a C1/C2 ratio: of those within the Q tolerance the product nearest the aim, else the nearest ratio."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"C1/C2 = {ratio} has no unit counts")
    candidates = []
    for first in range(rows, total[1], rows):
        for second in range(rows, total[1] - first + 1, rows):
            if first + second < total[0] or (first // rows) % 2 and (second // rows) % 2:
                continue

            # Q goes as the root of C1/C2
            error = abs(math.log(first / second / ratio)) / 2
            candidates.append((error, abs(math.log(first * second / aim)), first, second))
    close = [candidate for candidate in candidates if candidate[0] <= tolerance]
    if close:
        _, _, first, second = min(close, key=lambda candidate: (candidate[1], candidate[0], candidate[2]))
    else:
        _, _, first, second = min(candidates)
    return first, second


def snap(value, grid=0.05):
    return round(round(value / grid) * grid, 4)


class Design:
    """Widths, capacitors and bias of one scale of the biquad, with hand estimates of each row."""

    def __init__(self, table, scale=SCALE, calibration=None, pair_top=GM_ID_PAIR_TOP, section=BIQUAD, counts=None):
        self.table = table
        self.scale = scale
        self.section = section.check()
        self.counts = tuple(counts) if counts else counts_for(section.q_schematic**2 / section.ratio,
                                                              aim=section.aim())
        self.pair_top = pair_top
        self.calibration = dict(calibration or {"f0": 1.0})
        self.ibias = IBIAS_UNIT_UA * 1e-6 * scale
        self.unit_current = self.ibias / 2

        # The pair's width holds its gm/ID at the top of the list at ss and 85 C, and the top
        # follows from the capacitors, which follow from the pair's gm at tt: a fixed count of
        # rounds settles the three together.
        top_density = gmid.lookup(table, "nmos", "ss", 85, LENGTH["pair"], pair_top)["id_w_ua_um"]
        self.k_top = self.calibration.get("top") or 1.0
        for _ in range(PAIR_ROUNDS):
            self.width = {"pair": self.finger("pair", self.unit_current * self.k_top * 1e6 / top_density
                                              / FINGERS["pair"])}

            # capacitors from gm2 at tt, the unit from C1·C2 so the counts' ratio keeps f0
            self.gm1 = self.gm("pair", "tt", 27, 1.0)
            ratio, omega = section.ratio, 2 * math.pi * section.f0
            c2 = ratio * self.gm1 / (section.q_schematic * omega) * self.calibration["f0"]
            c1 = c2 * section.q_schematic**2 / ratio
            self.unit = self.cap_unit(math.sqrt(c1 * c2 / (self.counts[0] * self.counts[1])))
            if "top" in self.calibration:
                break
            self.k_top = self.solve_k("ss", 85, "wcs", F0_TOP_TARGET)

        # the bottom of the list, then every other width at the top end; the tails take the
        # least width that their straps allow, which raises the IBIAS diode's density most
        self.k_bottom = self.calibration.get("bottom") or self.solve_k("ff", -20, "bcs", F0_BOTTOM_TARGET)
        for group, target in GM_ID_TOP.items():
            current = self.unit_current * self.k_top
            density = gmid.lookup(table, DEVICE[group], "ss", 85, LENGTH[group], target)["id_w_ua_um"]
            self.width[group] = self.finger(group, current * 1e6 / density / FINGERS[group])
        self.width["tail"] = self.finger("tail", 0.0)
        self.width["cascode"] = self.width["flip"]

    # devices
    @staticmethod
    def finger(group, width):
        """Finger width on the grid, at least what the group's straps need."""
        return max(snap(width), strap_width(STRAPS[group]) if group in STRAPS else 0.0)

    def unit_width(self, group):
        return self.width[group] * FINGERS[group]

    def point(self, group, corner, temp, k, stage=1):
        """Operating point of one unit device of a group at bias factor k."""
        current = self.unit_current * k * (2 if group == "tail" else 1)
        density = current * 1e6 / self.unit_width(group)
        row = gmid.at_density(self.table, DEVICE[group], corner, temp, LENGTH[group], density)
        row["width_um"] = self.unit_width(group) * stage
        row["current"] = current * stage
        row["gm"] = row["gm_id_per_v"] * current * stage
        return row

    def gm(self, group, corner, temp, k):
        return self.point(group, corner, temp, k)["gm"]

    # capacitors
    @staticmethod
    def cap_unit(value):
        """Side of a square MIM unit of the given capacitance, on the 0.01 um grid."""
        a, b, c = MIM_AREA_F_UM2 * 1e-15, 4 * MIM_EDGE_F_UM * 1e-15, -value
        return round((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a), 2)

    def unit_cap(self, cap=None):
        return CAP_CORNER[cap] * MIM_AREA_F_UM2 * 1e-15 * self.unit**2 + 4 * MIM_EDGE_F_UM * 1e-15 * self.unit

    def hand_q(self):
        """Q of the counts and gm2/gm1 alone."""
        return math.sqrt(self.section.ratio * self.counts[0] / self.counts[1])

    def caps(self, cap=None):
        return self.counts[0] * self.unit_cap(cap), self.counts[1] * self.unit_cap(cap)

    # rows
    def f0(self, corner, temp, cap, k):
        """Hand f0 with the measured correction, from gm1 and gm2 = ratio·gm1."""
        c1, c2 = self.caps(cap)
        gm1 = self.gm("pair", corner, temp, k)
        return math.sqrt(gm1 * self.section.ratio * gm1 / (c1 * c2)) / (2 * math.pi) * self.calibration["f0"]

    def solve_k(self, corner, temp, cap, target):
        """Bias factor at which the hand f0 reaches a target, by bisection over a fixed count."""
        low, high = 0.05, 10.0
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.f0(corner, temp, cap, middle) < target:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def tune_list(self):
        """IBIAS list in uA, geometric from the bottom to the top end, which it includes."""
        ends = (self.k_bottom * self.ibias * 1e6, self.k_top * self.ibias * 1e6)
        return [round(value, 3) for value in np.geomspace(ends[0], ends[1], TUNE_POINTS)]

    def supply(self):
        it1, it2 = self.ibias, self.section.ratio * self.ibias
        return 3.5 * it1 + 3 * it2 + self.ibias

    def device_noise(self, group, corner, temp, stage, frequency):
        """Drain current noise density of one unit device, thermal and flicker, in A^2/Hz."""
        row = self.point(group, corner, temp, 1.0, stage)
        kelvin = temp + 273.15
        thermal = 4 * BOLTZMANN * kelvin * (2 / 3) * row["gm"]
        flicker = row["sfl_1k_a2hz"] * row["width_um"] / gmid.WIDTH * 1000 / frequency
        return thermal, flicker

    def noise(self, corner="tt", temp=27, cap=None):
        """Integrated LP noise from 1 kHz to 2 MHz in A rms, as (total, flicker part).

        Each device's drain noise reaches the copies that mirror it. The pair and the loads of a
        stage reach its plus and minus copies with opposite signs, a flip only the copy that it
        sinks, and a copy's own PMOS device and NMOS sink only that copy. Node p sees the minus
        copies of both stages, node z the plus copy of gm1, and LP the plus copy of gm2 directly.
        """
        frequency = np.geomspace(1e3, 2e6, 4000)
        s = 2j * math.pi * frequency
        c1, c2 = self.caps(cap)
        gm1 = self.gm("pair", corner, temp, 1.0)
        gm2 = self.section.ratio * gm1
        second = self.section.ratio
        denominator = s**2 * c1 * c2 + s * gm1 * c2 + gm1 * gm2
        into_p = gm1 * gm2 / denominator
        into_z = gm2 * (s * c1 + gm1) / denominator
        direct = np.ones_like(frequency)

        # (stage, groups of the source, transfer of its noise to LP)
        sources = [
            (1, ["pair", "pair", "load", "load"], into_z - into_p),
            (1, ["load", "flip"], into_p), (1, ["load", "flip"], into_z),
            (1, ["load", "flip"], into_z), (1, ["load", "flip"], into_p),
            (second, ["pair", "pair", "load", "load"], direct - into_p),
            (second, ["load", "flip"], into_p), (second, ["load", "flip"], direct),
            (second, ["load", "flip"], direct), (second, ["load", "flip"], into_p),
        ]
        total = flicker_total = 0.0
        for stage, groups, transfer in sources:
            thermal = flicker = 0.0
            for group in groups:
                t, f = self.device_noise(group, corner, temp, stage, frequency)
                thermal = thermal + t
                flicker = flicker + f
            gain = np.abs(transfer) ** 2
            total += np.trapezoid((thermal + flicker) * gain, frequency)
            flicker_total += np.trapezoid(flicker * gain, frequency)
        return math.sqrt(total), math.sqrt(flicker_total)

    def pair_hd3(self, corner="ss", temp=85):
        """Open-loop HD3 of the gm2 pair at the swing of node z that gives a 5 uA fundamental."""
        rows = gmid.curve(self.table, "nmos", corner, temp, LENGTH["pair"])
        scale = self.section.ratio * self.unit_width("pair") / gmid.WIDTH
        vgs, current = rows["vgs_v"], rows["id_a"] * scale
        tail = self.section.ratio * self.ibias

        def output(vd):
            # source voltage by bisection so that the two drains share the tail
            low, high = VCM - 1.0, VCM
            for _ in range(60):
                source = (low + high) / 2
                total = np.interp(VCM + vd / 2 - source, vgs, current) + np.interp(VCM - vd / 2 - source, vgs, current)
                low, high = (source, high) if total > tail else (low, source)
            return (np.interp(VCM + vd / 2 - source, vgs, current)
                    - np.interp(VCM - vd / 2 - source, vgs, current))

        phase = np.arange(256) * 2 * math.pi / 256

        def harmonics(amplitude):
            wave = np.array([output(amplitude * math.sin(angle)) for angle in phase])
            spectrum = np.abs(np.fft.rfft(wave)) * 2 / len(wave)
            return spectrum[1], spectrum[3]

        low, high = 1e-4, 0.3
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if harmonics(middle)[0] < PEAK else (low, middle)
        first, third = harmonics(low)
        return third / first, low

    def thd(self):
        """LP THD estimate at ss and 85 C: the pair's HD3 times the loop's 3 w / (Q w0)."""
        hd3, swing = self.pair_hd3()
        f0 = self.f0("ss", 85, "wcs", 1.0)
        return hd3 * 3 * TONE / (self.section.q * f0), hd3, swing

    def poles(self, corner, temp, k):
        """Lowest mirror pole in Hz at one corner and bias, from the devices' fT and fan-out."""
        lowest = math.inf
        for group, fanout in (("load", 4), ("flip", 3), ("cascode", 3)):
            row = self.point(group, corner, temp, k)
            lowest = min(lowest, row["ft_hz"] / fanout)
        return lowest

    def headroom(self, corner="ss", temp=85, k=None):
        """Margins VDS - VDSAT in V of each group at one corner and bias, from the tables."""
        k = self.k_top if k is None else k
        point = {group: self.point(group, corner, temp, k) for group in LENGTH}
        source = VCM - point["pair"]["vgs_v"]
        drain = VDD - point["load"]["vgs_v"]
        flip_top = point["flip"]["vgs_v"] + point["cascode"]["vgs_v"]
        return {
            "tail": source - point["tail"]["vdsat_v"],
            "pair": drain - source - point["pair"]["vdsat_v"],
            "load copy": VDD - VCM - point["load"]["vdsat_v"],
            "flip copy": VDD - flip_top - point["load"]["vdsat_v"],
            "sink cascode": VCM - point["flip"]["vgs_v"] - point["cascode"]["vdsat_v"],
            "sink and diode": point["flip"]["vgs_v"] - point["flip"]["vdsat_v"],
        }

    def sensitivity(self, corner="tt", temp=27):
        """S = d ln f0 / d ln IBIAS at one corner and the nominal bias, from the pair's gm."""
        step = 0.01
        up, down = self.gm("pair", corner, temp, 1 + step), self.gm("pair", corner, temp, 1 - step)
        return math.log(up / down) / math.log((1 + step) / (1 - step))

    def span(self):
        """Highest over lowest IBIAS of the tuning list."""
        return span_of(self.tune_list())

    def area(self):
        """Estimated layout area in um^2: the capacitor array and the VDTA's devices."""
        pitch = self.unit + 1.8
        columns, rows = self.counts[0] // CAP_ROWS + self.counts[1] // CAP_ROWS + 2, CAP_ROWS + 2
        caps = (columns * pitch) * (rows * pitch + 2 * 4.0)

        # Each finger takes its width plus the generator's ring by its length plus contacts,
        # and rings, straps and routing are taken as three times the fingers' area.
        fingers = {"pair": 6, "load": 26, "flip": 28, "cascode": 28, "tail": 12}
        devices = sum(count / FINGERS[group] * FINGERS[group] * (self.width[group] + 1.2) * (LENGTH[group] + 0.38)
                      for group, count in fingers.items())
        return caps + 3 * devices, caps

    def sizing(self):
        """The sizing as a TOML text."""
        command = "python3 -m ennet.design.sizing" + ("" if self.section == BIQUAD else self.section.arguments())
        lines = [
            f"# {self.section.title()}",
            f"# Generated by {command} from the gm/ID tables in build/gmid.",
            "# Do not edit: change the script and run it again.",
            "",
            "[bias]",
            f"ibias_ua = {self.ibias * EXTRACTED_TRIM * 1e6:.4g}",
            f"vcm_v = {VCM}",
            f"tune_ua = [{', '.join(f'{value:g}' for value in self.tune_list())}]",
            "",
            "[caps]",
            f"unit_um = {self.unit:g}",
            f"counts = [{self.counts[0]}, {self.counts[1]}]",
            f"rows = {CAP_ROWS}",
        ]
        lines += ["", "[feedforward]", f"w_um = {FEEDFORWARD_WIDTH_UM:g}", f"l_um = {feedforward_length():g}"]
        if self.section.ratio != BIQUAD.ratio:
            lines += ["", "[stages]", f"gm2_units = {self.section.ratio}"]
        for group in LENGTH:
            lines += ["", f"[{group}]", f'device = "{DEVICE[group]}"', f"w_um = {self.width[group]:g}",
                      f"l_um = {LENGTH[group]:g}", f"fingers = {FINGERS[group]}"]
        return "\n".join(lines) + "\n"


def feedforward_length(capacitance=FEEDFORWARD_FF, width=FEEDFORWARD_WIDTH_UM):
    """MIM length in um, to 0.1 um, of the feed-forward capacitor in fF at its width."""
    if capacitance <= 0 or width <= 0:
        raise ValueError(f"a capacitor of {capacitance} fF and {width} um width has no length")
    length = (capacitance - 2 * MIM_EDGE_F_UM * width) / (MIM_AREA_F_UM2 * width + 2 * MIM_EDGE_F_UM)
    return round(length, 1)


def span_of(values):
    """Highest over lowest of a list of bias currents, in any order."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"a tuning list of {values} has no span")
    return max(values) / min(values)


def measured_s(figures):
    """S from the BP f0 at the nominal IBIAS times 1 - S_STEP and 1 + S_STEP."""
    (down, up) = figures
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (down, up)):
        raise ValueError(f"f0 of {down} and {up} Hz give no sensitivity")
    return slope(up, down)


def report(design, trade, history, final, run, pair_trade=(), slopes=None):
    """The sizing report as Markdown."""
    c1, c2 = design.caps()
    noise, flicker = design.noise()
    thd, hd3, swing = design.thd()
    worst_noise = max((design.noise(process, temp, cap)[0], name) for name, process, temp, cap, _ in ngspice.corners(LIMITS))
    margins = design.headroom()
    low_margins = design.headroom("ff", 85, design.k_bottom)
    pole_ratio = min((design.poles(process, temp, k) / design.f0(process, temp, cap, k), name, k)
                     for name, process, temp, cap, _ in ngspice.corners(LIMITS) for k in (design.k_bottom, 1.0, design.k_top))
    area, caps_area = design.area()
    section, ratio = design.section, design.section.ratio
    hand_q = design.hand_q()
    lines = [
        f"# {design.section.title()}",
        "",
        f"This report was written by `python3 -m ennet.design.sizing` ({run}). Every figure in it is a hand "
        "estimate from the gm/ID tables of `build/gmid`, except where a simulation is named.",
        "",
        "## Design point",
        "",
        f"The gm1 tail carries IBIAS = {design.ibias * 1e6:.2f} uA and the gm2 tail {ratio} times that, so gm2 = "
        f"{ratio}·gm1 and C1/C2 = {design.counts[0]}/{design.counts[1]} give Q = {hand_q:.3f} before the mirrors' "
        f"excess phase, for a section at f0 = {section.f0 / 1e6:g} MHz and Q = {section.q:.4g}"
        f"{'' if section.q_trim == 1.0 else f', centred at Q = {section.q_schematic:.4g} on the schematic (a trim of {section.q_trim:g}) because its Q falls after extraction'}. VCM is {VCM} V. The pair is as wide as gm/ID = {design.pair_top:g} at the "
        f"top of the tuning list at ss and 85 C needs, and runs at gm/ID = "
        f"{design.point('pair', 'tt', 27, 1.0)['gm_id_per_v']:.1f} at tt and 27 C at the nominal bias, which gives "
        f"gm1 = {design.gm1 * 1e6:.1f} uS and gm2 = {ratio * design.gm1 * 1e6:.1f} uS. "
        f"C1 and C2 are {design.counts[0]} and {design.counts[1]} units of {design.unit:g} um, "
        f"{c1 * 1e12:.2f} pF and {c2 * 1e12:.2f} pF at the typical MIM corner. A feed-forward capacitor "
        f"of {FEEDFORWARD_FF:g} fF ({FEEDFORWARD_WIDTH_UM:g} by {feedforward_length():g} um) runs from p to z. "
        "Its zero at gm1/Cff gives z a lead that follows the bias as the mirror poles' lag does, and its "
        "value is chosen on the extracted biquad, whose wiring already cancels part of that lag.",
        "",
        "| group | device | W of a finger (um) | L (um) | fingers of a unit | gm/ID at tt, nominal | gm/ID at ss 85 C, top |",
        "|---|---|---|---|---|---|---|",
    ]
    for group in LENGTH:
        nominal = design.point(group, "tt", 27, 1.0)["gm_id_per_v"]
        top = design.point(group, "ss", 85, design.k_top)["gm_id_per_v"]
        lines.append(f"| {group} | {DEVICE[group]} | {design.width[group]:g} | {LENGTH[group]:g} | "
                     f"{FINGERS[group]} | {nominal:.1f} | {top:.1f} |")
    lines += [
        "",
        f"The gm2 stage takes {ratio} units of every gm1 device. The tails have {FINGERS['tail']} fingers a unit, "
        f"so the gm2 tail has {FINGERS['tail'] * ratio}. The tails are as narrow as the bias mirror's four straps allow and 8 um long, so the "
        "IBIAS diode runs at the highest current density that the row takes, which lifts its VGS at the "
        "bottom of the list, and the long gate lowers the tails' excess over IBIAS there.",
        "",
        "## Estimates against the rows",
        "",
        "| row | limit | estimate | how |",
        "|---|---|---|---|",
        f"| f0 at tt | 0.95 to 1.05 MHz | {design.f0('tt', 27, None, 1.0) / 1e6:.3f} MHz | sqrt(gm1·gm2/(C1·C2)) "
        f"times {design.calibration['f0']:.3f}, the simulated over hand ratio |",
        f"| Q | {section.q_schematic:.4g} | {hand_q:.3f} | sqrt(gm2/gm1 · C1/C2) with gm2/gm1 = {ratio} and the unit counts |",
        f"| tuning | 0.25 to 2 MHz | {design.tune_list()[0]:.3f} to {design.tune_list()[-1]:.2f} uA of IBIAS | "
        f"f0 = {F0_BOTTOM_TARGET / 1e6:.3f} MHz at ff, -20 C, small MIM and {F0_TOP_TARGET / 1e6:.3f} MHz at ss, 85 C, "
        f"large MIM, a span of {design.span():.1f} to 1 |",
        f"| LP noise | 10 nA rms | {noise * 1e9:.2f} nA at tt, {worst_noise[0] * 1e9:.2f} nA at {worst_noise[1]}; "
        f"flicker {flicker * 1e9:.2f} nA at tt | every device behind the copies into p, z and LP, with the signs "
        "that the pair and loads of a stage carry to its plus and minus copies |",
        f"| LP THD | 1 % | {100 * thd:.2f} % at ss, 85 C | open-loop HD3 {100 * hd3:.2f} % at a swing of "
        f"{1000 * swing:.1f} mV at z, times 3ω/(Q·ω0) |",
        f"| supply | 150 uA | {design.supply() * 1e6:.1f} uA | 3.5·It1 + 3·It2 + IBIAS |",
        f"| area (stretch) | 60000 um^2 | {area:.0f} um^2 | capacitor array {caps_area:.0f} um^2, VDTA from its fingers |",
        "",
        f"The lowest mirror pole over the corners and the tuning ends is {pole_ratio[0]:.1f}·f0 "
        f"({pole_ratio[1]}, bias factor {pole_ratio[2]:.3g}), from the devices' fT, which leaves out the "
        "overlap capacitance, over their fan-out. The predicted f0 sensitivity to IBIAS at tt is "
        f"S = {design.sensitivity():.3f}.",
        "",
        f"Margins VDS − VDSAT at the top of the tuning range at ss and 85 C (bias factor {design.k_top:.2f}), "
        f"and at the bottom at ff and 85 C (bias factor {design.k_bottom:.3f}), where the mirrors run in weak inversion:",
        "",
        "| device | top, ss 85 C (mV) | bottom, ff 85 C (mV) |",
        "|---|---|---|",
    ]
    for name, margin in margins.items():
        lines.append(f"| {name} | {1000 * margin:.0f} | {1000 * low_margins[name]:.0f} |")
    lines += [
        "",
        "## Calibration on the schematic",
        "",
        "The hand f0 leaves out the mirrors' excess phase and the tails' and pairs' drain voltages, so the "
        "script runs the `ac` bench on the schematic (`signoff sim signoff/khn.toml ac --schematic`, no "
        "mismatch) at tt at the nominal bias, at ss_hot at the top and at ff_cold at the bottom of the "
        "tuning list. Each round scales the capacitors by the mean of the two f0 figures at tt, moves "
        f"each end of the list by the ratio of its target to its harder f0 figure, taken to the power "
        f"1/{CALIBRATION_SLOPE}, and chooses the unit counts again for the Q that the bench reads at tt over "
        "the counts' hand figure.",
        "",
        "| round | C1:C2 units | capacitor factor | top factor | bottom factor | tt f0 LP / BP (MHz), Q | ss_hot top LP / BP (MHz) | ff_cold bottom LP / BP (MHz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for index, (calibration, nominal, top, bottom) in enumerate(history + [(dict(design.calibration, top=design.k_top, bottom=design.k_bottom, counts=design.counts), *final)], start=1):
        label = str(index) if index <= len(history) else "final"
        units = calibration["counts"]
        lines.append(f"| {label} | {units[0]}:{units[1]} | {calibration['f0']:.3f} | {calibration['top']:.3f} | "
                     f"{calibration['bottom']:.4f} | {nominal[0] / 1e6:.4f} / {nominal[1] / 1e6:.4f}, {nominal[2]:.4f} | "
                     f"{top[0] / 1e6:.4f} / {top[1] / 1e6:.4f} | "
                     f"{bottom[0] / 1e6:.4f} / {bottom[1] / 1e6:.4f} |")
    nominal = final[0]
    lines += [
        "",
        f"On the final sizing the `ac` bench at tt gives f0 = {nominal[0] / 1e6:.4f} MHz (LP) and "
        f"{nominal[1] / 1e6:.4f} MHz (BP), a split of {200 * (nominal[1] - nominal[0]) / (nominal[0] + nominal[1]):.2f} %, "
        f"and Q = {nominal[2]:.4f}, against the hand {section.f0 / 1e6:.3f} MHz and {hand_q:.3f}. The tuning targets are "
        f"{F0_TOP_TARGET / 1e6:.3f} MHz for LP at the top and {F0_BOTTOM_TARGET / 1e6:.4f} MHz for BP at the bottom.",
        "",
        f"The nominal IBIAS written to the sizing is the calibrated {design.ibias * 1e6:.2f} uA times "
        f"{EXTRACTED_TRIM:g}, the trim read on the extracted biquad (see the split report), so that f0 of LP and "
        "BP lie the same distance either side of 1 MHz after extraction. The tuning list is not trimmed.",
        "",
        "## Span and sensitivity",
        "",
        f"The tuning list runs from {design.tune_list()[0]:g} to {design.tune_list()[-1]:g} uA of IBIAS, a span of "
        f"{design.span():.1f} to 1. The list must cover the ratio of the two f0 targets times the spread of f0 "
        "at one bias between ff at −20 C and ss at 85 C, so its span is that ratio to the power 1/S, where "
        "S = d ln f0 / d ln IBIAS. The predicted S is the pair's d ln gm / d ln ID from the gm/ID tables at "
        f"the nominal bias; the measured S is the BP f0 of the `ac` bench on the schematic at {1 - S_STEP:g} "
        f"and {1 + S_STEP:g} times the nominal IBIAS, the same steps as the `tune` bench's `s_f0_ib`. The "
        "difference is the tails' slope on IBIAS and the mirrors' excess phase, which the tables do not hold.",
        "",
        "| corner | S predicted | S measured |",
        "|---|---|---|",
    ] + [f"| {name} | {design.sensitivity(*CORNER_POINTS[name]):.3f} | "
         f"{measured_s(slopes[name]) if slopes else float('nan'):.3f} |" for name in S_CORNERS] + [
        "",
        "## Trade",
        "",
        "Scaling every current, width and capacitor by the same factor keeps f0, Q and the poles. Noise grows "
        "with the square root of the scale, and HD3 falls with its square.",
        "",
        "| scale | IBIAS (uA) | supply (uA) | C1 + C2 (pF) | noise at tt (nA) | THD at ss 85 C (%) | area (um^2) |",
        "|---|---|---|---|---|---|---|",
    ]
    for other in trade:
        c1, c2 = other.caps()
        lines.append(f"| {other.scale:g} | {other.ibias * 1e6:.2f} | {other.supply() * 1e6:.1f} | "
                     f"{(c1 + c2) * 1e12:.1f} | {other.noise()[0] * 1e9:.2f} | {100 * other.thd()[0]:.2f} | "
                     f"{other.area()[0]:.0f} |")
    lines += [
        "",
        f"Scale {SCALE:g} is chosen. Below it the THD estimate nears the row's 1 %, and above it the area "
        "nears the stretch row's 60000 um^2 while the noise grows.",
        "",
        "The pair's gm/ID at the top of the list is the other variable. A higher value keeps gm following "
        "the tail current over more of the list, so the list spans less, but it widens the pair, which "
        "raises C1 and C2 with gm at the nominal bias and loads the PMOS diodes, lowering the mirror poles. "
        "Each line is a hand estimate at the chosen scale and the calibrated capacitor factor, with the ends "
        "of the list solved by hand.",
        "",
        "| gm/ID at the top, ss 85 C | pair finger W (um) | gm/ID at tt, nominal | C1 + C2 (pF) | THD at ss 85 C (%) | "
        "area (um^2) | S at tt | span (hand) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for other in pair_trade:
        c1, c2 = other.caps()
        lines.append(f"| {other.pair_top:g} | {other.width['pair']:g} | "
                     f"{other.point('pair', 'tt', 27, 1.0)['gm_id_per_v']:.1f} | {(c1 + c2) * 1e12:.1f} | "
                     f"{100 * other.thd()[0]:.2f} | {other.area()[0]:.0f} | {other.sensitivity():.3f} | "
                     f"{other.k_top / other.k_bottom:.1f} |")
    lines += [
        "",
        f"gm/ID = {GM_ID_PAIR_TOP:g} at the top is chosen: it keeps the pair in weak inversion at the top, "
        "and the THD estimate stays under the row's 1 % while the area grows with the capacitors.",
        "",
        "## Open points",
        "",
        f"- The f0 split at tt on the schematic is "
        f"{200 * (nominal[1] - nominal[0]) / (nominal[0] + nominal[1]):.1f} %. "
        "The wiring's resistance in series with C2 lowers it after extraction, and the feed-forward "
        "capacitor is sized for the extracted biquad, so the schematic figure is not the one to hold.",
        "- The noise estimate leaves out the gate-induced noise of the PSP model and the cascodes, so it "
        "reads low. The margins come from the tables at VDS = 0.6 V, and the sink and diode margin at the "
        "bottom of the list at ff and 85 C is below 50 mV, as in probe case P5. Both are for the benches "
        "and the headroom report on the schematic to settle.",
        "- A PMOS-input pair with NMOS loads was not compared.",
    ]
    return "\n".join(lines) + "\n"


def simulate(design, build, corner, ibias_ua):
    """f0 of LP and BP in Hz from the ac bench on the schematic of this design at one corner."""
    from ..blocks import khn
    sizing = tomllib.loads(design.sizing())
    spice = Path(build) / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    (spice / "vdta.spice").write_text(khn.vdta(sizing))
    (spice / "khn_biquad.spice").write_text(khn.khn_biquad(sizing))
    (spice / "khn_bias.spice").write_text(khn.bias(sizing))
    command = ["signoff", "sim", "signoff/khn.toml", "ac", "--schematic", "--corner", corner,
               "--samples", "0", "--at", f"ibias={ibias_ua:.6g}u"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"^ac \S+.*?f0_lp_mhz=(\S+), f0_bp_mhz=(\S+), q_bp=([^,]+),", result.stdout, re.MULTILINE)
    # signoff sim exits 1 when a row is missed at this point, which the calibration expects
    if not match or "Not a sign-off" not in result.stdout:
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout[-800:]}{result.stderr[-800:]}")
    lp, bp, q = (float(value) for value in match.groups())
    print(f"sizing: ac at {corner}, IBIAS {ibias_ua:.4g} uA: f0 LP {lp:.4f} MHz, BP {bp:.4f} MHz, Q {q:.4f}",
          flush=True)
    return lp * 1e6, bp * 1e6, q


def calibrate(table, build, section=BIQUAD):
    """Centre f0 and Q at tt and find the tuning ends on the schematic, over a fixed count of rounds."""
    design = Design(table, section=section)
    history = []
    for round_number in range(1, CALIBRATION_ROUNDS + 1):
        print(f"sizing: calibration round {round_number} of {CALIBRATION_ROUNDS}", flush=True)
        nominal = simulate(design, build, "tt", design.ibias * 1e6)
        top = simulate(design, build, "ss_hot", design.k_top * design.ibias * 1e6)
        bottom = simulate(design, build, "ff_cold", design.k_bottom * design.ibias * 1e6)
        history.append((dict(design.calibration, top=design.k_top, bottom=design.k_bottom, counts=design.counts),
                        nominal, top, bottom))

        # The capacitors follow the mean of the two f0 figures, and each end its harder figure.
        mean = (nominal[0] + nominal[1]) / 2
        calibration = {
            "f0": design.calibration["f0"] * mean / section.f0,
            "top": design.k_top * (F0_TOP_TARGET / min(top[:2])) ** (1 / CALIBRATION_SLOPE),
            "bottom": design.k_bottom * (F0_BOTTOM_TARGET / max(bottom[:2])) ** (1 / CALIBRATION_SLOPE),
        }

        # The mirrors' excess phase raises Q over the counts' hand figure, so the counts are chosen again
        # for the measured rise.
        rise = nominal[2] / design.hand_q()
        design = Design(table, calibration=calibration, section=section,
                        counts=counts_for((section.q_schematic / rise)**2 / section.ratio, aim=section.aim()))
    return design, history


def main(argv=None):
    parser = argparse.ArgumentParser(description="size a KHN biquad section from the gm/ID tables")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", default="a run of python3 -m ennet.design.sizing",
                        help="words that name the run in the report")
    parser.add_argument("--f0", type=float, default=BIQUAD.f0, help="the section's f0 in Hz")
    parser.add_argument("--q", type=float, default=BIQUAD.q, help="the section's Q")
    parser.add_argument("--ratio", type=int, default=BIQUAD.ratio, help="gm2/gm1, in units of every gm1 device")
    parser.add_argument("--q-trim", type=float, default=1.0,
                        help="the schematic's Q over Q, for a section whose Q falls after extraction")
    parser.add_argument("--output", type=Path, help="the sizing file; the biquad's by default")
    parser.add_argument("--report", type=Path, help="the sizing report; the biquad's by default")
    args = parser.parse_args(argv)
    try:
        section = Section(args.f0, args.q, args.ratio, args.q_trim).check()
    except ValueError as error:
        parser.error(str(error))
    if section != BIQUAD and not (args.output and args.report):
        parser.error("a section other than the biquad's needs --output and --report")
    output, report_path = args.output or SIZING, args.report or REPORT
    print(f"sizing: {section.title()}", flush=True)

    print("sizing: reading the gm/ID tables", flush=True)
    table = gmid.load(args.build)
    design, history = calibrate(table, args.build, section)
    print(f"sizing: IBIAS {design.ibias * 1e6:.2f} uA, unit {design.unit} um, "
          f"tuning {design.k_bottom:.3f} to {design.k_top:.2f}", flush=True)

    # check the last round on the schematic
    final = (simulate(design, args.build, "tt", design.ibias * 1e6),
             simulate(design, args.build, "ss_hot", design.k_top * design.ibias * 1e6),
             simulate(design, args.build, "ff_cold", design.k_bottom * design.ibias * 1e6))
    slopes = {corner: tuple(simulate(design, args.build, corner, design.ibias * 1e6 * factor)[1]
                            for factor in (1 - S_STEP, 1 + S_STEP)) for corner in S_CORNERS}
    trade = [Design(table, scale, design.calibration, section=section, counts=design.counts) for scale in TRADE_SCALES]
    pair_trade = [Design(table, SCALE, {"f0": design.calibration["f0"]}, pair_top, section, design.counts)
                  for pair_top in TRADE_PAIR_TOP]
    print("sizing: trade tables done", flush=True)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(design.sizing())
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(design, trade, history, final, args.run, pair_trade, slopes))
    print(f"sizing: wrote {output} and {report_path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
