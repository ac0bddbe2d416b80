# Ring continuity check
import json
import sys
from pathlib import Path

import pytest

from ennet import magic
from ennet.checks import ring_check
from ennet.primitives.ring import Ring

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import ring_layouts  # noqa: E402


def run(build, capsys):
    status = ring_check.main([str(build)])
    output = capsys.readouterr().out
    print(output)
    return status, output


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_complete_ring_passes(tmp_path, capsys, kind):
    record = ring_layouts.ring(kind).record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record)
    status, output = run(tmp_path, capsys)
    assert status == 0
    assert "RING CHECK PASS: 1 of 1 rings closed" in output


@pytest.mark.parametrize("side", ["bottom", "left", "top", "right"])
def test_ring_without_a_side_fails(tmp_path, capsys, side):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, drop=[side])
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "tap diffusion does not close round the devices" in output
    assert "Metal1 does not close" in output


def test_gap_of_one_grid_step_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, cut=(0.3, 0.305))
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "does not close round the devices" in output


def test_metal_gap_alone_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, metal_cut=(0.3, 0.305))
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "Metal1 does not close" in output
    assert "tap diffusion does not close" not in output


def test_side_without_contacts_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, bare_sides=["top"])
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "contacts on its top side leave a gap" in output


@pytest.mark.parametrize("pitch, status", [(0.995, 0), (1.005, 1)])
def test_contact_gap_limit(tmp_path, capsys, pitch, status):
    print(f"cuts {pitch} um apart, limit {ring_check.MAX_CONTACT_GAP} um")

    # The corner cuts of this ring lie 10 and 8 pitches apart, so every gap is exactly one pitch.
    ring = ring_layouts.ring(width=round(10 * pitch - 1, 3), height=round(8 * pitch - 1, 3))
    record = ring.record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, pitch=pitch)
    assert run(tmp_path, capsys)[0] == status


@pytest.mark.parametrize("listed, drawn", [("substrate", "nwell"), ("nwell", "substrate")])
def test_wrong_kind_of_tap_fails(tmp_path, capsys, listed, drawn):
    record = ring_layouts.ring(listed).record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, drawn_kind=drawn)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert f"its {listed} tap diffusion does not close" in output


def test_listed_ring_absent_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, draw_ring=False)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "missing: nothing of it is drawn" in output


def test_ring_round_nothing_fails(tmp_path, capsys):
    record = ring_layouts.ring().record((10.0, 10.0, 11.0, 11.0))
    ring_layouts.write(tmp_path, record)
    status, output = run(tmp_path, capsys)
    assert status == 1


def test_one_open_ring_among_closed_ones_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record, cell="a_closed")
    ring_layouts.write(tmp_path, record, drop=["left"], cell="b_open")
    ring_layouts.write(tmp_path, record, cell="c_closed")
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "RING CHECK FAIL: 2 of 3 rings closed" in output


def test_missing_gds_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record).unlink()
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "does not exist" in output


def test_garbled_gds_fails(tmp_path, capsys):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    gds = ring_layouts.write(tmp_path, record)
    gds.write_bytes(gds.read_bytes()[:100] + b"\x00garbled" * 20)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "RING CHECK FAIL: cannot check" in output


@pytest.mark.parametrize("damage", ["json", "three sides", "moved side", "no kind"])
def test_garbled_list_fails(tmp_path, capsys, damage):
    record = ring_layouts.ring().record(ring_layouts.GATE)
    ring_layouts.write(tmp_path, record)
    listing = tmp_path / "rings" / f"{ring_layouts.CELL}.json"
    data = json.loads(listing.read_text())
    if damage == "json":
        listing.write_text(listing.read_text()[:-20])
    else:
        if damage == "three sides":
            del data["rings"][0]["segments"]["right"]
        elif damage == "moved side":
            data["rings"][0]["segments"]["right"][0] -= 2.0
            data["rings"][0]["segments"]["right"][2] -= 2.0
        else:
            del data["rings"][0]["kind"]
        listing.write_text(json.dumps(data))
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "RING CHECK FAIL: cannot check" in output


def test_no_list_fails(tmp_path, capsys):
    (tmp_path / "rings").mkdir()
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "no ring list" in output


# the generator's own drawing, through Magic
@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_generator_ring_passes(tmp_path, capsys, kind):
    ring = Ring(kind, "VSS", width=6.0, height=4.0)
    tcl = ("box values -1um -0.5um 1um 0.5um\npaint ndiff\n"
           "box values -0.2um -0.7um 0.2um 0.7um\npaint poly\n") + ring.tcl()
    magic.draw("ring_gen", tcl, tmp_path)
    listing = {"cell": "ring_gen", "gds": "gds/ring_gen.gds", "rings": [ring.record((-1, -0.5, 1, 0.5))]}
    (tmp_path / "rings").mkdir()
    (tmp_path / "rings" / "ring_gen.json").write_text(json.dumps(listing))
    status, output = run(tmp_path, capsys)
    assert status == 0


@pytest.mark.parametrize("centres", [[0.5, 1.0, 2.2, 3.0], [0.5, 1.3, 2.5, 3.0]])
def test_contact_gap_takes_the_largest(centres):
    print(f"cut centres {centres} along a side from 0 to 3.5 um, largest gap 1.2 um")
    import klayout.db as db
    cuts = db.Region()
    for x in centres:
        cuts.insert(db.Box(round(1000 * x) - 80, -80, round(1000 * x) + 80, 80))
    assert ring_check.contact_gap(cuts, (0.0, -0.5, 3.5, 0.5), "bottom", 0.001) == pytest.approx(1.2)
