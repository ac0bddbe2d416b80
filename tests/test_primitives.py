# Pair and mirror primitives
import re

import pytest

from ennet import kit, magic
from ennet.primitives.mirror import mirror, mirror_row, unit_order
from ennet.primitives.caps import CapArray, cap_array
from ennet.primitives.cascode import CascodeMirror, cascode_mirror
from ennet.primitives.pair import diffpair, pair_row
from ennet.primitives.ring import Ring, ring_around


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


# guard rings
@pytest.mark.parametrize("call, words", [
    (lambda: Ring("pwell", "VSS", 4.0, 4.0), "ring kind 'pwell' is unknown"),
    (lambda: Ring("nwell", "VDD", 4.0, 4.0, diffusion=0.995), "below its minimum width of 1.0 um"),
    (lambda: Ring("substrate", "VSS", 4.0, 4.0, diffusion=0.295), "below its minimum width of 0.3 um"),
    (lambda: Ring("substrate", "VSS", 4.003, 4.0), "width = 4.003 um puts an edge off"),
    (lambda: Ring("substrate", "VSS", 0.0, 4.0), "positive inner size"),
])
def test_bad_ring_parameters(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()


def test_ring_limits_just_inside():
    print("narrowest rings of each kind")
    Ring("nwell", "VDD", 4.0, 4.0, diffusion=1.0).tcl()
    Ring("substrate", "VSS", 4.005, 4.0, diffusion=0.3).tcl()


def test_ring_sides_frame_the_inner_box():
    ring = Ring("substrate", "VSS", 6.0, 4.0, center=(1.0, -0.5), diffusion=0.6)
    sides = ring.segments()
    print(sides)
    assert ring.inner == (-2.0, -2.5, 4.0, 1.5)
    assert ring.outer == (-2.6, -3.1, 4.6, 2.1)
    assert sides["bottom"] == (-2.6, -3.1, 4.6, -2.5)
    assert sides["top"] == (-2.6, 1.5, 4.6, 2.1)
    assert sides["left"] == (-2.6, -3.1, -2.0, 2.1)
    assert sides["right"] == (4.0, -3.1, 4.6, 2.1)
    tcl = ring.tcl()
    assert tcl.count("paint psd") == 4 and tcl.count("paint psc") == 4
    assert "nwell" not in tcl
    assert "label VSS c metal1" in tcl


def test_nwell_ring_has_its_well():
    tcl = Ring("nwell", "VDD", 6.0, 4.0).tcl()
    assert tcl.count("paint nsd") == 4 and "paint nwell" in tcl


def test_ringed_netlist_joins_the_bulk():
    spice, tcl, rings = ring_around("ring_x", "substrate", "VSS", "pair_x",
                                    *diffpair("pair_x", "nmos", 4.0, 1.0, fingers=2, bulk_label="VSS"),
                                    ["D1", "D2", "G1", "G2", "S", "B"], "B",
                                    (-1.0, -0.6, 1.0, 0.6), (-0.9, -0.5, 0.9, 0.5))
    print(spice)
    assert ".subckt ring_x D1 D2 G1 G2 S VSS" in spice
    assert "Xpair_x D1 D2 G1 G2 S VSS pair_x" in spice
    assert "label VSS c metal1" in tcl and "label B c" not in tcl
    assert rings[0]["encloses"] == [-1.0, -0.6, 1.0, 0.6]


# capacitor array
@pytest.mark.parametrize("counts, rows, order", [
    ((2, 8), 2, ["C2", "C2", "C1", "C2", "C2"]),
    ((8, 32), 8, ["C2", "C2", "C1", "C2", "C2"]),
    ((4, 4), 2, ["C1", "C2", "C2", "C1"]),
])
def test_cap_columns_share_a_centroid(counts, rows, order):
    array = CapArray(10.0, counts, rows)
    print(array.order)
    assert array.order == order
    middle = (len(order) - 1) / 2
    for cap in ("C1", "C2"):
        places = [index for index, name in enumerate(order) if name == cap]
        assert sum(places) / len(places) == middle


def test_cap_netlist_counts_units():
    spice, tcl = cap_array("cap_x", 10.0, (2, 8), 2)
    print(spice)
    assert ".subckt cap_x T1 B1 T2 B2 VSS" in spice
    assert spice.count("XC") == 7 * 4
    assert spice.count(" T1 B1 cap_cmim") == 2 and spice.count(" T2 B2 cap_cmim") == 8
    assert spice.count(" VSS VSS cap_cmim") == 18
    assert not re.search(r"\sm\s*=", spice)
    assert tcl.count("sg13g2::cap_cmim_draw") == 28 and "guard 0" in tcl
    for port in ("T1", "B1", "T2", "B2", "VSS"):
        assert f"label {port} c" in tcl


@pytest.mark.parametrize("call, words", [
    (lambda: cap_array("c", 10.0, (3, 8), 2), "C1 has 3 units: each count must be a multiple of rows = 2"),
    (lambda: cap_array("c", 10.0, (2, 7), 2), "C2 has 7 units"),
    (lambda: cap_array("c", 10.0, (2, 6), 2), "1 and 3 columns cannot be placed symmetrically"),
    (lambda: cap_array("c", 3.995, (2, 8), 2), "unit = 3.995 um is outside 4.0 to 28.8 um"),
    (lambda: cap_array("c", 28.805, (2, 8), 2), "unit = 28.805 um is outside"),
    (lambda: cap_array("c", 10.005, (2, 8), 2), "off the 0.005 um grid"),
    (lambda: cap_array("c", 10.0, (2, 8), 2, kit_name="nokit"), "kit 'nokit' is not supported"),
])
def test_bad_cap_parameters(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()


def test_cap_limits_just_inside():
    print("smallest and largest units")
    cap_array("c", 4.0, (2, 8), 2)
    cap_array("c", 28.8, (2, 8), 2)


# cascoded mirror
def test_cascode_mirror_stacks_its_reference():
    spice, _ = cascode_mirror("flip_x", "nmos", 2.45, 2.0, 1.0, 2, [2, 4])
    print(spice)
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    assert ".subckt flip_x IN OUT1 OUT2 S B" in spice
    active = [line for line in lines if line[2] != "B"]
    assert len(active) == 2 * (2 + 2 + 4)

    # the reference is a cascode diode on the mirror diode, and every output a cascode on a copy
    assert sum(line[1:4] == ["R", "R", "S"] for line in active) == 2
    assert sum(line[1:4] == ["IN", "IN", "R"] for line in active) == 2
    out2 = [line for line in active if line[1] == "OUT2"]
    assert len(out2) == 4 and all(line[2:4] == ["IN", "M2"] and "l=1.0u" in line for line in out2)
    assert sum(line[1:4] == ["M2", "R", "S"] and "l=2.0u" in line for line in active) == 4
    assert not re.search(r"\sm\s*=", spice)

    # Dummies are off. Those inside the cascode row part two sources of one voltage.
    dummies = [line for line in lines if line[2] == "B"]
    assert all(line[1] in ("S", "R", "M1", "M2") and line[3] in ("S", "R", "M1", "M2") for line in dummies)
    print(f"{len(active)} active fingers, {len(dummies)} dummies")


def test_cascode_rows_line_up():
    cell = CascodeMirror("nmos", 2.45, 2.0, 1.0, 4, [4, 8])
    print("mirror", cell.mirror.contacts)
    print("cascode", cell.cascode.contacts)

    # both rows hold every branch about one centre, and the cascode exits clear the mirror's
    for row in (cell.mirror, cell.cascode):
        for net in ("IN", "OUT1", "OUT2"):
            drain = {"IN": "R", "OUT1": "M1", "OUT2": "M2"}[net] if row is cell.mirror else net
            places = [index for index in range(row.fingers) if index not in row.dummies
                      and drain in row.contacts[index:index + 2]]
            assert sum(places) / len(places) == pytest.approx((row.fingers - 1) / 2)
    shift = cell.cascode_offset()
    print(f"cascode row shifted by {shift} um")
    for x_a, net_a in cell.exits(cell.mirror):
        for x_b, net_b in cell.exits(cell.cascode, shift):
            assert net_a == net_b or abs(x_a - x_b) >= 0.45


def test_cascode_mirror_needs_room_for_its_straps():
    print("three outputs and the reference need four straps over the cascodes")
    with pytest.raises(kit.ParameterError, match="cannot carry 4 straps"):
        cascode_mirror("c", "nmos", 2.45, 2.0, 1.0, 2, [2, 2, 2])
    cascode_mirror("c", "nmos", 2.75, 2.0, 1.0, 2, [2, 2, 2])


@pytest.mark.parametrize("call, words", [
    (lambda: cascode_mirror("c", "nmos", 2.45, 2.0, 1.0, 3, [2]), "IN has 3 unit fingers"),
    (lambda: cascode_mirror("c", "nmos", 2.45, 2.0, 1.0, 2, []), "at least one output"),
    (lambda: cascode_mirror("c", "nmos", 2.45, 2.0, 0.5, 2, [2]), "l = 0.5 um is below 0.6 um"),
    (lambda: cascode_mirror("c", "nmos", 2.45, 2.0, 1.0, 2, [2], kit_name="nokit"), "kit 'nokit'"),
])
def test_bad_cascode_parameters(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()
