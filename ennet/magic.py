# Magic batch runner
import os
import subprocess
from pathlib import Path

from . import kit


def rcfile():
    return Path(kit.pdk_root()) / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.magicrc"


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["PDK_ROOT"] = kit.pdk_root()
    return env


def run(cell, script, build):
    """Run one Magic script in build/ and return its log, or fail unless the script reached its end."""
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(Path(script).resolve())],
        capture_output=True, text=True, env=environment(), cwd=build, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    Path(script).with_suffix(".magic.log").write_text(log)
    if result.returncode != 0 or "ENNET DONE" not in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"magic failed on {cell}:\n{tail}")
    return log


def lef(cell, build):
    """Write build/lef/CELL.lef from the drawn cell."""
    build = Path(build)
    folder = (build / "lef").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.lef"
    target.unlink(missing_ok=True)
    script = build / "tcl" / f"{cell}_lef.tcl"
    script.write_text(
        f"# LEF of {cell}, written by ennet\n"
        f"cd {(build / 'mag').resolve()}\n"
        f"load {cell} -silent\n"
        f"lef write {target} -hide -toplayer\n"
        "puts \"ENNET DONE\"\n"
        "quit -noprompt\n")
    run(cell, script, build)
    if not target.is_file():
        raise RuntimeError(f"magic wrote no {target}")
    return target


def draw(cell, body, build):
    """Draw one cell from its Tcl body and write build/mag/CELL.mag and build/gds/CELL.gds."""
    build = Path(build)
    for folder in ("tcl", "mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    mag = (build / "mag").resolve()
    gds = (build / "gds").resolve() / f"{cell}.gds"
    script = build / "tcl" / f"{cell}.tcl"

    # Erasing paint leaves the instances of an earlier run, so the cell starts from no file.
    (mag / f"{cell}.mag").unlink(missing_ok=True)
    script.write_text(
        f"# {cell}, written by ennet\n"
        "drc off\n"
        "snap internal\n"
        f"cd {mag}\n"
        f"load {cell} -silent\n"
        "select top cell\n"
        "erase *\n"
        f"{body}"
        "# drop the boundary that the kit generators leave for their last device\n"
        "property FIXED_BBOX \"\"\n"
        f"save {cell}\n"
        f"gds write {gds}\n"
        "puts \"ENNET DONE\"\n"
        "quit -noprompt\n")

    # Magic exits 0 after a Tcl error, so the last line is the proof of a finished script
    run(cell, script, build)
    if not gds.exists():
        raise RuntimeError(f"magic wrote no {gds}")
    return mag / f"{cell}.mag", gds


def paint(lines, layer, x1, y1, x2, y2):
    """Add the Tcl that paints one box, given by two corners in any order."""
    lines.append(f"box values {kit.snap(min(x1, x2))}um {kit.snap(min(y1, y2))}um "
                 f"{kit.snap(max(x1, x2))}um {kit.snap(max(y1, y2))}um")
    lines.append(f"paint {layer}")


def port(lines, net, layer, x, y, half):
    """Add a square of metal at a point, labelled as a port."""
    paint(lines, layer, x - half, y - half, x + half, y + half)
    lines.append(f"label {net} c {layer}")
    lines.append("port make")
