# Saturation margin script
import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from ennet import ngspice
from ennet.design import headroom

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PAIR = CASES / "headroom_pair.sp"
SWING = CASES / "headroom_swing.sp"
NESTED = CASES / "headroom_nested.sp"
DIRECT = CASES / "headroom_direct.sp"
SWEEP = CASES / "headroom_sweep.sp"

TYPICAL = {"name": "tt", "process": "tt", "temp": 27}
HOT = {"name": "tt_hot", "process": "tt", "temp": 85}

# bias table of the stand-in runs, so the highest bias carries four times the nominal input
IBIAS_UA = 5.0
VCM_V = 0.6
TUNE_UA = [1.0, 2.5, 5.0, 10.0, 20.0]
IN_OHMS = 10e3

# drain voltage of a device that is not under test, far into saturation
FAR_DRAIN = 0.6

VERDICT = re.compile(r"^HEADROOM (PASS|OPEN|FAIL): least margin (-?\d+) mV \((\S+), (\S+), (\w+) bias\)")


def write_inputs(folder, corners=(TYPICAL,), pending=False):
    """Write the limits, sizing and pending files of one run and return their paths."""
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{corner["name"]}"\nprocess = "{corner["process"]}"\n'
                              f'vdd = 1.2\ntemp = {corner["temp"]}\n\n' for corner in corners))
    sizing = folder / "sizing.toml"
    sizing.write_text(f"[bias]\nibias_ua = {IBIAS_UA}\nvcm_v = {VCM_V}\ntune_ua = {TUNE_UA}\n")
    rows = folder / "pending"
    rows.write_text("# open items\nennet:lef  the biquad LEF is not written yet\n"
                    + ("ennet:headroom  the saturation margins are not met yet\n" if pending else ""))
    return limits, sizing, rows


def stand_in(case, folder, values=None, replace=None):
    """Copy a stand-in to folder/build/spice/khn_biquad.spice with new .param values or one edit."""
    text = case.read_text()
    for name, value in (values or {}).items():
        line = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
        assert len(line.findall(text)) == 1, f"{case.name} has no single .param {name}"
        text = line.sub(f".param {name} = {value:.4f}", text)
    if replace:
        old, new = replace
        assert text.count(old) == 1, f"{case.name} does not hold '{old}' exactly once"
        text = text.replace(old, new)
    netlist = folder / "build" / "spice" / "khn_biquad.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    return netlist


def run_main(folder, capsys, corners=(TYPICAL,), pending=False):
    limits, sizing, rows = write_inputs(folder, corners, pending)
    code = headroom.main(["--build", str(folder / "build"), "--sizing", str(sizing), "--limits", str(limits),
                          "--pending", str(rows), "--report", str(folder / "headroom.md"), "--jobs", "4"])
    output = capsys.readouterr().out
    print(output)
    print(f"exit code {code}")
    return code, output


def verdict(output):
    """The verdict line of main as (word, least margin in mV, device, corner, bias)."""
    lines = [line for line in output.splitlines() if line.startswith("HEADROOM ")]
    assert len(lines) == 1, f"expected one verdict line, got {lines}"
    match = VERDICT.match(lines[0])
    assert match, f"unparsed verdict line: {lines[0]}"
    word, margin, device, corner, bias = match.groups()
    return word, int(margin), device, corner, bias


def run_study(folder, netlist, corners=(TYPICAL,)):
    limits, sizing, _ = write_inputs(folder, corners)
    return headroom.study(netlist, sizing, limits, folder / "work", jobs=4)


def first_device(folder):
    """VDSAT and drain sweep of xfirst in the pair stand-in at tt, 27 C, from the sweep bench."""
    netlist = stand_in(PAIR, folder / "bench")
    values = ngspice.run(SWEEP, folder / "bench" / "run", includes=[netlist],
                         figures=["vdsat_first", "drain_voltage", "drain_current"],
                         repeated=["drain_voltage", "drain_current"], header=ngspice.corner("tt", 27))
    return values["vdsat_first"], np.array(values["drain_voltage"]), np.array(values["drain_current"])


# verdict at the limit

@pytest.mark.parametrize("target_mv, pending, code, word", [
    (45, False, 1, "FAIL"),
    (45, True, 0, "OPEN"),
    (55, False, 0, "PASS"),
    (55, True, 0, "PASS"),
])
def test_verdict_at_the_limit(tmp_path, capsys, target_mv, pending, code, word):
    vdsat, _, _ = first_device(tmp_path)
    drain = round(vdsat + target_mv / 1000, 4)
    print(f"VDSAT of xfirst {1000 * vdsat:.1f} mV, drain set to {1000 * drain:.1f} mV for a {target_mv} mV "
          f"margin, ennet:headroom {'pending' if pending else 'not pending'}")
    stand_in(PAIR, tmp_path, {"drain_first": drain, "drain_second": FAR_DRAIN})

    result, output = run_main(tmp_path, capsys, pending=pending)
    found = verdict(output)
    print(f"expected exit {code} {word} at {target_mv} mV on xfirst, got exit {result} {found[0]} at "
          f"{found[1]} mV on {found[2]}")
    assert result == code
    assert found[0] == word
    assert abs(found[1] - target_mv) <= 1
    assert found[2:4] == ("xfirst", "tt")

    # report row of the least device
    row = next(line for line in (tmp_path / "headroom.md").read_text().splitlines() if line.startswith("| xfirst |"))
    print(f"report row {row}")
    assert abs(int(row.split("|")[2]) - target_mv) <= 1


