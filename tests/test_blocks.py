# VDTA and biquad netlists
import re
from collections import Counter

import pytest

from ennet.blocks import khn


@pytest.fixture(scope="module")
def sizing():
    return khn.load_sizing()


def subcircuits(spice):
    """Element lines of every subcircuit, by name."""
    cells, name = {}, None
    for line in spice.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            cells[name] = {"ports": line.split()[2:], "lines": []}
        elif line.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            cells[name]["lines"].append(line)
    return cells


def test_biquad_pins_and_instances(sizing):
    cells = subcircuits(khn.khn_biquad(sizing))
    print(sorted(cells))
    assert cells["khn_biquad"]["ports"] == ["VDD", "VSS", "IBIAS", "VCM", "IN", "LP", "BP", "HP"]
    assert cells["vdta"]["ports"] == ["VDD", "VSS", "IBIAS", "VCM", "P", "N", "Z", "ZC", "ZN", "XP", "XN"]
    assert "Xcaps IN HP Z VSS VSS khn_caps" in cells["khn_biquad"]["lines"]
    assert "Xff IN Z khn_cff" in cells["khn_biquad"]["lines"]


def test_feedforward_capacitor_from_the_sizing(sizing):
    cells = subcircuits(khn.khn_biquad(sizing))
    size = sizing["feedforward"]
    assert cells["khn_cff"]["ports"] == ["T", "B"]
    assert cells["khn_cff"]["lines"] == [f"XC0 T B cap_cmim w={size['w_um']}u l={size['l_um']}u"]


def test_biquad_without_a_feedforward_capacitor_fails(sizing):
    broken = {key: value for key, value in sizing.items() if key != "feedforward"}
    with pytest.raises(KeyError, match="feedforward"):
        khn.khn_biquad(broken)


def test_no_ideal_element_and_no_multiplier(sizing):
    spice = khn.khn_biquad(sizing)
    for name, cell in subcircuits(spice).items():
        for line in cell["lines"]:
            assert line[0] in "Xx", f"{name}: {line}"
    assert not re.search(r"\sm\s*=", spice)


def test_every_vdta_net_is_driven_and_loaded(sizing):
    cells = subcircuits(khn.vdta(sizing))
    counts = Counter()
    for line in cells["vdta"]["lines"]:
        counts.update(line.split()[1:-1])
    print(counts)
    internal = [net for net in counts if net not in cells["vdta"]["ports"]]
    assert internal and all(counts[net] >= 2 for net in internal)


def test_gm2_stage_doubles_every_gm1_device(sizing):
    cells = subcircuits(khn.vdta(sizing))
    for first, second in (("vdta_pair1", "vdta_pair2"), ("vdta_load1b", "vdta_load2b"),
                          ("vdta_flip1a", "vdta_flip2a")):
        # dummies, with their gates on the bulk, are left out of the count
        one, two = ([line for line in cells[name]["lines"] if line.split()[2] != "B"] for name in (first, second))
        print(f"{first} {len(one)} active devices, {second} {len(two)}")
        assert len(two) == 2 * len(one)


def test_gm2_tail_fingers_come_in_fours(sizing):
    bias = subcircuits(khn.vdta(sizing))["vdta_bias"]["lines"]
    tail2 = [line for line in bias if line.split()[1] == "OUT2"]
    tail1 = [line for line in bias if line.split()[1] == "OUT1"]
    print(f"gm1 tail {len(tail1)} fingers, gm2 tail {len(tail2)}")
    assert len(tail2) % 4 == 0 and len(tail2) == 2 * len(tail1)


def test_capacitor_ratio(sizing):
    caps = subcircuits(khn.khn_biquad(sizing))["khn_caps"]["lines"]
    c1 = sum(1 for line in caps if line.split()[1:3] == ["T1", "B1"])
    c2 = sum(1 for line in caps if line.split()[1:3] == ["T2", "B2"])
    assert (c1, c2) == (10, 40)


def test_bias_parameters(sizing):
    text = khn.bias(sizing)
    print(text)
    assert f".param ibias = {sizing['bias']['ibias_ua']:g}u" in text
    assert f".param vcm = {sizing['bias']['vcm_v']:g}" in text


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        khn.load_sizing(tmp_path / "khn_sizing.toml")
