# Fourth-order low-pass layout
import json
import subprocess
import sys
from types import SimpleNamespace

import pytest

from ennet import kit, layout
from ennet.blocks import khn, khn_layout, lp4_layout
from ennet.primitives.cascode import CascodeMirror
from test_khn_layout import labels as top_labels

PINS = {"VDD", "VSS", "IBIAS", "VCM", "IN", "LP"}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"building khn_lp4 into {folder}")
    subprocess.run([sys.executable, "-m", "ennet.build", "--build", str(folder), "khn_lp4"], check=True)
    return folder


def test_pins_in_the_channel(build):
    gds = build / "gds" / "khn_lp4.gds"
    box = layout.bbox(gds)
    labels = top_labels(gds)
    second = layout.bbox(build / "gds" / "khn_lp4_s2.gds")
    left = second[2] - second[0]
    print(f"khn_lp4 spans {box}, labels {labels}, channel from {left} um")
    assert box[:2] == (0.0, 0.0)
    assert set(labels) == PINS | {"MID"}
    for name, (x, y) in labels.items():
        assert left < x < left + lp4_layout.CHANNEL, name


def test_sections_side_by_side_and_both_vdta_rings_listed(build):
    for index in (1, 2):
        cell = f"khn_lp4_s{index}_vdta"
        listing = json.loads((build / "rings" / f"{cell}.json").read_text())
        print(f"{cell}: {len(listing['rings'])} rings")
        assert listing["cell"] == cell and len(listing["rings"]) == 2
    whole = layout.bbox(build / "gds" / "khn_lp4.gds")
    widths = [layout.bbox(build / "gds" / f"khn_lp4_s{index}.gds") for index in (1, 2)]
    total = sum(box[2] - box[0] for box in widths) + lp4_layout.CHANNEL
    print(f"block {whole[2]} um wide, sections and channel {total} um")
    assert whole[2] == pytest.approx(total, abs=0.01)


def test_hp_returns_meet_vss_at_its_pin(build):
    sections = dict(enumerate(khn.lp4_sizings(), start=1))
    labels = top_labels(build / "gds" / "khn_lp4.gds")
    second = layout.bbox(build / "gds" / "khn_lp4_s2.gds")
    bar = second[2] - second[0] + lp4_layout.BARS["VSS"]
    print(f"VSS pin at {labels['VSS']}, VSS bar at x = {bar}")
    assert labels["VSS"] == pytest.approx((bar, lp4_layout.RETURN_Y), abs=0.01)

    # each return's Metal5 line ends on the bar, below both sections
    for index in sections:
        names = khn.section_cells(f"khn_lp4_s{index}")
        block = khn_layout.Block(sections[index], build, names)
        block.route()
        box = layout.bbox(build / "gds" / f"khn_lp4_s{index}.gds")
        placed = lp4_layout.Section(index, block, box, 0.0 if index == 2 else 100.0, lp4_layout.SECTIONS_Y,
                                    index == 2)
        shapes = lp4_layout.hp_return(placed, bar)
        line = next(shape for layer, _, shape in shapes if layer == "metal5")
        drop = next(shape for layer, _, shape in shapes if layer == "metal4")
        _, bus = block.bus("B1")
        print(f"section {index}: drop {drop}, line {line}, bus {placed.rect(bus)}")
        assert min(line[0], line[2]) <= bar <= max(line[0], line[2])
        assert line[3] < lp4_layout.SECTIONS_Y and drop[1] == line[1]
        assert drop[3] > placed.rect(bus)[1]


def test_section_taps_clear_of_the_stacks(build):
    for index, sizing in enumerate(khn.lp4_sizings(), start=1):
        names = khn.section_cells(f"khn_lp4_s{index}")
        block = khn_layout.Block(sizing, build, names)
        block.route()
        stacks = [(box[1] + box[3]) / 2 for box in (block.bus("T1")[1], block.bus("T2")[1])]
        spine = block.spines["VSS"]
        taps = [(box[1] + box[3]) / 2 for layer, net, box in block.wiring.shapes[block.own:]
                if layer == "metal5" and net == "VSS" and box[2] == pytest.approx(spine + khn_layout.SPINE / 2)]
        print(f"section {index}: stacks at {stacks}, VSS taps to the spine at {taps}")
        assert taps
        for y in taps:
            assert all(abs(y - stack) > khn_layout.STACK_CLEAR for stack in stacks)


