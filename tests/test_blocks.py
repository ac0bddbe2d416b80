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


# fourth-order low-pass from two sections
def lp4_sections(sizing):
    """Two section sizings from the biquad's: a high-Q one at 15:20 units and a low-Q one with gm2/gm1 = 4."""
    import copy
    high, low = copy.deepcopy(sizing), copy.deepcopy(sizing)
    high["caps"]["counts"] = [15, 20]
    low["caps"]["counts"] = [10, 135]
    low["stages"] = {"gm2_units": 4}
    low["bias"]["tune_ua"] = [value * 1.1 for value in low["bias"]["tune_ua"]]
    return high, low


def test_lp4_cascade_and_ties(sizing):
    cells = subcircuits(khn.khn_lp4(lp4_sections(sizing)))
    top = cells["khn_lp4"]
    print(top)
    assert top["ports"] == ["VDD", "VSS", "IBIAS", "VCM", "IN", "LP"]

    # the high-Q section first, its LP into IN of the second; BP to VCM and HP to VSS in both
    first, second = (line.split() for line in top["lines"])
    assert first == ["Xs1", "VDD", "VSS", "IBIAS", "VCM", "IN", "MID", "VCM", "VSS", "khn_lp4_s1"]
    assert second == ["Xs2", "VDD", "VSS", "IBIAS", "VCM", "MID", "LP", "VCM", "VSS", "khn_lp4_s2"]

    # each section has cells of its own, at its own counts
    for name, counts in (("khn_lp4_s1", (15, 20)), ("khn_lp4_s2", (10, 135))):
        caps = cells[f"{name}_caps"]["lines"]
        found = tuple(sum(1 for line in caps if line.split()[1:3] == plates) for plates in (["T1", "B1"], ["T2", "B2"]))
        assert found == counts
        assert f"{name}_vdta_pair2" in cells and f"{name}_feedforward" in cells
    assert "vdta" not in cells and "khn_caps" not in cells


def test_lp4_gm2_stage_at_four_units(sizing):
    cells = subcircuits(khn.khn_lp4(lp4_sections(sizing)))
    for name, units in (("khn_lp4_s1", 2), ("khn_lp4_s2", 4)):
        one, two = ([line for line in cells[f"{name}_vdta_{role}"]["lines"] if line.split()[2] != "B"]
                    for role in ("pair1", "pair2"))
        tail1, tail2 = ([line for line in cells[f"{name}_vdta_bias"]["lines"] if line.split()[1] == pin]
                        for pin in ("OUT1", "OUT2"))
        print(f"{name}: pair {len(one)}:{len(two)}, tails {len(tail1)}:{len(tail2)}")
        assert len(two) == units * len(one) and len(tail2) == units * len(tail1)


@pytest.mark.parametrize("units", [0, 2.5, True, "4"])
def test_bad_gm2_units_fail(sizing, units):
    import copy
    bad = copy.deepcopy(sizing)
    bad["stages"] = {"gm2_units": units}
    with pytest.raises(ValueError):
        khn.vdta(bad)


def test_lp4_bias_adds_the_sections(sizing):
    high, low = lp4_sections(sizing)
    text = khn.lp4_bias([high, low], sources=["high.toml", "low.toml"])
    print(text)
    assert f".param ibias = {2 * sizing['bias']['ibias_ua']:.6g}u" in text
    first = sizing["bias"]["tune_ua"][0] * 2.1
    assert f".param tune_1 = {first:.6g}u" in text

    # the sections must agree on VCM, and each list must rise
    low["bias"]["vcm_v"] = 0.65
    with pytest.raises(ValueError):
        khn.lp4_bias([high, low], sources=["high.toml", "low.toml"])
    low["bias"]["vcm_v"] = sizing["bias"]["vcm_v"]
    low["bias"]["tune_ua"] = list(reversed(low["bias"]["tune_ua"]))
    with pytest.raises(ValueError):
        khn.lp4_bias([high, low], sources=["high.toml", "low.toml"])
