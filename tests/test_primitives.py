# Pair and mirror primitives
import re

import pytest

from ennet import kit, layout, magic
from ennet.primitives.mirror import FoldedMirror, fold_order, mirror, mirror_row, unit_order
from ennet.primitives.caps import FRAME, MIN_FRAME, CapArray, cap_array, mim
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
    assert spice.count(" T1 B1 cap_cmim w=10.0u l=10.0u") == 2 and spice.count(" T2 B2 cap_cmim w=10.0u l=10.0u") == 8

    # the frame: four corners, a piece beside each of the 5 columns at the bottom and top, and beside each row at the sides
    assert spice.count(" VSS VSS cap_cmim") == 18
    assert spice.count(" VSS VSS cap_cmim w=2.4u l=2.4u") == 4
    assert spice.count(" VSS VSS cap_cmim w=10.0u l=2.4u") == 10
    assert spice.count(" VSS VSS cap_cmim w=2.4u l=10.0u") == 4
    assert not re.search(r"\sm\s*=", spice)
    assert tcl.count("sg13g2::cap_cmim_draw") == 28 and "guard 0" in tcl
    for port in ("T1", "B1", "T2", "B2", "VSS"):
        assert f"label {port} c" in tcl


def test_cap_netlist_matches_the_drawn_units():
    array = CapArray(24.44, (10, 40), 5)
    spice, _ = cap_array("khn_caps", 24.44, (10, 40), 5)
    drawn = sorted((cap is not None, array.size(row, column)) for row, column, cap in array.sites())
    listed = sorted((line.split()[1] != "VSS", (float(line.split()[4][2:-1]), float(line.split()[5][2:-1])))
                    for line in spice.splitlines() if line.startswith("XC"))
    print(f"{len(drawn)} units drawn, {len(listed)} in the netlist")
    assert listed == drawn and len(drawn) == 12 * 7


def frame_boxes(array):
    return [array.outline(row, column) for row, column, cap in array.sites() if cap is None]


def unit_boxes(array):
    return [array.outline(row, column) for row, column, cap in array.sites() if cap is not None]


def neighbour(boxes, box, side):
    """Gap to the nearest box across one side of box, and that box, among those level with it."""
    x1, y1, x2, y2 = box
    found = []
    for other in boxes:
        ox1, oy1, ox2, oy2 = other
        level = (oy1 < y2 and oy2 > y1) if side in ("left", "right") else (ox1 < x2 and ox2 > x1)
        gap = {"left": x1 - ox2, "right": ox1 - x2, "bottom": y1 - oy2, "top": oy1 - y2}[side]
        if other != box and level and gap > 0:
            found.append((round(gap, 4), other))
    return min(found) if found else (None, None)


def outer_sides(array, row, column):
    sides = []
    if column == 1:
        sides.append("left")
    if column == len(array.order):
        sides.append("right")
    if row == 1:
        sides.append("bottom")
    if row == array.rows:
        sides.append("top")
    return sides


def check_frame(units, dummies, spacing, sides_of):
    """Every unit side faces a MIM edge across one spacing, an outer side a dummy that covers it."""
    boxes = units + dummies
    edge_sides = 0
    for box in units:
        for side in ("left", "right", "bottom", "top"):
            gap, other = neighbour(boxes, box, side)
            assert gap == pytest.approx(spacing), f"unit {box} sees {other} at {gap} um on its {side}"
        for side in sides_of(box):
            gap, other = neighbour(boxes, box, side)
            across = (0, 2) if side in ("bottom", "top") else (1, 3)
            assert other in dummies, f"edge unit {box} has no dummy on its {side}"
            assert other[across[0]] <= box[across[0]] + 1e-9 and other[across[1]] >= box[across[1]] - 1e-9
            edge_sides += 1
    return edge_sides


@pytest.mark.parametrize("unit, counts, rows", [(24.44, (10, 40), 5), (10.0, (2, 8), 2)])
def test_frame_is_at_most_its_width(unit, counts, rows):
    array = CapArray(unit, counts, rows)
    dummies = frame_boxes(array)
    narrow = [min(x2 - x1, y2 - y1) for x1, y1, x2, y2 in dummies]
    print(f"{len(dummies)} frame pieces, {min(narrow)} to {max(narrow)} um across, frame {FRAME} um")
    assert len(dummies) == 2 * (len(array.order) + rows) + 4
    assert max(narrow) <= FRAME + 1e-9 and min(narrow) >= MIN_FRAME
    assert all(max(x2 - x1, y2 - y1) <= unit + 1e-9 for x1, y1, x2, y2 in dummies)


@pytest.mark.parametrize("unit, counts, rows", [(24.44, (10, 40), 5), (10.0, (2, 8), 2), (4.0, (2, 2), 1)])
def test_every_edge_unit_faces_a_dummy(unit, counts, rows):
    array = CapArray(unit, counts, rows)
    places = {array.outline(row, column): (row, column) for row, column, cap in array.sites() if cap}
    edge_sides = check_frame(unit_boxes(array), frame_boxes(array), array.pitch - unit,
                             lambda box: outer_sides(array, *places[box]))
    print(f"{edge_sides} outer sides each face a dummy across {array.spacing} um")
    assert edge_sides == 2 * (len(array.order) + rows)


