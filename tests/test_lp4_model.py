# Verilog-A model of the low-pass, its fit and its check
import math
import subprocess

import pytest

from ennet import ngspice
from ennet.checks import lp4_model_check
from ennet.design import lp4_model_fit

ROOT = lp4_model_check.ROOT
CASES = ROOT / "tests" / "cases"
BIAS = CASES / "lp4_bench_bias.sp"
SECTION_DECK = CASES / "lp4_section_ac.sp"
IDEAL = ROOT / "models" / "lp4_ideal.sp"
STAND_IN = CASES / "lp4_ideal_sections.sp"

# block bias of lp4_bench_bias.sp, so each section's nominal is half of it
IBIAS = 5e-6
TUNE_1 = 2e-6
TUNE_9 = 12e-6

# a Butterworth pair at 1 MHz for the model and the ideal model alike
BUTTERWORTH = {"f0": 1e6, "high_q": 1.3066, "low_q": 0.5412}
DIODE = {"diode_is": 6e-8, "diode_n": 3.3}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    print(f"compiling models/khn_section.va into {folder}")
    subprocess.run(["openvaf", str(ROOT / "models" / "khn_section.va"), "-o", str(folder / "khn_section.osdi")],
                   check=True)
    return folder / "khn_section.osdi"


def two_sections(alpha_low=0.8, alpha_high=0.8, f0=BUTTERWORTH["f0"]):
    section = {"f0": f0, "i_nom": IBIAS / 2, "alpha_low": alpha_low, "alpha_high": alpha_high, **DIODE}
    return {"high_q": {**section, "q": BUTTERWORTH["high_q"], "ratio": 2, "measured": {}},
            "low_q": {**section, "q": BUTTERWORTH["low_q"], "ratio": 4, "measured": {}}}


def write_model(path, values):
    path.write_text(lp4_model_fit.model_text(values, "a test", "no netlist", "none"))
    return path


# the check's verdict
NETLIST = {"f3_mhz": 1.0, "peak_db": 0.1, "atten_db": 48.0}


def row(point="nominal", **moved):
    model = {**NETLIST, **moved}
    return (point, model, NETLIST, lp4_model_check.differences(model, NETLIST))


@pytest.mark.parametrize("moved, result", [
    ({"f3_mhz": 1.049}, "PASS"), ({"f3_mhz": 1.051}, "FAIL"), ({"f3_mhz": 0.951}, "PASS"), ({"f3_mhz": 0.949}, "FAIL"),
    ({"atten_db": 48 * 1.049}, "PASS"), ({"atten_db": 48 * 1.051}, "FAIL"), ({"atten_db": 48 * 0.949}, "FAIL"),
    ({"peak_db": 0.29}, "PASS"), ({"peak_db": 0.31}, "FAIL"), ({"peak_db": -0.09}, "PASS"), ({"peak_db": -0.11}, "FAIL"),
])
def test_verdict_at_each_limit(moved, result):
    found, (share, point, name) = lp4_model_check.verdict([row(**moved)])
    print(f"{moved}: {found}, worst {name} at {share:.3f} of its limit")
    assert found == result
    assert name == next(iter(moved))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_of_its_limit_in_both_orders(order):
    # 3 % of 5 % is less of its limit than 0.15 dB of 0.2 dB, though 3 is the larger number
    rows = [row("nominal", f3_mhz=1.03), row("lowest", peak_db=0.25)][::order]
    found, (share, point, name) = lp4_model_check.verdict(rows, judged=("nominal", "lowest"))
    assert (found, point, name) == ("PASS", "lowest", "peak_db")
    assert share == pytest.approx(0.75)


def test_ends_of_the_list_are_not_judged():
    rows = [row("nominal", f3_mhz=1.01), row("lowest", f3_mhz=1.2)]
    found, (_, point, name) = lp4_model_check.verdict(rows)
    print(lp4_model_check.table(rows))
    assert (found, point, name) == ("PASS", "nominal", "f3_mhz")


