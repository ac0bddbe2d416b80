# Biquad layout
import subprocess
import sys

import pytest

from ennet import kit, layout
from ennet.blocks import khn, khn_layout

PINS = {"VDD", "VSS", "IBIAS", "VCM", "IN", "LP", "BP", "HP"}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"building vdta and khn_biquad into {folder}")
    subprocess.run([sys.executable, "-m", "ennet.build", "--build", str(folder), "vdta", "khn_biquad"], check=True)
    return folder


def labels(gds):
    source, top = layout.read(gds)
    found = {}
    for index in source.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x * source.dbu, shape.text.y * source.dbu)
    return found


def test_pins_on_the_edges_at_the_origin(build):
    gds = build / "gds" / "khn_biquad.gds"
    box = layout.bbox(gds)
    pins = labels(gds)
    print(f"khn_biquad spans {box}, pins {pins}")
    assert box[:2] == (0.0, 0.0)
    assert set(pins) == PINS

    # every pin but HP on the left edge, HP on C1's bottom plate bus along the bottom edge
    for name, (x, y) in pins.items():
        assert (y < 3.0) if name == "HP" else (x < 1.0)


def test_array_beside_the_vdta(build):
    block = khn_layout.Block(khn.load_sizing(), build)
    vdta_right = block.vdta_box[2]
    caps_left = block.caps_at[0] + block.caps_box[0]
    spines = sorted(block.spines.values())
    print(f"vdta ends at {vdta_right}, spines at {spines}, array starts at {caps_left}")
    assert vdta_right < spines[0] and spines[-1] < caps_left

    # spines of three nets with room for a 1 um via pad between neighbours, edge to edge
    halves = {net: khn_layout.SPINE_WIDTH[net] / 2 for net in block.spines}
    edges = sorted((x - halves[net], x + halves[net]) for net, x in block.spines.items())
    assert all(second[0] - first[1] >= 0.5 - 1e-9 for first, second in zip(edges, edges[1:]))


def test_feedforward_capacitor_in_the_gap(build):
    block = khn_layout.Block(khn.load_sizing(), build)
    block.route()
    (x, y), (width, length) = block.feedforward_at, block.feedforward
    plate = width / 2 + khn_layout.PLATE_SURROUND
    caps_left = block.caps_at[0] + block.caps_box[0]
    print(f"feed-forward capacitor {width} by {length} um at {x}, {y}, array from {caps_left}")
    assert block.vdta_box[2] < x - plate and x + plate < caps_left


def fit_limits(build):
    """The widest and longest feed-forward capacitor that the gap holds, from the placed one."""
    block = khn_layout.Block(khn.load_sizing(), build)
    block.route()
    (_, y), (_, length) = block.feedforward_at, block.feedforward
    _, (_, y1, _, y2) = block.bus("T2")
    stack = (y1 + y2) / 2 - khn_layout.TOP_METAL1
    longest = stack - khn_layout.TOP_METAL1_SPACE + khn_layout.TOP_INSET - (y - length / 2)
    widest = khn_layout.GAP - khn_layout.PLATE_LEFT - khn_layout.SPACE - 2 * khn_layout.PLATE_SURROUND
    return widest, longest


@pytest.mark.parametrize("side, step, fits", [("w_um", -0.01, True), ("w_um", 0.02, False),
                                              ("l_um", -0.02, True), ("l_um", 0.02, False)])
def test_feedforward_capacitor_just_inside_and_past_the_gap(build, side, step, fits):
    widest, longest = fit_limits(build)
    sizing = khn.load_sizing()
    limit = widest if side == "w_um" else longest
    sizing["feedforward"][side] = round(round(limit / 0.01) * 0.01 + step, 2)
    print(f"{side} = {sizing['feedforward'][side]} against a limit of {limit:.3f} um")
    block = khn_layout.Block(sizing, build)
    if fits:
        block.route()
    else:
        with pytest.raises(kit.ParameterError, match="does not fit the|runs into the Z stack"):
            block.route()


def test_biquad_before_its_vdta_fails(tmp_path):
    print("drawing the biquad into an empty build folder")
    with pytest.raises(FileNotFoundError, match="build vdta before its biquad"):
        khn_layout.Block(khn.load_sizing(), tmp_path)


def test_exit_to_a_missing_trunk_fails(build, monkeypatch):
    monkeypatch.setattr(khn_layout, "EXITS", [("BP", [("ZQ", -1)], ("pin", "BP"))])
    with pytest.raises(kit.ParameterError, match="no Metal4 trunk of ZQ"):
        khn_layout.Block(khn.load_sizing(), build).route()


def test_lines_of_two_nets_keep_apart(build):
    block = khn_layout.Block(khn.load_sizing(), build)
    shapes = block.route()
    lines = [(net, box) for layer, net, box in shapes if layer == "metal5"]
    for index, (net, box) in enumerate(lines):
        for other_net, other in lines[index + 1:]:
            if net != other_net:
                assert not khn_layout.near(box, other, khn_layout.SPACE), f"{net} {box} and {other_net} {other}"


def bare_block():
    block = khn_layout.Block.__new__(khn_layout.Block)
    block.wiring = khn_layout.Wiring()
    return block


@pytest.mark.parametrize("toward, expected", [(100.0, 19.65), (-50.0, 0.3), (None, 9.95)])
def test_line_keeps_near_its_spine_bus(toward, expected):
    y = bare_block().line("Z", [1.0], 0.0, 5.0, [(0.0, 20.0)], toward)
    print(f"bus at {toward}: line at {y}")
    assert y == pytest.approx(expected)


def test_line_steps_past_another_net_towards_its_bus():
    block = bare_block()
    block.wiring.add("metal5", "BP", 0.0, 19.0, 5.0, 19.3)
    y = block.line("Z", [1.0], 0.0, 5.0, [(0.0, 20.0)], 100.0)
    print(f"BP line at 19.0..19.3: Z line at {y}")
    assert y == pytest.approx(18.6)
    with pytest.raises(kit.ParameterError, match="the trunks of Z share no height"):
        block.line("Z", [1.0, 2.0], 0.0, 5.0, [(0.0, 5.0), (6.0, 20.0)], 100.0)
