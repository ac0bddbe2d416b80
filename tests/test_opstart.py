# Bench runs started from the schematic
import math

import pytest

from ennet import opstart

# a diode biased from a current source inside a cell, so that the operating point is not linear
CELL = """.subckt cell A K
r1 A mid 1k
d1 mid K dmodel
.model dmodel d is=1e-14
.ends cell
"""

BENCH = """Diode bench
ibias 0 A dc {ibias}
v1 K 0 0
xdut A K cell
.control
op
let va_mv = 1000 * v(a)
print va_mv
.endc
.end
"""

SWEEP = """Diode sweep
.param point = 1
.param ib_point = {point == 1 ? 1m : 2m}
ibias 0 A dc {ib_point}
v1 K 0 0
xdut A K cell
.control
foreach point 1 2
  alterparam point = $point
  reset
  op
  let va_mv_$point = 1000 * v(a)
  print va_mv_$point
end
.endc
.end
"""


def signoff_run(tmp_path, monkeypatch, bench_text, cell_text=CELL, options="", params=""):
    """Lay out a run as signoff does for a command bench, in the folder of a project."""
    (tmp_path / "build" / "spice").mkdir(parents=True)
    (tmp_path / "build" / "spice" / "cell.spice").write_text(cell_text)
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "bias.spice").write_text(".param ibias = 1m\n")
    (run / "header.spice").write_text(f"* tt\n.param vdd=1.2\n{params}\n{options}\n.include \"{tmp_path / 'bias.spice'}\"\n")
    (run / "cells.spice").write_text(cell_text)
    (tmp_path / "bench.sp").write_text(bench_text)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return run


def figures(text):
    values = {}
    for line in text.splitlines():
        match = opstart.VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_run_matches_the_hand_diode_and_writes_both_names(tmp_path, monkeypatch, capsys):
    print("opstart: diode bench started from its own schematic")
    run = signoff_run(tmp_path, monkeypatch, BENCH)
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 0
    values = figures(capsys.readouterr().out)

    # 1 V across 1 kOhm plus the diode's n*UT*ln(I/IS) at 1 mA
    hand_mv = 1000 + 1000 * 0.025865 * math.log(1e-3 / 1e-14)
    assert values["va_mv"] == pytest.approx(hand_mv, rel=2e-3)
    assert values["op_fallbacks"] == 0
    start = (run / "start.spice").read_text()
    assert ".nodeset v(xdut.mid)=" in start
    assert ".nodeset v(a)=" in start