def test_missing_figure_in_the_differences_fails():
    with pytest.raises(lp4_model_check.CheckError, match="atten_db"):
        lp4_model_check.differences({"f3_mhz": 1.0, "peak_db": 0.0}, NETLIST)


# the check's runs
def test_missing_osdi_fails(tmp_path):
    with pytest.raises(lp4_model_check.CheckError, match="no compiled model"):
        lp4_model_check.run_model(tmp_path / "missing.osdi", lp4_model_check.MODEL, BIAS, tmp_path / "run", {})
    print("the check with no compiled model")
    assert lp4_model_check.main(["--build", str(tmp_path), "--netlist", str(STAND_IN)]) == 1


def test_missing_netlist_fails(tmp_path, osdi, capsys):
    build = tmp_path / "build"
    (build / "va").mkdir(parents=True)
    (build / "spice").mkdir()
    (build / "va" / "khn_section.osdi").write_bytes(osdi.read_bytes())
    (build / "spice" / "khn_lp4_bias.spice").write_text(BIAS.read_text())
    model = write_model(tmp_path / "model.sp", two_sections())
    assert lp4_model_check.main(["--build", str(build), "--netlist", str(tmp_path / "missing.spice"),
                                 "--model", str(model)]) == 1
    assert "LP4 MODEL CHECK FAIL" in capsys.readouterr().out


def test_missing_figure_in_the_bench_fails(tmp_path, osdi):
    text = lp4_model_check.RESPONSE.read_text().replace("print f3_mhz peak_db half_db atten_db",
                                                        "print f3_mhz peak_db half_db")
    assert "atten_db" not in text.split(".control")[1].split("print")[-1]
    bench = tmp_path / "response.sp"
    bench.write_text(text)
    model = write_model(tmp_path / "model.sp", two_sections())
    with pytest.raises(ngspice.SimulationError, match="atten_db"):
        lp4_model_check.compare(osdi, model, None, BIAS, tmp_path / "runs", {"nominal": {}},
                                {"nominal": NETLIST}, bench)


# ngspice itself reads alpha_low=0.8x( as 0.8, so the check parses each field before the run.
@pytest.mark.parametrize("garbled, error", [
    ("alpha_low=0.8x(", lp4_model_check.CheckError), ("alpha_high=0.8 (", lp4_model_check.CheckError),
    ("alpha_lwo=0.8 ", ngspice.SimulationError), ("alpha=0.8 ", ngspice.SimulationError),
    ("alpha_low=-1 ", ngspice.SimulationError), ("alpha_high=-1 ", ngspice.SimulationError),
])
def test_garbled_model_fails(tmp_path, osdi, garbled, error):
    model = write_model(tmp_path / "model.sp", two_sections())
    name = garbled.split("=")[0] if garbled.startswith("alpha_high") else "alpha_low"
    model.write_text(model.read_text().replace(f"{name}=0.8 ", garbled, 1))
    assert garbled in model.read_text()
    with pytest.raises(error) as raised:
        lp4_model_check.run_model(osdi, model, BIAS, tmp_path / "run", {})
    print(f"{garbled}: {raised.value}")


def test_check_of_the_model_against_the_ideal_netlist(tmp_path, osdi):
    # The ideal low-pass keeps its f3 at any bias, so only the nominal point matches the model's.
    model = write_model(tmp_path / "model.sp", two_sections())
    points = {"nominal": {}, "highest": {"ibias": "{tune_9}"}}
    reference = {point: ngspice.run(lp4_model_check.RESPONSE, tmp_path / f"ideal_{point}", includes=[BIAS, IDEAL],
                                    figures=lp4_model_check.FIGURES, params=params)
                 for point, params in points.items()}
    rows = lp4_model_check.compare(osdi, model, None, BIAS, tmp_path / "runs", points, reference)
    print(lp4_model_check.table(rows))
    assert lp4_model_check.verdict(rows)[0] == "PASS"
    assert lp4_model_check.verdict(rows, judged=("highest",))[0] == "FAIL"