def test_frame_moved_out_is_caught():
    array = CapArray(10.0, (2, 8), 2)
    array.reach = array.reach + 0.05
    places = {array.outline(row, column): (row, column) for row, column, cap in array.sites() if cap}
    print("frame 0.05 um beyond one unit spacing")
    with pytest.raises(AssertionError, match="at 1.85 um"):
        check_frame(unit_boxes(array), frame_boxes(array), array.spacing,
                    lambda box: outer_sides(array, *places[box]))


def test_drawn_frame_faces_every_edge_unit(tmp_path):
    array = CapArray(10.0, (2, 8), 2)
    _, tcl = cap_array("cap_frame", 10.0, (2, 8), 2)
    _, gds = magic.draw("cap_frame", tcl, tmp_path)
    print(f"reading the MIM of {gds}")
    source, top = layout.read(gds)
    shapes = list(layout.region(source, top, "mim").each())
    assert shapes and all(shape.is_box() for shape in shapes)
    boxes = [tuple(round(value * source.dbu, 4) for value in (shape.bbox().left, shape.bbox().bottom,
                                                               shape.bbox().right, shape.bbox().top))
             for shape in shapes]
    units = [box for box in boxes if (box[2] - box[0], box[3] - box[1]) == pytest.approx((10.0, 10.0))]
    dummies = [box for box in boxes if box not in units]
    print(f"{len(units)} units and {len(dummies)} frame pieces drawn")
    assert len(units) == 10 and len(dummies) == 18
    assert max(min(x2 - x1, y2 - y1) for x1, y1, x2, y2 in dummies) <= FRAME + 1e-9

    # edge units are those with no unit beyond them
    def sides_of(box):
        return [side for side in ("left", "right", "bottom", "top") if neighbour(units, box, side)[0] is None]
    assert check_frame(units, dummies, array.spacing, sides_of) == 2 * (5 + 2)


@pytest.mark.parametrize("frame, link", [(2.0, 1.64), (2.2, 1.8), (3.0, 2.0)])
def test_frame_links_fit_its_top_plate(frame, link):
    print(f"frame {frame} um takes links {link} um wide on its top plate")
    assert CapArray(10.0, (2, 8), 2, frame=frame).frame_link == pytest.approx(link)