def test_sweep_starts_each_point_from_its_own_schematic_point(tmp_path, monkeypatch, capsys):
    print("opstart: two-point sweep with a .nodeset for each point")
    run = signoff_run(tmp_path, monkeypatch, SWEEP)
    assert opstart.main(["bench.sp", "--cell", "cell", "--points", "2"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["va_mv_2"] - values["va_mv_1"] == pytest.approx(1000 + 25.865 * math.log(2), rel=5e-3)
    start = (run / "start.spice").read_text()
    assert ".param start_" in start and "point == 1 ?" in start
    assert values["op_fallbacks"] == 0


def test_started_figures_equal_a_run_from_zero(tmp_path, monkeypatch, capsys):
    print("opstart: the start does not move the figure")
    signoff_run(tmp_path, monkeypatch, BENCH, options=".options reltol=1e-6")
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 0
    started = figures(capsys.readouterr().out)["va_mv"]
    plain = tmp_path / "plain.sp"
    plain.write_text(BENCH.replace("ibias 0 A", f".options reltol=1e-6\n.param ibias = 1m\n{CELL}\nibias 0 A"))
    from ennet import ngspice
    assert ngspice.run(plain, tmp_path / "plain", figures=["va_mv"])["va_mv"] == pytest.approx(started, rel=1e-7)


def test_parameter_of_the_header_overrides_the_bias_file(tmp_path, monkeypatch, capsys):
    print("opstart: a parameter of --at wins over the bias file, in the start and in the bench")
    signoff_run(tmp_path, monkeypatch, BENCH, params=".param ibias=2m")
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 0
    hand_mv = 2000 + 1000 * 0.025865 * math.log(2e-3 / 1e-14)
    assert figures(capsys.readouterr().out)["va_mv"] == pytest.approx(hand_mv, rel=2e-3)
    start = opstart.read_start(tmp_path / "run" / "start_0")
    assert start["a"] == pytest.approx(hand_mv / 1000, rel=2e-3)


@pytest.mark.parametrize("points, expected", [(0, 1), (2, 2)])
def test_fallbacks_are_counted(tmp_path, monkeypatch, capsys, points, expected):
    print(f"opstart: Newton steps left out, {expected} fallback(s) expected")
    # noopiter sends every operating point straight to gmin stepping, whatever its start
    signoff_run(tmp_path, monkeypatch, SWEEP if points else BENCH, options=".options noopiter")
    assert opstart.main(["bench.sp", "--cell", "cell"] + (["--points", str(points)] if points else [])) == 0
    assert figures(capsys.readouterr().out)["op_fallbacks"] == expected


def test_count_of_a_log():
    print("opstart: fallback count of a log")
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 2
    assert opstart.count_fallbacks(log) == 2
    assert opstart.count_fallbacks("Note: Starting source stepping\n") == 1
    assert opstart.count_fallbacks("No. of Data Rows : 1\n") == 0


def test_flat_names():
    print("opstart: names of the extracted netlist")
    assert opstart.flat_name("xdut.xs1.xvdta.a1") == "xdut.xs1_xvdta_a1"
    assert opstart.flat_name("xdut.mid") == "xdut.mid"
    assert opstart.flat_name("ibias") == "ibias"


def test_nodesets_of_points_need_every_net_at_every_point():
    print("opstart: a net missing at one point fails")
    with pytest.raises(opstart.StartError, match="point 2"):
        opstart.nodesets({1: {"xdut.a": 0.5, "xdut.b": 0.6}, 2: {"xdut.a": 0.5}})


def test_start_values_in_either_order():
    print("opstart: the values of two points, in both orders")
    one = opstart.nodesets({1: {"xdut.x1.a": 0.1}, 2: {"xdut.x1.a": 0.2}})
    two = opstart.nodesets({2: {"xdut.x1.a": 0.2}, 1: {"xdut.x1.a": 0.1}})
    assert one == two
    assert "point == 1 ? 0.1 : 0.2" in one
    assert "v(xdut.x1.a)" in one and "v(xdut.x1_a)" not in one


def test_start_leaves_out_currents_and_device_nodes(tmp_path):
    print("opstart: currents and nodes inside the kit's devices are left out")
    path = tmp_path / "start_0"
    path.write_text("vdd#branch = 1e-3\nxdut.xc0.1 = 0.7\nXDUT.MID = 0.7\n")
    assert opstart.read_start(path) == {"xdut.mid": 0.7}


@pytest.mark.parametrize("text", ["", "Title only\nr1 a 0 1\n.end\n"])
def test_deck_without_control_fails(text):
    print("opstart: a deck with no .control section fails")
    with pytest.raises(opstart.StartError):
        opstart.split_deck(text)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    print("opstart: no signoff run folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path, monkeypatch, capsys):
    print("opstart: missing schematic of the cell")
    signoff_run(tmp_path, monkeypatch, BENCH)
    (tmp_path / "build" / "spice" / "cell.spice").unlink()
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_failed_bench_fails(tmp_path, monkeypatch, capsys):
    print("opstart: an ngspice error in the bench fails the run")
    signoff_run(tmp_path, monkeypatch, BENCH.replace("print va_mv", "alter nosuch dc = 1"))
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 1
    assert "opstart:" in capsys.readouterr().err


def test_klu_gives_the_default_solvers_figure(tmp_path, monkeypatch, capsys):
    print("opstart: KLU with its pivot threshold against the default solver")
    run = signoff_run(tmp_path, monkeypatch, BENCH, options=".options reltol=1e-6")
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 0
    default = figures(capsys.readouterr().out)["va_mv"]
    for path in run.iterdir():
        if path.name not in ("header.spice", "cells.spice"):
            path.unlink()
    assert opstart.main(["bench.sp", "--cell", "cell", "--klu"]) == 0
    assert figures(capsys.readouterr().out)["va_mv"] == pytest.approx(default, rel=1e-7)
    assert "Using KLU" in (run / "run.log").read_text()


def test_klu_run_that_falls_back_runs_again_on_the_default_solver(tmp_path, monkeypatch, capsys):
    print("opstart: a KLU run that leaves Newton's steps is run again on the default solver")
    run = signoff_run(tmp_path, monkeypatch, BENCH, options=".options noopiter")
    assert opstart.main(["bench.sp", "--cell", "cell", "--klu"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["klu_retries"] == 1
    assert values["op_fallbacks"] == 1
    assert "Using KLU" in (run / "run_klu.log").read_text()
    assert "Using KLU" not in (run / "run.log").read_text()


def test_klu_run_from_its_start_is_not_run_again(tmp_path, monkeypatch, capsys):
    print("opstart: a KLU run that converges from its start keeps KLU")
    signoff_run(tmp_path, monkeypatch, BENCH)
    assert opstart.main(["bench.sp", "--cell", "cell", "--klu"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["klu_retries"] == 0 and values["op_fallbacks"] == 0


def test_klu_run_that_fails_runs_again_on_the_default_solver(tmp_path, monkeypatch, capsys):
    print("opstart: a KLU run that ngspice stops is run again on the default solver")
    # fail the KLU run alone: its solver lines include a file that does not exist
    run = signoff_run(tmp_path, monkeypatch, BENCH)
    monkeypatch.setattr(opstart, "KLU", ".options klu pivrel=0.1\n.include nosuchfile.spice")
    assert opstart.main(["bench.sp", "--cell", "cell", "--klu"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["klu_retries"] == 1 and values["op_fallbacks"] == 0
    assert (run / "run_klu.log").is_file()


def test_default_run_that_fails_is_not_run_again(tmp_path, monkeypatch, capsys):
    print("opstart: without KLU a failed bench fails at once")
    signoff_run(tmp_path, monkeypatch, BENCH.replace("print va_mv", "alter nosuch dc = 1"))
    assert opstart.main(["bench.sp", "--cell", "cell"]) == 1
    assert not (tmp_path / "run" / "run_klu.log").exists()


RAW = """Title: sweep
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ti-sweep\tcurrent
\t1\tv(xdut.a)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t1e-3
\t0.5
\t1e-3
 1\t2e-3
\t0.7
\t1e-3
 2\t3e-3
\t0.8
\t1e-3
"""


def test_raw_sweep_is_read_and_interpolated_in_either_direction(tmp_path):
    print("opstart: a sweep read from its raw file, rising and falling")
    path = tmp_path / "sweep_up.raw"
    path.write_text(RAW)
    axis, voltages = opstart.read_raw(path)
    assert axis == [1e-3, 2e-3, 3e-3] and list(voltages) == ["xdut.a"]
    assert opstart.interpolate([(axis, voltages)], 1.5e-3)["xdut.a"] == pytest.approx(0.6)
    falling = ([3e-3, 2e-3, 1e-3], {"xdut.a": [0.8, 0.7, 0.5]})
    assert opstart.interpolate([falling], 2.5e-3)["xdut.a"] == pytest.approx(0.75)
    assert opstart.interpolate([falling], 3e-3)["xdut.a"] == pytest.approx(0.8)


def test_bias_past_the_sweep_fails():
    print("opstart: a point just past the end of the sweep")
    with pytest.raises(opstart.StartError, match="no sweep reaches"):
        opstart.interpolate([([1e-3, 2e-3], {"xdut.a": [0.5, 0.7]})], 2.0001e-3)


@pytest.mark.parametrize("reader, name, text, message", [
    (opstart.read_start, "start_0", "a = 0.5\nb 0.6\n", "cannot read"),
    (opstart.read_start, "start_0", "a = 0.5q\n", "not a number"),
    (opstart.read_start, "start_0", "vdd#branch = 1e-3\n", "no node voltage"),
    (opstart.read_start, "start_0", None, "missing"),
    (opstart.read_raw, "sweep_up.raw", RAW.replace("No. Points: 3", "No. Points: 4"), "not 4 points"),
    (opstart.read_raw, "sweep_up.raw", RAW.replace("\t0.7\n", "\t0.7q\n"), "not a number"),
    (opstart.read_raw, "sweep_up.raw", RAW.replace("Values:\n", ""), "not an ASCII raw file"),
    (opstart.read_raw, "sweep_up.raw", None, "missing"),
])
def test_garbled_or_missing_input_fails(tmp_path, reader, name, text, message):
    print(f"opstart: {name} garbled or missing, expecting '{message}'")
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    with pytest.raises(opstart.StartError, match=message):
        reader(path)