# the section model alone
def section_params(current, alpha_low=0.8, alpha_high=0.8, **moved):
    return {"ibias": current, "vcm": 0.7, "sec_f0": 1e6, "sec_q": 0.7, "sec_inom": 5e-6, "sec_alpha_low": alpha_low,
            "sec_alpha_high": alpha_high, "sec_ratio": 2, "sec_is": DIODE["diode_is"], "sec_n": DIODE["diode_n"],
            **moved}


# Below i_nom f0 takes alpha_low and above it alpha_high; the powers are swapped in the second of each pair.
@pytest.mark.parametrize("current, q, ratio, alpha_low, alpha_high", [
    (2.5e-6, 1.3066, 2, 0.6, 0.9), (10e-6, 0.5412, 4, 0.6, 0.9), (10e-6, 0.5412, 4, 0.9, 0.6),
    (1.25e-6, 1.3066, 2, 0.5, 0.9), (1.25e-6, 1.3066, 2, 0.9, 0.5), (0.3e-6, 0.5412, 4, 0.75, 0.95),
])
def test_section_against_the_hand_calculation(tmp_path, osdi, current, q, ratio, alpha_low, alpha_high):
    i_nom = 2.5e-6
    params = section_params(current, alpha_low, alpha_high, sec_q=q, sec_inom=i_nom, sec_ratio=ratio)
    values = ngspice.run(SECTION_DECK, tmp_path / "run", figures=["f0_lp_mhz", "q_lp", "ibias_v"], params=params,
                         init=[f"osdi {osdi}"])

    # f0 follows the bias by the power of its side, Q stays, and the diode carries the whole current
    f0 = (current / i_nom) ** (alpha_low if current < i_nom else alpha_high)
    vt = 8.617333262e-5 * 300.15
    pin = DIODE["diode_n"] * vt * math.log(current / DIODE["diode_is"] + 1)
    print(f"{current * 1e6:g} uA, powers {alpha_low} and {alpha_high}: f0 {values['f0_lp_mhz']:.5f} MHz "
          f"Q {values['q_lp']:.5f} pin {values['ibias_v']:.4f} V, by hand {f0:.5f} MHz Q {q:.5f} pin {pin:.4f} V")
    assert values["f0_lp_mhz"] == pytest.approx(f0, rel=0.01)
    assert values["q_lp"] == pytest.approx(q, rel=0.01)
    assert values["ibias_v"] == pytest.approx(pin, rel=0.01)


def test_large_input_compresses(tmp_path, osdi):
    # A sine at 100 kHz passes at 2 uA, and at 12 uA LP stops below the gm2 tail of 2 x 5 uA.
    deck = SECTION_DECK.read_text().split(".control")[0].replace("dc 0 ac 1", "dc 0 sin(0 {amp} 100k)") + (
        ".control\nset num_threads=1\ntran 20n 30u\nlet lp_ua = 1e6*i(vlp)\n"
        "meas tran lp_peak_ua max lp_ua from=20u to=30u > /dev/null\nprint lp_peak_ua\n.endc\n.end\n")
    bench = tmp_path / "tran.sp"
    bench.write_text(deck)
    peaks = {}
    for amplitude in (2e-6, 12e-6):
        params = section_params(5e-6, amp=amplitude, sec_q=0.7071)
        peaks[amplitude] = ngspice.run(bench, tmp_path / f"run_{amplitude:g}", figures=["lp_peak_ua"],
                                       params=params, init=[f"osdi {osdi}"])["lp_peak_ua"]
    print(f"LP peak at 2 and 12 uA in: {peaks[2e-6]:.3f} and {peaks[12e-6]:.3f} uA")
    assert peaks[2e-6] == pytest.approx(2.0, rel=0.02)
    assert 8.0 < peaks[12e-6] < 10.0


