# ngspice batch runner
import math
import os
import re
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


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


def run(bench, run_dir, includes=(), figures=(), vdd=1.2, params=None, repeated=()):
    """Run a bench in batch mode in its own folder and return its name = number figures.

    A name in repeated may be printed more than once and maps to the list of its values.
    """
    deck = render(bench, includes, vdd, params)

    # prepare a fresh run folder
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if any(run_dir.iterdir()):
        raise SimulationError(f"run folder {run_dir} is not empty")
    (run_dir / "deck.sp").write_text(deck)

    # run ngspice
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                            capture_output=True, text=True)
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
