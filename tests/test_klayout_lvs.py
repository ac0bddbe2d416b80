# KLayout LVS check
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ennet.checks import klayout_lvs

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "klayout_lvs"


def run(argv, capsys):
    print(f"klayout_lvs {' '.join(argv)}")
    status = klayout_lvs.main(argv)
    output = capsys.readouterr().out
    print(output)
    return status, output


def edit(spice, instance, change):
    """The netlist with one instance line passed through change(words)."""
    lines = []
    for line in spice.splitlines():
        words = line.split()
        if words and words[0] == instance:
            line = " ".join(change(words))
        lines.append(line)
    return "\n".join(lines) + "\n"


def active(spice, gate=None):
    """Instances that are not gate-to-bulk dummies, as {name: words}."""
    found = {}
    for line in spice.splitlines():
        words = line.split()
        if words and words[0].startswith("XM") and words[2] != words[4] and gate in (None, words[2]):
            found[words[0]] = words
    return found


def longer(words, factor):
    def scaled(word):
        if not word.startswith("l="):
            return word
        value = re.fullmatch(r"l=([0-9.]+)u", word)
        return f"l={float(value.group(1)) * factor:g}u"
    return [scaled(word) for word in words]


def check_one(tmp_path, build, spice, name):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(spice)
    print(f"pair_n layout against {name}:")
    print(spice)
    verdict, reason = klayout_lvs.run_cell("pair_n", build / "gds" / "pair_n.gds", netlist, tmp_path / "run")
    print(f"{verdict} {reason}")
    return verdict, reason


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"building pair_n into {folder}")
    result = subprocess.run([sys.executable, "-m", "ennet.build", "pair_n", "--build", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return folder


@pytest.fixture(scope="module")
def pair_n(build):
    return (build / "spice" / "pair_n.spice").read_text()


# compare the real cell
def test_pair_n_matches(build, capsys):
    status, output = run([str(build), "pair_n"], capsys)
    assert status == 0
    assert "pair_n  MATCH\n" in output
    assert output.rstrip().endswith("KLAYOUT LVS PASS")


def test_drain_swapped_mismatches(tmp_path, build, pair_n):
    instance, words = next(iter(active(pair_n, gate="G1").items()))
    other = {"D1": "D2", "D2": "D1"}[words[1]]
    spice = edit(pair_n, instance, lambda words: [words[0], other, *words[2:]])
    verdict, reason = check_one(tmp_path, build, spice, f"{instance} drain on {other}")
    assert verdict == "MISMATCH"
    assert instance in reason


# The second case changes both devices of a parallel pair, so the device count cannot give it away.
@pytest.mark.parametrize("count", [1, 2])
def test_gate_length_off_mismatches(tmp_path, build, pair_n, count):
    instances = list(active(pair_n, gate="G2"))[:count]
    assert len(instances) == count
    spice = pair_n
    for instance in instances:
        spice = edit(spice, instance, lambda words: longer(words, 1.2))
    verdict, reason = check_one(tmp_path, build, spice, f"{', '.join(instances)} 20 % longer")
    assert verdict == "MISMATCH"
    drawn = float(re.search(r" l=([0-9.]+)u", pair_n).group(1))
    assert f"L={drawn * 1.2:g}" in reason


def test_missing_gds_fails(tmp_path, build, capsys):
    (tmp_path / "spice").mkdir()
    shutil.copy(build / "spice" / "pair_n.spice", tmp_path / "spice")
    status, output = run([str(tmp_path), "pair_n"], capsys)
    assert status == 1
    assert "pair_n  ERROR (no layout" in output
    assert output.rstrip().endswith("KLAYOUT LVS FAIL")


def test_time_out_fails(tmp_path, build):
    print("pair_n with a time-out of 1 s")
    verdict, reason = klayout_lvs.run_cell("pair_n", build / "gds" / "pair_n.gds",
                                           build / "spice" / "pair_n.spice", tmp_path / "run", timeout=1)
    print(f"{verdict} {reason}")
    assert (verdict, reason) == ("ERROR", "timed out after 1 s")


# read broken verdicts
@pytest.mark.parametrize("log, report, words", [
    ("match.log", "missing.lvsdb", "no report missing.lvsdb"),
    ("match.log", "garbled.lvsdb", "report garbled.lvsdb is unreadable"),
    ("match.log", "nonsense.lvsdb", "report nonsense.lvsdb holds no comparison of pair_n"),
    ("missing.log", "garbled.lvsdb", "no deck log missing.log"),
])
def test_unreadable_verdict_fails(log, report, words):
    verdict, reason = klayout_lvs.read_verdict(CASES / log, CASES / report, "pair_n")
    print(f"{log} and {report}: {verdict} {reason}")
    assert verdict == "ERROR"
    assert reason.startswith(words)


def test_log_without_verdict_fails(tmp_path, build, pair_n):
    assert check_one(tmp_path, build, pair_n, "its own netlist")[0] == "MATCH"
    verdict, reason = klayout_lvs.read_verdict(CASES / "no_verdict.log", tmp_path / "run" / "pair_n.lvsdb", "pair_n")
    print(f"no_verdict.log and a matched report: {verdict} {reason}")
    assert (verdict, reason) == ("ERROR", "deck log no_verdict.log has no verdict")


# read configurations and netlists
def test_cells_come_from_the_configurations():
    cells, undrawn = klayout_lvs.layout_cells("out", CASES / "signoff")
    print(cells, undrawn)
    assert cells == {"drawn": (Path("out/gds/drawn.gds"), Path("out/spice/drawn.spice")),
                     "unit": (Path("out/gds/unit.gds"), Path("out/spice/unit.spice"))}
    assert undrawn == [("undrawn", "blocks.toml")]


def test_undrawn_or_unknown_cell_fails(capsys):
    for cell in ("undrawn", "nocell"):
        status, output = run(["out", cell, "--signoff", str(CASES / "signoff")], capsys)
        assert status == 1
        assert "KLAYOUT LVS FAIL" in output


def test_cdl_has_kit_devices_as_elements():
    cdl = klayout_lvs.write_cdl((CASES / "hierarchy.spice").read_text(), "top")
    print(cdl)
    lines = cdl.splitlines()
    assert "MXM0 D G S B sg13_lv_nmos w=2u l=0.5u ng=1" in lines
    assert "CXC0 D S cap_cmim w=5u l=5u" in lines
    assert "Xunit OUT IN VSS VSS unit" in lines
    assert "XM1" not in cdl and "spare" not in cdl
    assert lines.index(".subckt unit D G S B") < lines.index(".subckt top OUT IN VSS")


@pytest.mark.parametrize("case, top, words", [
    ("unknown_device.spice", "top", "top instance XR0 calls rppd_typo, which is neither"),
    ("hierarchy.spice", "pair_n", "the netlist has no .subckt pair_n"),
])
def test_bad_netlist_fails(case, top, words):
    print(f"{case} with top {top}")
    with pytest.raises(klayout_lvs.LvsError, match=re.escape(words)):
        klayout_lvs.write_cdl((CASES / case).read_text(), top)


@pytest.mark.parametrize("default, drawn", [("", False), ("build/gds/{cell}.gds", True)])
def test_layout_from_the_configuration_vars(tmp_path, default, drawn):
    (tmp_path / "lp.toml").write_text(
        f'[vars]\nlayout = "{default}"\n\n[library]\ncells = ["lp"]\nlayout = "$layout"\n'
        'schematic = "build/spice/{cell}.spice"\n')
    cells, undrawn = klayout_lvs.layout_cells("out", tmp_path)
    print(cells, undrawn)
    assert ("lp" in cells) == drawn and (undrawn == [("lp", "lp.toml")]) == (not drawn)
    if drawn:
        assert cells["lp"][0] == Path("out/gds/lp.gds")


def test_layout_with_an_unknown_var_fails(tmp_path):
    (tmp_path / "lp.toml").write_text('[library]\ncells = ["lp"]\nlayout = "$nowhere"\nschematic = "x.spice"\n')
    with pytest.raises(klayout_lvs.LvsError, match="nowhere is not in its"):
        klayout_lvs.layout_cells("out", tmp_path)
