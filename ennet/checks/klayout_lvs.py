# KLayout LVS of the drawn cells
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "signoff"

# The machine has few cores, and each run loads the whole deck.
JOBS = 2
TIMEOUT = 600

# The deck reads kit devices only as bare elements; a subcircuit call of a kit device
# matches nothing, and the deck still exits 0.
ELEMENTS = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "cap_cmim": "C",
}

# match the deck's verdict lines
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

MATCHED = {db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning}


class LvsError(RuntimeError):
    pass


def deck():
    return Path(kit.pdk_root()) / kit.KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def resolve(pattern, cell, build):
    """A configured path, with its leading build/ moved into the build folder given."""
    path = Path(pattern.format(cell=cell))
    if path.is_absolute():
        return path
    if path.parts[0] == "build":
        return Path(build).joinpath(*path.parts[1:])
    return ROOT / path


def substitute(text, variables, path):
    """A configured path with each $NAME of the configuration's [vars] put in, as signoff does with their
    defaults."""
    def value(match):
        if match.group(1) not in variables:
            raise LvsError(f"{path}: ${match.group(1)} is not in its [vars]")
        return str(variables[match.group(1)])
    return re.sub(r"\$(\w+)", value, text)


def layout_cells(build, signoff=SIGNOFF):
    """Cells of the signoff configurations as {name: (gds, spice)}, and those with no layout yet."""
    cells, undrawn = {}, []
    configs = [path for path in sorted(Path(signoff).glob("*.toml")) if not path.name.endswith(".limits.toml")]
    if not configs:
        raise LvsError(f"no signoff configuration in {signoff}")
    for path in configs:
        try:
            config = tomllib.loads(path.read_text())
            library = config["library"]
            listed = library["cells"]
            overrides = {entry["name"]: entry for entry in config.get("cell", [])}
        except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise LvsError(f"{path} is not a signoff configuration: {error}") from None
        variables = config.get("vars", {})
        for name in listed:
            entry = {**library, **overrides.get(name, {})}
            layout, schematic = (substitute(entry.get(key, ""), variables, path) for key in ("layout", "schematic"))
            if not layout:
                undrawn.append((name, path.name))
                continue
            if not schematic:
                raise LvsError(f"{path}: cell {name} has a layout but no schematic")
            cells[name] = (resolve(layout, name, build), resolve(schematic, name, build))
    return cells, undrawn


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def write_cdl(spice, top):
    """The CDL of one cell: its top subcircuit and those below it, kit devices as bare elements."""
    subcircuits, order, current = {}, [], None
    for number, line in enumerate(logical_lines(spice), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise LvsError(f"line {number}: a .subckt inside another, or one with no name")
            current = words[1].lower()
            subcircuits[current] = {"lines": [line], "calls": []}
            order.append(current)
        elif head == ".ends":
            if not current:
                raise LvsError(f"line {number}: .ends with no .subckt open")
            subcircuits[current]["lines"].append(line)
            current = None
        elif current and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if len(nets) < 2:
                raise LvsError(f"line {number}: instance {words[0]} names no cell")
            called = nets[-1]

            # The deck purges devices with every terminal on one net from the layout alone,
            # so the same shorted dummies leave the schematic too.
            if called.lower() in ELEMENTS and len({net.lower() for net in nets[:-1]}) == 1:
                continue
            if called.lower() in ELEMENTS:
                element = ELEMENTS[called.lower()]
                line = " ".join([element + words[0], *nets[:-1], called.lower(), *parameters])
            else:
                subcircuits[current]["calls"].append((words[0], called.lower()))
            subcircuits[current]["lines"].append(line)
        elif current:
            subcircuits[current]["lines"].append(line)
        else:
            raise LvsError(f"line {number}: {words[0]} stands outside any .subckt")
    if current:
        raise LvsError(f".subckt {current} is never closed")
    if top.lower() not in subcircuits:
        raise LvsError(f"the netlist has no .subckt {top}")

    # keep the top and what it calls, children first
    needed = set()

    def visit(name):
        if name in needed:
            return
        needed.add(name)
        for instance, called in subcircuits[name]["calls"]:
            if called not in subcircuits:
                raise LvsError(f"{name} instance {instance} calls {called}, "
                               "which is neither a subcircuit of the netlist nor a kit device")
            visit(called)

    visit(top.lower())
    lines = [f"* {top}, kit devices as elements for the KLayout LVS deck"]
    for name in order:
        if name in needed:
            lines += subcircuits[name]["lines"]
    return "\n".join(lines) + "\n"


def first_few(items, limit=3):
    shown = ", ".join(items[:limit])
    return shown + (", ..." if len(items) > limit else "")


def label(item):
    """One side of a pair: a device with its nonzero compared parameters, anything else by name."""
    text = item.expanded_name()
    if isinstance(item, db.Device):
        definitions = item.device_class().parameter_definitions()
        values = [(definition.name, item.parameter(definition.id())) for definition in definitions
                  if definition.is_primary]
        text += "".join(f" {name}={value:g}" for name, value in values if value)
    return text


def describe(xref, pair):
    """What did not match in one circuit pair, in a few words."""
    layout, schematic = pair.first(), pair.second()
    if layout is None:
        return f"{schematic.name} has no layout"
    if schematic is None:
        return f"{layout.name} is in the layout only"

    # Nets follow the devices that failed, so they are named only when nothing else is.
    parts = []
    kinds = [("device", xref.each_device_pair), ("instance", xref.each_subcircuit_pair),
             ("pin", xref.each_pin_pair), ("net", xref.each_net_pair)]
    for kind, each in kinds:
        if kind == "net" and parts:
            break
        unmatched = []
        for item in each(pair):
            if item.status() in MATCHED:
                continue
            drawn, wanted = item.first(), item.second()
            if drawn is None:
                unmatched.append(f"{label(wanted)} (schematic)")
            elif wanted is None:
                unmatched.append(f"{label(drawn)} (layout)")
            else:
                unmatched.append(f"{label(wanted)} drawn as {label(drawn)}")
        if unmatched:
            parts.append(f"{kind}s unmatched: {first_few(unmatched)}")
    return f"{layout.name}: " + ("; ".join(parts) or str(pair.status()).split(".")[-1].lower())


def mislabelled(xref, pairs):
    """Top-level pins whose layout label differs from the schematic's name."""
    found = []
    for pair in pairs:
        for item in xref.each_pin_pair(pair):
            drawn, wanted = item.first(), item.second()
            if wanted is None:
                continue
            if drawn is None or drawn.expanded_name().lower() != wanted.expanded_name().lower():
                found.append(f"{wanted.expanded_name()} labelled {drawn.expanded_name() if drawn else 'nothing'}")
    return found


def read_verdict(log, report, top):
    """MATCH, MISMATCH or ERROR with a reason, from the deck's log and its .lvsdb report together."""
    log, report = Path(log), Path(report)
    if not log.is_file():
        return "ERROR", f"no deck log {log.name}"
    text = log.read_text(errors="replace")
    said_match, said_mismatch = MATCH_LINE in text, MISMATCH_LINE in text
    if said_match == said_mismatch:
        return "ERROR", f"deck log {log.name} has {'both verdicts' if said_match else 'no verdict'}"

    if not report.is_file():
        return "ERROR", f"no report {report.name}"
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        return "ERROR", f"report {report.name} is unreadable: {str(error).splitlines()[0]}"
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    circuits = {circuit.name.lower() for pair in pairs for circuit in (pair.first(), pair.second()) if circuit}
    if top.lower() not in circuits:
        return "ERROR", f"report {report.name} holds no comparison of {top}"
    failed = [describe(xref, pair) for pair in pairs if pair.status() not in MATCHED]

    if said_match and not failed:
        return "MATCH", ""
    if said_match:
        return "ERROR", f"the log says match, the report does not: {'; '.join(failed)}"
    if not failed:
        pins = mislabelled(xref, pairs)
        return "MISMATCH", "top-level pins missing or misnamed in the layout" + (f": {first_few(pins)}" if pins else "")
    return "MISMATCH", "; ".join(failed)


def stop(process):
    """End a run and every process it started."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()


def run_cell(cell, gds, spice, run_dir, timeout=TIMEOUT):
    """Run the kit's deck on one cell in its own folder and return its verdict and reason."""
    gds, spice, run_dir = Path(gds), Path(spice), Path(run_dir)
    if not gds.is_file():
        return "ERROR", f"no layout {gds}"
    if not spice.is_file():
        return "ERROR", f"no netlist {spice}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # write the netlist as the deck reads it
    try:
        cdl = write_cdl(spice.read_text(), cell)
    except LvsError as error:
        return "ERROR", f"{spice}: {error}"
    netlist = run_dir / f"{cell}.cdl"
    netlist.write_text(cdl)

    # run the deck
    try:
        script = deck()
    except kit.ParameterError as error:
        return "ERROR", str(error)
    if not script.is_file():
        return "ERROR", f"no LVS deck {script}"
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=kit.pdk_root())
    command = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--run_mode=deep"]
    output = run_dir / "run_lvs.out"
    try:
        process = subprocess.Popen(command, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        return "ERROR", f"cannot start the deck: {error}"
    try:
        text, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        stop(process)
        return "ERROR", f"timed out after {timeout} s"
    output.write_text(text)

    # The deck's exit code says nothing of the comparison, so only a failure is taken from it.
    if process.returncode != 0:
        return "ERROR", f"the deck exited {process.returncode}, see {output}"
    stem = gds.name.split(".")[0]
    return read_verdict(run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb", cell)


def timed(cell, gds, spice, runs):
    """Verdict, reason and seconds of one cell."""
    start = time.monotonic()
    verdict, reason = run_cell(cell, gds, spice, Path(runs) / cell)
    return verdict, reason, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare every drawn cell with its netlist in the kit's KLayout LVS")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with a layout)")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="folder of the signoff configurations")
    args = parser.parse_args(argv)

    # gather the cells
    try:
        cells, undrawn = layout_cells(args.build, args.signoff)
    except (OSError, LvsError) as error:
        print(f"KLAYOUT LVS FAIL: {error}", flush=True)
        return 1
    for name, config in undrawn:
        if not args.cells or name in args.cells:
            print(f"{name}  not checked: no layout in {config}", flush=True)
    unknown = [name for name in args.cells if name not in cells and name not in dict(undrawn)]
    if unknown:
        print(f"KLAYOUT LVS FAIL: no signoff configuration names {', '.join(unknown)}", flush=True)
        return 1
    chosen = [name for name in (args.cells or cells) if name in cells]
    if not chosen:
        print("KLAYOUT LVS FAIL: no cell with a layout to check", flush=True)
        return 1

    # run the cells, a few at a time
    runs = Path(args.build) / "klayout_lvs"
    print(f"klayout lvs of {len(chosen)} cell{'s' if len(chosen) > 1 else ''}, "
          f"{JOBS} at a time, in {runs}", flush=True)
    matched = 0
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = pool.map(lambda name: timed(name, *cells[name], runs), chosen)
        for name, (verdict, reason, seconds) in zip(chosen, results):
            print(f"{name}  {seconds:.1f} s in {runs / name}", flush=True)
            print(f"{name}  {verdict}" + (f" ({reason})" if reason else ""), flush=True)
            matched += verdict == "MATCH"
    if matched == len(chosen):
        print("KLAYOUT LVS PASS", flush=True)
        return 0
    print("KLAYOUT LVS FAIL", flush=True)
    return 1


if __name__ == "__main__":
    sys.exit(main())
