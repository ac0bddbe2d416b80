# VDTA description and layout
import re
import subprocess
import sys

import klayout.db as db
import pytest

from ennet import kit, layout
from ennet.blocks import khn, vdta_layout


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"building vdta into {folder}")
    subprocess.run([sys.executable, "-m", "ennet.build", "--build", str(folder), "vdta"], check=True)
    return folder


def test_description_names_every_port_of_its_primitives():
    sizing = khn.load_sizing()
    instances = khn.vdta_instances()
    for role, (spice, _) in khn.vdta_cells(sizing).items():
        ports = re.search(rf"^\.subckt vdta_{role} (.*)$", spice, re.MULTILINE).group(1).split()
        print(f"{role}: {ports}")
        assert ports == list(instances[role])


def test_netlist_renders_from_the_description():
    spice = khn.vdta(khn.load_sizing())
    top = spice[spice.index(".subckt vdta "):]
    lines = [line.split() for line in top.splitlines() if line.startswith("X")]
    assert {line[0][1:]: line[1:-1] for line in lines} == {role: list(nets.values())
                                                            for role, nets in khn.vdta_instances().items()}
    assert top.splitlines()[0].split()[2:] == khn.VDTA_PORTS


def test_wiring_keeps_nets_apart():
    wiring = vdta_layout.Wiring()
    wiring.add("metal4", "A1", 0.0, 0.0, 0.3, 10.0)

    # one net may touch itself, another must stay 0.21 um away
    wiring.add("metal4", "A1", 0.3, 0.0, 0.6, 10.0)
    wiring.add("metal4", "Z", 0.81, 0.0, 1.11, 10.0)
    with pytest.raises(kit.ParameterError, match="metal4 of Z .* within 0.21 um of A1"):
        wiring.add("metal4", "Z", 0.8, 0.0, 1.1, 10.0)
    wiring.add("metal5", "Z", 0.0, 0.0, 10.0, 0.3)


def test_a_trunk_that_misses_its_port_fails(build, monkeypatch):
    monkeypatch.setitem(vdta_layout.TRUNKS, "A1", [-20.0])
    with pytest.raises(kit.ParameterError, match="no trunk of A1"):
        vdta_layout.plan(vdta_layout.cell_files(build))


def test_ports_labelled_at_the_origin(build):
    gds = build / "gds" / "vdta.gds"
    box = layout.bbox(gds)
    print(f"vdta spans {box}")
    assert box[:2] == (0.0, 0.0)

    source, top = layout.read(gds)
    labels = {shape.text.string for index in source.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}
    print(sorted(labels))
    assert labels == set(khn.VDTA_PORTS)


def test_diode_lanes_keep_clear_of_the_outputs():
    outputs = ("Z", "ZC", "ZN", "XP", "XN")
    for net in ("A1", "B1", "A2", "B2", "FA1", "FB1", "FA2", "FB2"):
        for x in vdta_layout.TRUNKS[net]:
            nearest = min(abs(x - other) for name in outputs for other in vdta_layout.TRUNKS[name])
            print(f"{net} at {x}: nearest output lane {nearest:.1f} um away")
            assert nearest >= 1.2 - 1e-9


def test_bias_rows_label_each_port_once(build):
    found = vdta_layout.ports(build / "gds" / "vdta_bias.gds")
    print({name: shapes for name, shapes in found.items()})
    assert sorted(found) == ["B", "IN", "OUT1", "OUT2", "S"]
    assert all(len(shapes) == 1 for shapes in found.values())


def test_rows_stack_about_the_axis(build):
    placed, rings, _, _, _ = vdta_layout.plan(vdta_layout.cell_files(build))
    print(f"substrate ring {rings['nmos'].outer}")
    rows = [vdta_layout.union(placed[role].box for role, _ in row) for _, row in vdta_layout.FLOORPLAN]
    for (_, row), box in zip(vdta_layout.FLOORPLAN, rows):
        print(f"{[role for role, _ in row]}: {box}")
        assert abs(box[0] + box[2]) < 0.02
    for upper, lower in zip(rows, rows[1:]):
        assert lower[3] <= upper[1] - vdta_layout.GAP_ROW + 1e-9

    # the two halves of a shared row mirror each other
    a, b = placed["load2a"].box, placed["load2b"].box
    assert abs(a[0] + b[2]) < 0.02 and abs(a[2] + b[0]) < 0.02 and a[1::2] == b[1::2]