# the two-section model
@pytest.mark.parametrize("point, current, alpha", [
    ("nominal", IBIAS, 0.8), ("lowest", TUNE_1, 0.6), ("highest", TUNE_9, 0.8),
])
def test_two_sections_against_the_ideal_model(tmp_path, osdi, point, current, alpha):
    # Each section takes half the pin current, so f3 moves by (I/IBIAS)^alpha, 0.6 below and 0.8 above.
    model = write_model(tmp_path / "model.sp", two_sections(alpha_low=0.6, alpha_high=0.8))
    fc = 1e6 * (current / IBIAS) ** alpha
    params = {"nominal": {}, "lowest": {"ibias": "{tune_1}"}, "highest": {"ibias": "{tune_9}"}}[point]
    found = lp4_model_check.run_model(osdi, model, BIAS, tmp_path / "model", params)
    ideal = ngspice.run(lp4_model_check.RESPONSE, tmp_path / "ideal", includes=[BIAS, IDEAL],
                        figures=lp4_model_check.FIGURES, params={"ideal_fc": fc})
    for name in lp4_model_check.FIGURES:
        print(f"{point} {name:9s} model {found[name]:9.5g}   ideal {ideal[name]:9.5g}")
    assert found["f3_mhz"] == pytest.approx(ideal["f3_mhz"], rel=0.005)
    assert found["peak_db"] == pytest.approx(ideal["peak_db"], abs=0.02)
    assert found["atten_db"] == pytest.approx(ideal["atten_db"], rel=0.005)


# the fit
def sections_on_two_powers(alpha_low, alpha_high, biases, f0s=(1.0, 1.1), qs=(1.3, 0.55)):
    def f0_at(f0, bias):
        ratio = biases[bias] / biases["nominal"]
        return f0 * ratio ** (alpha_low if ratio < 1 else alpha_high)
    return {section: {bias: {"f0_lp_mhz": f0_at(f0, bias), "q_bp": q} for bias in biases}
            for section, f0, q in zip(lp4_model_fit.SECTIONS, f0s, qs)}


BIASES = {"lowest": 1.6, "nominal": 11.6, "highest": 44.0}
PIN = {"lowest": 0.35, "highest": 0.48}


@pytest.mark.parametrize("alpha_low, alpha_high", [(0.8, 0.8), (0.9, 0.7), (0.7, 0.9)])
def test_fit_of_two_power_laws(alpha_low, alpha_high):
    sections = sections_on_two_powers(alpha_low, alpha_high, BIASES)
    values = lp4_model_fit.fit(BIASES, sections, PIN, {"high_q": 2, "low_q": 4})
    for section, f0, q, ratio in (("high_q", 1.0e6, 1.3, 2), ("low_q", 1.1e6, 0.55, 4)):
        found = values[section]
        print(f"{section}: f0 {found['f0']:.6g} Q {found['q']:.4g} alpha {found['alpha_low']:.5f} below and "
              f"{found['alpha_high']:.5f} above, i_nom {found['i_nom']:.4g}")
        assert found["f0"] == pytest.approx(f0, rel=1e-9)
        assert found["q"] == pytest.approx(q, rel=1e-9)
        assert found["alpha_low"] == pytest.approx(alpha_low, rel=1e-9)
        assert found["alpha_high"] == pytest.approx(alpha_high, rel=1e-9)
        assert found["i_nom"] == pytest.approx(5.8e-6, rel=1e-9)
        assert found["ratio"] == ratio


def test_powers_of_a_bent_curve_by_hand():
    # f0 in MHz of the schematic's high-Q section at 0.816, 5.796 and 22.02 uA
    biases = {"lowest": 1.632, "nominal": 11.592, "highest": 44.04}
    f0s = {"lowest": 0.1789, "nominal": 1.0018, "highest": 2.7916}
    sections = {section: {bias: {"f0_lp_mhz": f0s[bias], "q_bp": 1.3} for bias in biases}
                for section in lp4_model_fit.SECTIONS}
    low = math.log(0.1789 / 1.0018) / math.log(1.632 / 11.592)
    high = math.log(2.7916 / 1.0018) / math.log(44.04 / 11.592)
    found = lp4_model_fit.fit(biases, sections, PIN, {"high_q": 2, "low_q": 4})["high_q"]
    print(f"alpha {found['alpha_low']:.5f} below and {found['alpha_high']:.5f} above, by hand {low:.5f} and "
          f"{high:.5f}")
    assert found["alpha_low"] == pytest.approx(low, rel=1e-9)
    assert found["alpha_high"] == pytest.approx(high, rel=1e-9)

    # both ends come back from the model's law
    for bias, power in (("lowest", found["alpha_low"]), ("highest", found["alpha_high"])):
        f0 = found["f0"] / 1e6 * (biases[bias] / biases["nominal"]) ** power
        assert f0 == pytest.approx(f0s[bias], rel=1e-9)


