# gm/ID sweep and tables
import math
import re

import numpy as np
import pytest

from ennet import kit, ngspice
from ennet.design import gmid

CORNER = "fs"
TEMP = -20
LENGTH = 2.0
VGS = 0.6
QUANTITIES = ["id_a", "gm_s", "gds_s", "gm_id_per_v", "id_w_ua_um", "ft_hz", "vdsat_v", "sfl_1k_a2hz"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    print(f"small sweep: both devices, {CORNER} {TEMP} C, L={LENGTH} um")
    paths = gmid.sweep(folder, jobs=2, lengths=[LENGTH], corners=[CORNER], temps=[TEMP])
    assert [path.name for path in paths] == ["nmos.csv", "pmos.csv"]
    return folder


@pytest.fixture(scope="module")
def tables(build):
    return gmid.load(build)


def table_point(tables, device, vgs):
    rows = gmid.curve(tables, device, CORNER, TEMP, LENGTH)
    index = int(np.argmin(abs(rows["vgs_v"] - vgs)))
    assert rows["vgs_v"][index] == pytest.approx(vgs, abs=1e-9)
    return {name: values[index] for name, values in rows.items()}


def run_deck(folder, name, text):
    bench = folder / f"{name}.sp"
    bench.write_text(text)
    return ngspice.run(bench, folder / name, header=ngspice.corner(CORNER, TEMP))


def operating_point(folder, device, vgs):
    """Model outputs of one device from an op run, biased by node voltages rather than the sweep's sources."""
    model = kit.DEVICES[device]["model"]
    if device == "nmos":
        circuit = (f"xm d g 0 0 {model} w=10u l={LENGTH:g}u ng=1\n"
                   f"vg g 0 {vgs}\n"
                   "vd d 0 0.6\n")
    else:
        circuit = (f"xm d g s s {model} w=10u l={LENGTH:g}u ng=1\n"
                   "vs s 0 1.2\n"
                   f"vg g 0 {1.2 - vgs:.6f}\n"
                   "vd d 0 0.6\n")
    names = ["ids", "gm", "gds", "vdss", "cgg", "sfl"]
    lets = "\n".join(f"let {name} = @n.xm.n{model}[{name}]" for name in names)
    text = (f"* single point {device}\n{circuit}"
            ".control\nset num_threads=1\nset numdgt=10\nop\n"
            f"{lets}\nprint {' '.join(names)}\n.endc\n.end\n")
    return run_deck(folder, f"op_{device}", text)


# table against a single point
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_table_matches_operating_point(tables, tmp_path, device):
    point = table_point(tables, device, VGS)
    op = operating_point(tmp_path, device, VGS)
    expected = {
        "id_a": op["ids"],
        "gm_s": op["gm"],
        "gds_s": op["gds"],
        "gm_id_per_v": op["gm"] / op["ids"],
        "id_w_ua_um": op["ids"] / 10e-6,
        "ft_hz": op["gm"] / (2 * math.pi * op["cgg"]),
        "vdsat_v": op["vdss"],
        "sfl_1k_a2hz": op["sfl"] / 1000,
    }
    for name in QUANTITIES:
        print(f"{device} VGS={VGS} V {name}: table {point[name]:.6g}, op {expected[name]:.6g}")
        assert expected[name] > 0, name
        assert point[name] == pytest.approx(expected[name], rel=0.01), name


# flicker column against a noise run
def test_flicker_matches_noise_run(tables, tmp_path):
    point = table_point(tables, "nmos", VGS)

    # Read the drain noise current as a voltage: a 0 V source carries it and a 1 ohm CCVS copies it.
    text = ("* drain noise nmos\n"
            f"xm d g 0 0 sg13_lv_nmos w=10u l={LENGTH:g}u ng=1\n"
            f"vg g 0 dc {VGS} ac 1\n"
            "vd supply 0 0.6\n"
            "vsense supply d 0\n"
            "hsense out 0 vsense 1\n"
            ".control\nset num_threads=1\nset numdgt=10\n"
            "noise v(out) vg lin 1 1k 1k\n"
            "setplot noise1\n"
            "let drain_noise = onoise_spectrum * onoise_spectrum\n"
            "let noise_hz = frequency\n"
            "print drain_noise noise_hz\n.endc\n.end\n")
    figures = run_deck(tmp_path, "noise", text)
    assert figures["noise_hz"] == pytest.approx(1000)

    # The thermal part is about 0.1 % of the total at this bias, so the total stands for the flicker.
    print(f"drain noise at 1 kHz: {figures['drain_noise']:.6g} A^2/Hz, "
          f"table flicker {point['sfl_1k_a2hz']:.6g} A^2/Hz")
    assert point["sfl_1k_a2hz"] == pytest.approx(figures["drain_noise"], rel=0.01)


# lookup
def test_lookup_inside_the_table(tables):
    rows = gmid.curve(tables, "nmos", CORNER, TEMP, LENGTH)
    result = gmid.lookup(tables, "nmos", CORNER, TEMP, LENGTH, 12.0)
    print(f"nmos gm/ID = 12: VGS {result['vgs_v']:.4f} V, ID/W {result['id_w_ua_um']:.4g} uA/um, "
          f"fT {result['ft_hz']:.4g} Hz")
    assert set(result) == set(gmid.VALUES)
    assert result["gm_id_per_v"] == pytest.approx(12.0)

    # check the bracketing rows
    above = int(np.argmax(rows["vgs_v"] > result["vgs_v"]))
    below = above - 1
    assert rows["gm_id_per_v"][below] >= 12.0 >= rows["gm_id_per_v"][above]
    for name in ("id_a", "ft_hz", "gm_gds"):
        low, high = sorted([rows[name][below], rows[name][above]])
        assert low <= result[name] <= high, name

    # check a table node
    index = below - 10
    node = gmid.lookup(tables, "nmos", CORNER, TEMP, LENGTH, rows["gm_id_per_v"][index])
    print(f"table node at VGS {rows['vgs_v'][index]:.3f} V")
    for name in gmid.VALUES:
        assert node[name] == pytest.approx(rows[name][index], rel=1e-9), name


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_lookup_outside_the_table_raises(tables, device, side):
    ratio = gmid.curve(tables, device, CORNER, TEMP, LENGTH)["gm_id_per_v"]
    asked = ratio.max() * 1.01 if side == "above" else ratio.min() * 0.99
    print(f"{device}: gm/ID {asked:.4g} 1/V, table {ratio.min():.4g} to {ratio.max():.4g} 1/V")
    with pytest.raises(gmid.TableError, match="lies outside the table"):
        gmid.lookup(tables, device, CORNER, TEMP, LENGTH, asked)


@pytest.mark.parametrize("corner, temp, length, words", [
    ("tt", TEMP, LENGTH, "nmos tt -20 C L=2 um is not in the table"),
    (CORNER, 27, LENGTH, "nmos fs 27 C L=2 um is not in the table"),
    (CORNER, TEMP, 0.5, "nmos fs -20 C L=0.5 um is not in the table"),
])
def test_lookup_of_a_missing_sweep_raises(tables, corner, temp, length, words):
    print(f"expecting: {words}")
    with pytest.raises(gmid.TableError, match=re.escape(words)):
        gmid.lookup(tables, "nmos", corner, temp, length, 10.0)


# loading
def test_missing_table_fails(tmp_path):
    print(f"loading from the empty folder {tmp_path}")
    with pytest.raises(gmid.TableError, match=r"nmos\.csv is missing"):
        gmid.load(tmp_path)


def cut_mid_line(text):
    return text[:-20]


def cut_at_a_row(text):
    return "\n".join(text.splitlines()[:-30]) + "\n"


def spoil_a_number(text):
    lines = text.splitlines()
    fields = lines[5].split(",")
    fields[6] = "1.2.3"
    lines[5] = ",".join(fields)
    return "\n".join(lines) + "\n"


def drop_a_field(text):
    lines = text.splitlines()
    lines[7] = lines[7].rsplit(",", 1)[0]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble, words", [
    (cut_mid_line, "ends in the middle of a line"),
    (cut_at_a_row, f"has {gmid.POINTS - 30} points, not {gmid.POINTS}"),
    (spoil_a_number, "line 6: gds_s = '1.2.3' is not a number"),
    (drop_a_field, "line 8 has 13 fields, not 14"),
])
def test_garbled_table_fails(build, tmp_path, garble, words):
    text = (build / "gmid" / "nmos.csv").read_text()
    (tmp_path / "gmid").mkdir()
    (tmp_path / "gmid" / "nmos.csv").write_text(garble(text))
    print(f"{garble.__name__}: expecting '{words}'")
    with pytest.raises(gmid.TableError, match=re.escape(words)):
        gmid.load(tmp_path, devices=["nmos"])


# sweep requests
@pytest.mark.parametrize("options, words", [
    ({"kit_name": "nokit"}, "kit 'nokit' is not supported"),
    ({"corners": ["tt", "xx"]}, "corner 'xx' is not one of tt ss ff sf fs"),
    ({"devices": ["nfet3"]}, "device 'nfet3' is unknown"),
    ({"lengths": [0.1]}, "l = 0.1 um is below the kit minimum"),
    ({"jobs": 0}, "jobs = 0"),
])
def test_bad_request_raises(tmp_path, options, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        gmid.sweep(tmp_path, **options)
    assert not (tmp_path / "gmid").exists()


def test_failed_run_fails_the_sweep(tmp_path, monkeypatch):
    print("sweeping with no ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ngspice.SimulationError, match="1 of 1 gm/ID runs failed"):
        gmid.sweep(tmp_path, jobs=1, devices=["nmos"], lengths=[1.0], corners=["tt"], temps=[27])
    assert not (tmp_path / "gmid" / "nmos.csv").exists()
