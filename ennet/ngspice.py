# ngspice batch runner
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def models():
    return Path(kit.pdk_root()) / kit.KIT / "libs.tech" / "ngspice"


def corner(process="tt", temp=27, cap=None):
    """Model lines of one corner of the thin-oxide devices and the MIM, with its temperature."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"process corner '{process}' is unknown")
    if cap not in (None, "typ", "wcs", "bcs"):
        raise SimulationError(f"capacitor corner '{cap}' is unknown")
    folder = models() / "models"
    return (f".lib {folder / 'cornerMOSlv.lib'} mos_{process}\n"
            f".lib {folder / 'cornerCAP.lib'} cap_{cap or 'typ'}\n"
            f".temp {temp}\n")


def render(bench, includes=(), vdd=1.2, params=None):
    """Return the deck text of a bench with its includes and parameters after the title line."""
    lines = Path(bench).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{bench} is empty")

    # check includes
    head = []
    for path in includes:
        path = Path(path).resolve()
        if not path.is_file():
            raise FileNotFoundError(f"include file {path} does not exist")
        head.append(f'.include "{path}"')

    # The parameters go after the includes, because ngspice keeps the last
    # definition of a parameter and the models carry their own defaults.
    for name, value in (params or {}).items():
        head.append(f".param {name} = {value}")

    body = [line.replace("{vdd}", str(vdd)) for line in lines[1:]]
    return "\n".join([lines[0], *head, *body]) + "\n"


def corners(limits):
    """Corners of a limits file as (name, process, temperature, capacitor corner, supply)."""
    values = tomllib.loads(Path(limits).read_text())
    return [(corner["name"], corner["process"], corner["temp"], corner.get("cap"), corner["vdd"])
            for corner in values["corner"]]


def read_log(path, names):
    """The named figures of a run log, each printed once as a finite number; any error line fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"run log {path} is missing")
    text = path.read_text()
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{path}: {errors[0].strip()}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{path} prints {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise SimulationError(f"{path}: {name} = {found[0]} is not finite")
    return values


def run(bench, run_dir, includes=(), figures=(), vdd=1.2, params=None, repeated=(), header=None, init=()):
    """Run a bench in batch mode in its own folder and return its name = number figures.

    A name in repeated may be printed more than once and maps to the list of its values. A header,
    such as the lines of corner(), goes after the title, and the kit's .spiceinit is then copied
    into the run folder so that ngspice loads the kit's compiled device models. Lines of init,
    such as 'osdi FILE', are added to that .spiceinit.
    """
    deck = render(bench, includes, vdd, params)
    if header:
        title, _, rest = deck.partition("\n")
        deck = f"{title}\n{header}{rest}"

    # prepare a fresh run folder
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if any(run_dir.iterdir()):
        raise SimulationError(f"run folder {run_dir} is not empty")
    (run_dir / "deck.sp").write_text(deck)
    if header or init:
        kit_lines = (models() / ".spiceinit").read_text() if header else ""
        (run_dir / ".spiceinit").write_text(kit_lines + "".join(f"\n{line}" for line in init) + "\n")

    # run ngspice
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT)
    if header:
        env["PDK_ROOT"] = kit.pdk_root()
    # A garbled expression can make ngspice print bytes that are not UTF-8 in its error message.
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                            capture_output=True, text=True, errors="replace")
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)

    # check the run
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {run_dir / 'ngspice.log'}")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0].strip()}")

    # parse figures
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            name, text = match.groups()
            if name in found and name not in repeated:
                raise SimulationError(f"figure {name} is printed twice")
            found.setdefault(name, []).append(text)
    values = {}
    for name, texts in found.items():
        try:
            numbers = [float(text) for text in texts]
        except ValueError:
            if name in figures:
                raise SimulationError(f"figure {name} = {texts} is not a number") from None
            continue
        values[name] = numbers if name in repeated else numbers[0]

    # check expected figures
    for name in figures:
        if name not in values:
            raise SimulationError(f"figure {name} is missing from {run_dir / 'ngspice.log'}")
        numbers = values[name] if name in repeated else [values[name]]
        if not all(math.isfinite(number) for number in numbers):
            raise SimulationError(f"figure {name} = {values[name]} is not finite")
    return values