# a section's place: points of its cell in the block, drawn and mirrored

@pytest.mark.parametrize("mirrored, point, expected", [
    (False, (0.0, -2.0), (100.0, 10.0)),
    (False, (40.0, 8.0), (140.0, 20.0)),
    (True, (0.0, -2.0), (150.0, 10.0)),
    (True, (40.0, 8.0), (110.0, 20.0)),
])
def test_section_point(mirrored, point, expected):
    section = lp4_layout.Section(1, None, (0.0, -2.0, 50.0, 30.0), 100.0, 10.0, mirrored)
    assert section.point(*point) == pytest.approx(expected)
    assert section.box == pytest.approx((100.0, 10.0, 150.0, 42.0))
    assert section.origin == pytest.approx((100.0, 12.0))


# the channel on stand-in sections whose pins are at chosen heights

def stand_in(heights):
    labels = {net: ("metal5", 0.15, y) for net, y in heights.items()}
    return SimpleNamespace(labels=labels)


HEIGHTS = {"IN": 45.0, "LP": 62.0, "BP": 43.0, "VCM": 35.0, "IBIAS": 124.0, "VDD": 7.0, "VSS": 4.0}
BOX = (0.0, 0.0, 300.0, 146.0)


def test_channel_bars_join_both_sections():
    blocks = {1: stand_in(HEIGHTS), 2: stand_in({net: y + 20.0 for net, y in HEIGHTS.items()})}
    sections, wiring, labels = lp4_layout.plan(blocks, {1: BOX, 2: BOX})
    print(f"section 2 at {sections[2].y} um, section 1 at {sections[1].y} um")
    bars = {net: box for layer, net, box in wiring.shapes if layer == "metal4"}
    assert set(bars) == {"MID", "VCM", "IBIAS", "VDD", "VSS"}

    # MID runs from LP of section 1 to IN of section 2
    low, high = sorted([sections[1].y + 62.0, sections[2].y + 65.0])
    assert bars["MID"][1] < low and bars["MID"][3] > high
    assert set(labels) == PINS | {"MID"}


def test_channel_moves_section_2_where_two_lines_meet():
    # VSS of section 2 runs right across the channel to its bar at the height of section 1's LP line,
    # which runs left to the MID bar beside section 2
    second = dict(HEIGHTS, VSS=62.0, LP=70.0)
    blocks = {1: stand_in(HEIGHTS), 2: stand_in(second)}
    placed = {1: lp4_layout.Section(1, blocks[1], BOX, 311.0, 0.0, False),
              2: lp4_layout.Section(2, blocks[2], BOX, 0.0, 0.0, True)}
    with pytest.raises(kit.ParameterError, match="comes within"):
        lp4_layout.channel(placed, 300.0)
    sections, _, _ = lp4_layout.plan(blocks, {1: BOX, 2: BOX})
    print(f"section 2 moved by {sections[2].y - sections[1].y} um")
    assert sections[2].y != sections[1].y


def test_channel_that_never_fits_fails(monkeypatch):
    # two pins of section 1 at one height can fit at no shift of section 2
    first = dict(HEIGHTS, BP=45.0)
    blocks = {1: stand_in(first), 2: stand_in(HEIGHTS)}
    with pytest.raises(kit.ParameterError, match="no shift of section 2"):
        lp4_layout.plan(blocks, {1: BOX, 2: BOX})


def test_section_without_a_pin_fails():
    heights = dict(HEIGHTS)
    del heights["IBIAS"]
    blocks = {1: stand_in(HEIGHTS), 2: stand_in(heights)}
    with pytest.raises(KeyError, match="IBIAS"):
        lp4_layout.plan(blocks, {1: BOX, 2: BOX})


# the low-Q section's gm2 flips: eight fingers a branch

def test_eight_finger_flip_needs_more_than_one_pitch(monkeypatch):
    flip = CascodeMirror("nmos", 2.15, 2.0, 0.6, 8, [8])
    offset = flip.cascode_offset()
    print(f"cascode shift {offset} um against a pitch of {flip.cascode.pitch} um")
    assert flip.cascode.pitch < abs(offset) <= 3 * flip.cascode.pitch

    # one pitch, the earlier limit, is just short of it
    monkeypatch.setattr("ennet.primitives.cascode.OFFSET_PITCHES", 1)
    with pytest.raises(kit.ParameterError, match="no shift of the cascode row"):
        flip.cascode_offset()