# worst point in either order

@pytest.mark.parametrize("margins_mv", [(80, 150), (150, 80)])
def test_worst_device_in_either_order(tmp_path, margins_mv):
    vdsat, _, _ = first_device(tmp_path)
    drains = {"drain_first": vdsat + margins_mv[0] / 1000, "drain_second": vdsat + margins_mv[1] / 1000}
    print(f"xfirst set to {margins_mv[0]} mV and xsecond to {margins_mv[1]} mV")
    records = run_study(tmp_path, stand_in(PAIR, tmp_path, drains))

    ranked = headroom.worst_by_device(records)
    for record in ranked:
        print(f"{record['device']} {1000 * record['margin']:.1f} mV at {record['corner']}")
    expected = sorted(zip(margins_mv, ["xfirst", "xsecond"]))
    assert [record["device"] for record in ranked] == [name for _, name in expected]
    for record, (margin, _) in zip(ranked, expected):
        assert record["margin"] == pytest.approx(margin / 1000, abs=1e-3)
        assert record["corner"] == "tt"


@pytest.mark.parametrize("order", [(TYPICAL, HOT), (HOT, TYPICAL)], ids=["tt_first", "tt_hot_first"])
def test_worst_corner_in_either_order(tmp_path, order):
    print(f"xfirst at 450 mV drain over corners {[corner['name'] for corner in order]}")
    records = run_study(tmp_path, stand_in(PAIR, tmp_path, {"drain_first": 0.45, "drain_second": FAR_DRAIN}),
                        corners=order)

    # least margin of each corner from the records
    least = {corner["name"]: min(record["margin"] for record in records
                                 if record["device"] == "xfirst" and record["corner"] == corner["name"])
             for corner in order}
    worst = next(record for record in headroom.worst_by_device(records) if record["device"] == "xfirst")
    print(f"least margin tt {1000 * least['tt']:.1f} mV, tt_hot {1000 * least['tt_hot']:.1f} mV, "
          f"worst_by_device {1000 * worst['margin']:.1f} mV at {worst['corner']}")
    assert abs(least["tt"] - least["tt_hot"]) > 0.02
    assert worst["corner"] == min(least, key=least.get)
    assert worst["margin"] == min(least.values())


@pytest.mark.parametrize("swing, displacement", [(1, -20.0), (-1, 20.0)])
def test_worst_displacement_in_either_order(tmp_path, swing, displacement):
    print(f"drain of xfirst follows IN with a gain of {swing:+d}, expected worst at the highest bias with "
          f"{displacement:+g} uA into IN")
    records = run_study(tmp_path, stand_in(SWING, tmp_path, {"swing": swing}))

    worst = headroom.worst_by_device(records)[0]
    drain = VCM_V - 1e-6 * abs(displacement) * IN_OHMS
    print(f"worst {1000 * worst['margin']:.1f} mV at {worst['bias']} bias, {worst['displacement']:+g} uA, "
          f"VDS {1000 * worst['vds']:.1f} mV, expected VDS {1000 * drain:.1f} mV")
    assert worst["bias"] == "highest"
    assert worst["displacement"] == displacement
    assert worst["vds"] == pytest.approx(drain, abs=1e-3)
    assert worst["margin"] == min(record["margin"] for record in records)


def test_worst_by_device_ignores_record_order():
    records = [
        {"device": "xfirst", "corner": "tt", "margin": 0.120},
        {"device": "xfirst", "corner": "tt_hot", "margin": 0.070},
        {"device": "xsecond", "corner": "tt", "margin": 0.040},
        {"device": "xsecond", "corner": "tt_hot", "margin": 0.090},
    ]
    for permutation in itertools.permutations(records):
        ranked = headroom.worst_by_device(list(permutation))
        assert [(record["device"], record["corner"], record["margin"]) for record in ranked] == [
            ("xsecond", "tt", 0.040), ("xfirst", "tt_hot", 0.070)]
    print("xsecond 40 mV at tt, then xfirst 70 mV at tt_hot, in all 24 orders of the records")


# inputs that must fail

def check_cannot_run(code, output):
    assert code == 1
    assert "HEADROOM FAIL: cannot run" in output
    assert "HEADROOM PASS" not in output and "HEADROOM OPEN" not in output


def test_missing_netlist_fails(tmp_path, capsys):
    print("running main on a build folder with no netlist")
    check_cannot_run(*run_main(tmp_path, capsys))
    with pytest.raises(FileNotFoundError):
        run_study(tmp_path, tmp_path / "build" / "spice" / "khn_biquad.spice")