def test_diode_against_the_section_model(tmp_path, osdi):
    # The pin voltage of two model sections at each end gives back the diode they were run with.
    pin = {}
    for bias in ("lowest", "highest"):
        params = section_params(BIASES[bias] * 1e-6 / 2)
        pin[bias] = ngspice.run(SECTION_DECK, tmp_path / bias, figures=["ibias_v"], params=params,
                                init=[f"osdi {osdi}"])["ibias_v"]
    found = lp4_model_fit.fit(BIASES, sections_on_two_powers(0.8, 0.8, BIASES), pin, {"high_q": 2, "low_q": 4})["low_q"]
    print(f"pin {pin}: Is {found['diode_is']:.4g} A, n {found['diode_n']:.4f}")
    assert found["diode_is"] == pytest.approx(DIODE["diode_is"], rel=0.01)
    assert found["diode_n"] == pytest.approx(DIODE["diode_n"], rel=0.01)


@pytest.mark.parametrize("broken, match", [
    ("no q", "no figure q_bp"), ("no pin", "no IBIAS pin voltage"), ("falling pin", "does not rise"),
    ("pin of a resistor", "no diode passes"), ("negative f0", "section at the lowest bias has"),
    ("biases out of order", "do not rise"),
])
def test_fit_of_a_broken_input_fails(broken, match):
    sections = sections_on_two_powers(0.8, 0.8, BIASES)
    biases, pin = dict(BIASES), dict(PIN)
    if broken == "no q":
        del sections["low_q"]["highest"]["q_bp"]
    elif broken == "no pin":
        del pin["highest"]
    elif broken == "falling pin":
        pin["highest"] = 0.3
    elif broken == "pin of a resistor":
        pin["highest"] = pin["lowest"] * BIASES["highest"] / BIASES["lowest"]
    elif broken == "negative f0":
        sections["high_q"]["lowest"]["f0_lp_mhz"] = -0.2
    else:
        biases["lowest"], biases["highest"] = biases["highest"], biases["lowest"]
    with pytest.raises(lp4_model_fit.FitError, match=match):
        lp4_model_fit.fit(biases, sections, pin, {"high_q": 2, "low_q": 4})


def test_measure_on_a_stand_in_netlist(tmp_path):
    # Two ideal sections of different f0 in the kit's tt deck: each must come back as itself.
    biases, sections, pin = lp4_model_fit.measure(STAND_IN, tmp_path)
    values = lp4_model_fit.fit(biases, sections, pin, {"high_q": 2, "low_q": 4})
    for section, f0, q in (("high_q", 1.0e6, 1.3066), ("low_q", 1.1e6, 0.5412)):
        found = values[section]
        print(f"{section}: f0 {found['f0']:.5g} Q {found['q']:.5f} alpha {found['alpha_low']:.4f} and "
              f"{found['alpha_high']:.4f}")
        assert found["f0"] == pytest.approx(f0, rel=0.005)
        assert found["q"] == pytest.approx(q, rel=0.005)
        assert abs(found["alpha_low"]) < 0.005
        assert abs(found["alpha_high"]) < 0.005

    # the stand-in's diode of Is 60 nA and n 3.3, one for each section
    print(f"pin {pin}: Is {values['high_q']['diode_is']:.4g} A, n {values['high_q']['diode_n']:.4f}")
    assert values["high_q"]["diode_is"] == pytest.approx(6e-8, rel=0.01)
    assert values["high_q"]["diode_n"] == pytest.approx(3.3, rel=0.01)