@pytest.mark.parametrize("call, words", [
    (lambda: cap_array("c", 10.0, (3, 8), 2), "C1 has 3 units: each count must be a multiple of rows = 2"),
    (lambda: cap_array("c", 10.0, (2, 7), 2), "C2 has 7 units"),
    (lambda: cap_array("c", 10.0, (2, 6), 2), "1 and 3 columns cannot be placed symmetrically"),
    (lambda: cap_array("c", 3.995, (2, 8), 2), "unit = 3.995 um is outside 4.0 to 28.8 um"),
    (lambda: cap_array("c", 28.805, (2, 8), 2), "unit = 28.805 um is outside"),
    (lambda: cap_array("c", 10.005, (2, 8), 2), "off the 0.005 um grid"),
    (lambda: cap_array("c", 10.0, (2, 8), 2, kit_name="nokit"), "kit 'nokit' is not supported"),
    (lambda: cap_array("c", 10.0, (2, 8), 2, frame=1.995), "frame = 1.995 um is below the kit minimum of 2.0 um"),
    (lambda: cap_array("c", 10.0, (2, 8), 2, frame=2.405), "frame = 2.405 um puts the frame edges off"),
    (lambda: cap_array("c", 10.0, (2, 8), 2, frame="wide"), "frame = 'wide' is not a width in um"),
    (lambda: CapArray(10.0, (2, 8), 2, frame=None), "frame = None is not a width in um"),
])
def test_bad_cap_parameters(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()


def test_mim_netlist_and_plate_labels():
    spice, tcl = mim("mim_x", 5.3, 41.0)
    print(spice)
    assert ".subckt mim_x T B" in spice
    assert "XC0 T B cap_cmim w=5.3u l=41.0u" in spice
    assert "label T c metal6" in tcl and "label B c metal5" in tcl
    assert "sg13g2::cap_cmim_draw" in tcl


@pytest.mark.parametrize("call, words", [
    (lambda: mim("m", 1.995, 10.0), "width = 1.995 um is below the kit minimum of 2.0 um"),
    (lambda: mim("m", 10.0, 1.995), "length = 1.995 um is below the kit minimum"),
    (lambda: mim("m", 5.305, 10.0), "width = 5.305 um puts the plate edges off"),
    (lambda: mim("m", 5.3, "long"), "length = 'long' is not a size in um"),
    (lambda: mim("m", 5.3, 10.0, kit_name="nokit"), "kit 'nokit' is not supported"),
])
def test_bad_mim_parameters(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()


def test_cap_limits_just_inside():
    print("smallest and largest units")
    cap_array("c", 4.0, (2, 8), 2)
    cap_array("c", 28.8, (2, 8), 2)
    cap_array("c", 10.0, (2, 8), 2, frame=2.0)
    mim("m", 2.0, 2.0)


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


# folded mirror
def fold_centroid(cell, net):
    """Centroid in x and y, in finger and row pitches from the cell's centre, of the fingers draining into net."""
    places = []
    for row_index, row in enumerate(cell.rows):
        for index, device in enumerate(row.devices()):
            if not device["dummy"] and device["d"] == net:
                places.append((row.finger_x(index) / row.pitch, (len(cell.rows) - 1) / 2 - row_index))
    x = sum(place[0] for place in places) / len(places)
    y = sum(place[1] for place in places) / len(places)
    return x, y, len(places)


@pytest.mark.parametrize("reference, outputs, rows", [(4, [4, 8], 8), (4, [4, 2], 5), (2, [4, 8], 7), (8, [8, 16], 8),
                                                      (4, [4, 8], 4)])
def test_fold_shares_one_centroid(reference, outputs, rows):
    cell = FoldedMirror("nmos", 2.75, 8.0, reference, outputs, rows)
    print(f"rows {cell.order}")
    for name, count in [("IN", reference)] + [(f"OUT{i}", n) for i, n in enumerate(outputs, 1)]:
        x, y, fingers = fold_centroid(cell, name)
        print(f"{name}: {fingers} fingers about x {x:.3f}, y {y:.3f} pitches from the centre")
        assert fingers == count
        assert abs(x) < 1e-9 and abs(y) < 1e-9
    assert all(len(row.gates) == len(cell.rows[0].gates) for row in cell.rows)
    assert all(row.devices()[0]["dummy"] and row.devices()[-1]["dummy"] for row in cell.rows)


@pytest.mark.parametrize("units, middle", [({"IN": 2, "OUT1": 2, "OUT2": 4}, ["IN", "IN"]),
                                           ({"IN": 1, "OUT1": 2, "OUT2": 4}, ["IN"]),
                                           ({"IN": 2, "OUT1": 2, "OUT2": 1}, ["IN", "OUT2", "IN"]),
                                           ({"IN": 2, "OUT1": 1, "OUT2": 2}, ["IN", "OUT1", "IN"])])
def test_fold_puts_the_reference_in_the_middle(units, middle):
    order = fold_order(units)
    print(order)
    assert order == order[::-1]
    assert {name: order.count(name) for name in units} == units
    start = (len(order) - len(middle)) // 2
    assert order[start:start + len(middle)] == middle


@pytest.mark.parametrize("call, words", [
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [4, 8], 3), "8 finger pairs cannot fill 3 rows evenly"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [4, 8], 16), "8 finger pairs cannot fill 16 rows evenly"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [4, 8], 0), "cannot fill 0 rows"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [4, 8], 2.5), "rows = 2.5 must be a whole number"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [4, 8], "8"), "rows = '8' must be a whole number"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 2, [2, 4], 4), "IN and OUT1 have an odd number of finger pairs"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [], 2), "a mirror needs at least one output"),
    (lambda: FoldedMirror("nmos", 2.75, 8.0, 4, [4, 5], 2), "OUT2 has 5 unit fingers"),
    (lambda: FoldedMirror("nmos", 2.75, 2.6, 4, [4, 8], 8), "leave no room for 4 lanes"),
    (lambda: mirror("m", "nmos", 2.75, 8.0, reference=4, outputs=[4, 8], rows=8, kit_name="nokit"), "kit 'nokit'"),
])
def test_bad_folds(call, words):
    print(f"expecting: {words}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        call()


def test_fold_limits_just_inside():
    print("lanes that just fit over the end dummies, and a fold of two rows")
    FoldedMirror("nmos", 2.75, 2.62, 4, [4, 8], 8)
    FoldedMirror("nmos", 2.75, 8.0, 4, [4, 8], 2)


def test_folded_netlist_repeats_every_finger():
    spice, tcl = mirror("fold_x", "nmos", 2.75, 8.0, reference=4, outputs=[4, 8], rows=8)
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    print(f"{len(lines)} instances")
    assert ".subckt fold_x IN OUT1 OUT2 S B" in spice
    assert not re.search(r"\sm\s*=", spice)
    assert len(lines) == 8 * 4
    assert sum(1 for line in lines if line[2] == "B" and line[1] == line[3] == "S") == 16
    assert {drain: sum(1 for line in lines if line[1] == drain) for drain in ("IN", "OUT1", "OUT2")} == {
        "IN": 4, "OUT1": 4, "OUT2": 8}
    assert callable(tcl)


def test_folded_mirror_labels_each_port_once(tmp_path):
    from ennet.blocks.vdta_layout import ports
    spice, tcl = mirror("fold_t", "nmos", 2.75, 8.0, reference=4, outputs=[4, 2], rows=5)
    mag, gds = magic.draw("fold_t", tcl(tmp_path), tmp_path)
    found = ports(gds)
    print({name: [layer for layer, _ in shapes] for name, shapes in found.items()})
    assert sorted(found) == ["B", "IN", "OUT1", "OUT2", "S"]
    assert all(len(shapes) == 1 for shapes in found.values())
    assert all(found[name][0][0] == "metal3" for name in ("IN", "OUT1", "OUT2", "S"))