@pytest.mark.parametrize("edit, old, new", [
    ("its .ends removed", ".ends khn_biquad\n", ""),
    ("xsecond on an undefined cell", "second gate VSS VSS sg13_lv_nmos", "second gate VSS VSS missing_cell"),
    ("both MOS removed",
     "xfirst first gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1\nxsecond second gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n",
     ""),
], ids=["unclosed_subckt", "undefined_cell", "no_mos"])
def test_garbled_netlist_fails(tmp_path, capsys, edit, old, new):
    netlist = stand_in(PAIR, tmp_path, replace=(old, new))
    print(f"running main on the pair stand-in with {edit}")
    with pytest.raises(headroom.HeadroomError) as error:
        headroom.devices(netlist.read_text())
    print(f"devices: {error.value}")
    check_cannot_run(*run_main(tmp_path, capsys))


def test_name_ngspice_cannot_probe_fails(tmp_path, capsys):
    stand_in(PAIR, tmp_path, replace=("xfirst first", "xfirst[0] first"))
    print("running main on the pair stand-in with xfirst renamed xfirst[0]")
    check_cannot_run(*run_main(tmp_path, capsys))


def test_unknown_process_fails(tmp_path, capsys):
    stand_in(PAIR, tmp_path)
    print("running main on a limits file whose corner names process nokit")
    check_cannot_run(*run_main(tmp_path, capsys, corners=({"name": "tt", "process": "nokit", "temp": 27},)))


def test_model_instance_fails(tmp_path, capsys):
    stand_in(DIRECT, tmp_path)
    print("running main on a stand-in with xfirst in saturation and nsecond, a PSP instance at 50 mV drain")
    code, output = run_main(tmp_path, capsys)
    assert code == 1
    assert "HEADROOM PASS" not in output


# second simulation of one device

def test_vdsat_against_drain_sweep(tmp_path):
    _, voltage, current = first_device(tmp_path)
    records = run_study(tmp_path, stand_in(PAIR, tmp_path))
    record = next(record for record in records if record["device"] == "xfirst" and record["bias"] == "nominal"
                  and record["displacement"] == 0)

    # The edge of saturation is taken where the drain current falls 5 % below the straight line
    # fitted to the sweep from 0.8 to 1.2 V, which carries the channel-length modulation down.
    high = voltage >= 0.8
    slope, offset = np.polyfit(voltage[high], current[high], 1)
    deficit = 1 - current / (slope * voltage + offset)
    below = np.nonzero((deficit > 0.05) & (voltage > 0))[0]
    assert len(below) and below[-1] + 1 < len(voltage), "the sweep does not cross the 5 % deficit"
    last = below[-1]
    edge = np.interp(0.05, [deficit[last + 1], deficit[last]], [voltage[last + 1], voltage[last]])

    ratio = record["vdsat"] / edge
    print(f"script VDSAT {1000 * record['vdsat']:.1f} mV, sweep edge {1000 * edge:.1f} mV, ratio {ratio:.3f}")
    print(f"margin script {1000 * record['margin']:.1f} mV, VDS less sweep edge {1000 * (record['vds'] - edge):.1f} mV")
    assert 0.5 <= ratio <= 2.0


# devices that carry no margin

def test_dummies_and_capacitor_left_out(tmp_path):
    found = headroom.devices(NESTED.read_text())
    names = [(device[0], device[1], device[2]) for device in found]
    print(f"devices {names}")
    assert names == [("xdut.xbranch.xdevice", "sg13_lv_nmos", "xbranch/xdevice"),
                     ("xdut.xload", "sg13_lv_pmos", "xload")]

    # the capacitor simulates with the kit models
    records = run_study(tmp_path, NESTED)
    for record in headroom.worst_by_device(records):
        print(f"{record['device']} VDS {1000 * record['vds']:.1f} mV VDSAT {1000 * record['vdsat']:.1f} mV")
    assert {record["device"] for record in records} == {"xbranch/xdevice", "xload"}
    assert len(records) == 2 * 9
    load = next(record for record in records if record["device"] == "xload")
    assert load["vds"] == pytest.approx(0.9, abs=1e-3)


def test_dummy_with_mixed_case_nets_left_out():
    text = NESTED.read_text()
    assert text.count("xdummy VDD VDD VDD VDD") == 1
    text = text.replace("xdummy VDD VDD VDD VDD", "xdummy VDD VDD vdd VDD")
    found = headroom.devices(text)
    print(f"devices {[device[2] for device in found]}")
    assert "xdummy" not in [device[2] for device in found]


def test_dummy_between_two_nets_left_out():
    print("a dummy that parts two cascode sources, off with its gate on the bulk")
    text = NESTED.read_text().replace("xdummy VDD VDD VDD VDD", "xdummy branch_a VSS branch_b VSS")
    found = headroom.devices(text)
    print(f"devices {[device[2] for device in found]}")
    assert "xdummy" not in [device[2] for device in found]

    # a device whose gate only shares a name with another bulk stays in
    text = NESTED.read_text().replace("xdummy VDD VDD VDD VDD", "xdummy branch_a VCM branch_b VSS")
    assert "xdummy" in [device[2] for device in headroom.devices(text)]
