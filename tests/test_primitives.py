# Pair and mirror primitives
import re

import pytest

from ennet import kit, magic
from ennet.mirror import mirror, mirror_row, unit_order
from ennet.pair import diffpair, pair_row


def centroid(row, gate=None, drain=None):
    places = [index for index, device in enumerate(row.devices())
              if not device["dummy"] and (gate is None or device["g"] == gate)
              and (drain is None or device["d"] == drain)]
    return sum(places) / len(places), len(places)


# parameter limits
@pytest.mark.parametrize("call, words", [
    (lambda: diffpair("p", "nmos", 4.0, 1.0, fingers=3), "fingers = 3"),
    (lambda: diffpair("p", "nmos", 0.1, 1.0, fingers=2), "w = 0.1 um is below the kit minimum of 0.15"),
    (lambda: diffpair("p", "nmos", 4.0, 0.1, fingers=2), "l = 0.1 um is below the kit minimum of 0.13"),
    (lambda: diffpair("p", "nmos", 4.0, 0.55, fingers=2), "l = 0.55 um is below 0.6 um"),
    (lambda: diffpair("p", "nmos", 2.1, 1.0, fingers=2), "w = 2.1 um cannot carry 3 straps: it needs w >= 2.15 um"),
    (lambda: diffpair("p", "nfet3", 4.0, 1.0, fingers=2), "device 'nfet3' is unknown"),
    (lambda: diffpair("p", "nmos", 4.0, 1.0, fingers=2, kit_name="nokit"), "kit 'nokit' is not supported"),
    (lambda: mirror("m", "nmos", 4.0, 2.0, reference=3, outputs=[4]), "IN has 3 unit fingers"),
    (lambda: mirror("m", "nmos", 4.0, 2.0, reference=4, outputs=[4, 5]), "OUT2 has 5 unit fingers"),
    (lambda: mirror("m", "pmos", 0.1, 2.0, reference=4, outputs=[4]), "w = 0.1 um"),
    (lambda: mirror("m", "nmos", 4.0, 2.0, reference=4, outputs=[4], kit_name="nokit"), "kit 'nokit'"),
    (lambda: mirror("m", "nmos", 1.5, 2.0, reference=4, outputs=[4, 4, 4]), "cannot carry 5 straps"),
])
def test_bad_parameters(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()


def test_limits_just_inside():
    print("smallest routed length, even fingers, the real kit")
    diffpair("p", "nmos", 4.0, 0.6, fingers=2)
    diffpair("p", "nmos", 2.15, 1.0, fingers=2)
    mirror("m", "pmos", 4.0, 0.6, reference=2, outputs=[2])


# placement
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_is_common_centroid(fingers):
    row = pair_row("nmos", 4.0, 1.0, fingers)
    a, count_a = centroid(row, gate="G1")
    b, count_b = centroid(row, gate="G2")
    print(f"{fingers} fingers a side: centroids {a} and {b}")
    assert count_a == count_b == fingers
    assert a == b
    devices = row.devices()
    assert devices[0]["dummy"] and devices[-1]["dummy"]
    assert all(device["d"] == "D1" for device in devices if device["g"] == "G1")
    assert all(device["d"] == "D2" for device in devices if device["g"] == "G2")
    assert all(device["s"] == "S" for device in devices if not device["dummy"])
    assert all(device["g"] == "B" and device["d"] == device["s"] for device in devices if device["dummy"])


@pytest.mark.parametrize("reference, outputs", [(4, [4, 8]), (2, [4]), (8, [4]), (4, [4, 4, 8])])
def test_mirror_is_interdigitated_about_the_centre(reference, outputs):
    row = mirror_row("nmos", 6.0, 2.0, reference, outputs)
    middle = (len(row.gates) - 1) / 2
    for name, count in [("IN", reference)] + [(f"OUT{i}", n) for i, n in enumerate(outputs, 1)]:
        place, fingers = centroid(row, drain=name)
        print(f"{name}: {fingers} fingers about {place}, row centre {middle}")
        assert fingers == count
        assert place == middle
    assert all(device["g"] == "IN" for device in row.devices() if not device["dummy"])
    assert all(device["g"] == "B" and device["d"] == device["s"] == "S"
               for device in row.devices() if device["dummy"])


def test_unit_order_spreads_each_device():
    order = unit_order({"IN": 2, "OUT1": 2, "OUT2": 4})
    print(order)
    assert order == order[::-1]
    assert order.count("OUT2") == 4


# netlists
@pytest.mark.parametrize("spice", [
    diffpair("pair_x", "nmos", 4.0, 1.0, fingers=2)[0],
    mirror("mirror_x", "pmos", 4.0, 2.0, reference=4, outputs=[4, 8])[0],
])
def test_netlist_repeats_instances(spice):
    lines = [line for line in spice.splitlines() if line.startswith("X")]
    print(f"{len(lines)} instances")
    assert lines
    assert not re.search(r"\sm\s*=", spice)
    assert all("ng=1" in line for line in lines)


def test_pair_netlist_ports():
    spice, tcl = diffpair("pair_x", "pmos", 4.0, 1.0, fingers=2)
    assert ".subckt pair_x D1 D2 G1 G2 S B" in spice
    assert spice.count("sg13_lv_pmos") == 6
    assert "sg13g2::sg13_lv_pmos_draw" in tcl
    for port in ("D1", "D2", "G1", "G2", "S", "B"):
        assert f"label {port} c" in tcl


# the runner fails loudly
def test_magic_error_fails(tmp_path):
    print("a Tcl error inside the cell body")
    with pytest.raises(RuntimeError, match="magic failed"):
        magic.draw("broken", "no_such_command 1 2 3\n", tmp_path)


def test_magic_draws_a_cell(tmp_path):
    spice, tcl = diffpair("pair_t", "nmos", 2.5, 1.0, fingers=2)
    mag, gds = magic.draw("pair_t", tcl, tmp_path)
    print(f"wrote {gds}")
    assert gds.stat().st_size > 0
    assert "<< metal3 >>" in mag.read_text()
