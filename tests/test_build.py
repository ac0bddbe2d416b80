# Build from a sizing file
import re
from pathlib import Path

import pytest

from ennet import build
from ennet.blocks import khn

CASES = Path(__file__).resolve().parent / "cases"
SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")


def sizes_by_cell(spice):
    """Set of (model, W, L) in um of every subcircuit, by name."""
    cells, name = {}, None
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = set()
        elif words[0] == ".ends":
            name = None
        elif name and "w=" in line:
            values = dict(SIZE.findall(line))
            model = [word for word in words if "=" not in word][-1]
            cells[name].add((model, float(values["w"]), float(values["l"])))
    return cells


def run_build(folder, *options):
    arguments = ["--build", str(folder), "--no-layout", *options, "khn_biquad"]
    print("python3 -m ennet.build", *arguments)
    return build.main(arguments)


def test_netlist_carries_the_given_sizing(tmp_path):
    assert run_build(tmp_path, "--sizing", str(CASES / "build_sizing.toml")) == 0
    cells = sizes_by_cell((tmp_path / "spice" / "khn_biquad.spice").read_text())
    for name in sorted(cells):
        print(name, sorted(cells[name]))

    # every device of each group at the case's size, the cascodes at the flips' width
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    for stage in (1, 2):
        assert cells[f"vdta_pair{stage}"] == {(nmos, 7.3, 0.75)}
        for side in "ab":
            assert cells[f"vdta_load{stage}{side}"] == {(pmos, 3.9, 0.7)}
            assert cells[f"vdta_flip{stage}{side}"] == {(nmos, 2.6, 1.8), (nmos, 2.6, 0.9)}
    assert cells["vdta_bias"] == {(nmos, 3.1, 6.0)}
    spice = (tmp_path / "spice" / "khn_biquad.spice").read_text()
    working = {(float(w), float(l)) for w, l in re.findall(r"^XC\d+ T[12] B[12] cap_cmim w=([0-9.]+)u l=([0-9.]+)u",
                                                        spice, re.MULTILINE)}
    assert working == {(20.5, 20.5)}

    # the bias parameters from the case, and its name in the title
    bias = (tmp_path / "spice" / "khn_bias.spice").read_text()
    print(bias)
    assert "build_sizing.toml" in bias.splitlines()[0]
    assert "khn_sizing.toml" not in bias
    for line in (".param ibias = 4.5u", ".param vcm = 0.65", ".param tune_1 = 1.1u", ".param tune_9 = 14.5u"):
        assert line in bias.splitlines()


def test_default_is_the_committed_sizing(tmp_path):
    assert run_build(tmp_path) == 0
    committed = khn.load_sizing()
    pair = committed["pair"]
    cells = sizes_by_cell((tmp_path / "spice" / "khn_biquad.spice").read_text())
    print("vdta_pair1", sorted(cells["vdta_pair1"]))
    assert cells["vdta_pair1"] == {("sg13_lv_nmos", pair["w_um"], pair["l_um"])}
    bias = (tmp_path / "spice" / "khn_bias.spice").read_text()
    assert f".param ibias = {committed['bias']['ibias_ua']:g}u" in bias.splitlines()


@pytest.mark.parametrize("case", ["build_sizing_missing.toml", "build_sizing_garbled.toml",
                                  "build_sizing_no_pair.toml"])
def test_unusable_sizing_fails(tmp_path, capsys, case):
    assert not (CASES / "build_sizing_missing.toml").exists()
    assert run_build(tmp_path, "--sizing", str(CASES / case)) == 1
    output = capsys.readouterr().out
    print(output)
    assert "BUILD FAIL" in output
    assert not (tmp_path / "spice").exists()