def test_fit_writes_its_command_and_netlist(tmp_path):
    output = tmp_path / "model.sp"
    assert lp4_model_fit.main(["--netlist", str(STAND_IN), "--build", str(tmp_path), "--output", str(output)]) == 0
    head = output.read_text().splitlines()[:3]
    print("\n".join(head))
    assert head[1].startswith(f"* Generated by python3 -m ennet.design.lp4_model_fit --netlist {STAND_IN}")
    assert str(STAND_IN) in head[2]


@pytest.mark.parametrize("netlist", ["missing", "unknown element", pytest.param("garbled number", marks=pytest.mark.xfail(
    strict=True, reason="ngspice reads the subcircuit parameter q=1.30#66 without an error (the fit then finds "
                        "Q 1.0), and the fit does not parse the netlist itself"))])
def test_fit_of_a_missing_or_garbled_netlist_fails(tmp_path, netlist, capsys):
    path = tmp_path / "khn_lp4.spice"
    if netlist == "garbled number":
        path.write_text(STAND_IN.read_text().replace("q=1.3066", "q=1.30#66"))
    elif netlist == "unknown element":
        path.write_text(STAND_IN.read_text().replace("gz vcm z p vcm", "qz vcm z p vcm"))
    output = tmp_path / "model.sp"
    assert lp4_model_fit.main(["--netlist", str(path), "--build", str(tmp_path), "--output", str(output)]) == 1
    assert "LP4 MODEL FIT FAIL" in capsys.readouterr().out
    assert not output.exists()


# the fit on sections extracted alone
def stand_in_sections(folder):
    # Each file holds the whole stand-in with its own section's f0 moved, so a file read for the wrong
    # section, or the cascade read in place of the files, shows.
    folder.mkdir()
    text = STAND_IN.read_text()
    (folder / "khn_lp4_s1.spice").write_text(text.replace("f0=1.0e6 q=1.3066", "f0=0.9e6 q=1.3066"))
    (folder / "khn_lp4_s2.spice").write_text(text.replace("f0=1.1e6 q=0.5412", "f0=1.2e6 q=0.5412"))
    return folder


def test_fit_reads_the_section_files(tmp_path):
    folder = stand_in_sections(tmp_path / "sections")
    output = tmp_path / "model.sp"
    assert lp4_model_fit.main(["--netlist", str(STAND_IN), "--sections", str(folder), "--build", str(tmp_path),
                               "--output", str(output)]) == 0
    sections = lp4_model_check.read_model(output)
    print(output.read_text())
    assert sections["N1"]["f0"] == pytest.approx(0.9e6, rel=0.005)
    assert sections["N2"]["f0"] == pytest.approx(1.2e6, rel=0.005)
    assert f"--sections {folder}" in output.read_text().splitlines()[1]
    assert str(folder) in output.read_text().splitlines()[2]


@pytest.mark.parametrize("broken", ["missing folder", "missing khn_lp4_s1", "missing khn_lp4_s2",
                                    "a file, not a folder", "no subcircuit"])
def test_fit_of_a_missing_or_broken_sections_folder_fails(tmp_path, broken, capsys):
    folder = tmp_path / "sections"
    if broken == "a file, not a folder":
        folder.write_text(STAND_IN.read_text())
    elif broken != "missing folder":
        stand_in_sections(folder)
        if broken == "no subcircuit":
            (folder / "khn_lp4_s2.spice").write_text(STAND_IN.read_text().replace("khn_lp4_s2", "khn_lp4_s9"))
        else:
            (folder / f"{broken.split()[1]}.spice").unlink()
    output = tmp_path / "model.sp"
    assert lp4_model_fit.main(["--netlist", str(STAND_IN), "--sections", str(folder), "--build", str(tmp_path),
                               "--output", str(output)]) == 1
    out = capsys.readouterr().out
    print(out.splitlines()[-2:])
    assert "LP4 MODEL FIT FAIL" in out
    assert not output.exists()
