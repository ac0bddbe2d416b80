# Bench runs started from the schematic
# ngspice finds no operating point of an extracted block by Newton steps from zero and falls back to
# gmin stepping, about 45 s a point for the low-pass. Started from a .nodeset of the schematic's
# operating point at the same corner, sample and bias it takes a few Newton steps, and the points of
# a swept bench start from a DC sweep of the netlist itself from the nominal bias outwards.
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .ngspice import ERROR

# KLU's default pivot threshold loses digits on the extracted wire resistors, which run from 1 mOhm to
# 1e15 Ohm: the low-pass's supply current came out 0.4 % off. A pivot of a tenth of its column's largest
# entry gives the default solver's figures.
KLU = ".options klu pivrel=0.1"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
FALLBACK = "starting dynamic gmin stepping"
SOURCE_STEPPING = "starting source stepping"


class StartError(RuntimeError):
    pass


def split_deck(text):
    """The title and the circuit lines of a deck, and its lines after the title."""
    lines = text.splitlines()
    if not lines:
        raise StartError("the bench deck is empty")
    body = lines[1:]
    circuit = []
    for line in body:
        if line.strip().lower().startswith((".control", ".end")):
            break
        circuit.append(line)
    if not any(line.strip().lower() == ".control" for line in body):
        raise StartError("the bench deck has no .control section")
    return lines[0], circuit, body


def header_params(header):
    """The header's .param lines, stated again after it.

    signoff writes the parameters of --at before the files of [spice] include in the header, where the
    bias file's own definition of IBIAS would win, and after them in a deck of its own.
    """
    return [line for line in Path(header).read_text().splitlines() if line.strip().lower().startswith(".param")]


def deck_head(title, header, netlist, solver=()):
    """First lines of every run: the title, signoff's header and its parameters, the solver and the cells."""
    return [title, f'.include "{header}"', *header_params(header), *solver, f'.include "{netlist}"']


def start_deck(title, circuit, header, schematic, points, source):
    """Deck that solves the schematic at the nominal bias, and prints the bias of every point."""
    lines = [*deck_head(title, header, schematic), *circuit, f".csparam start_nominal = {{{source}}}",
             ".control", "set num_threads=1", "set width=1000"]
    if points:
        lines += [f"foreach point {' '.join(str(k) for k in range(1, points + 1))}",
                  "  alterparam point = $point", "  reset", f"  let bias = @{source}[dc]",
                  "  print bias > bias_$point", "end", f"alter {source} dc = $&start_nominal"]
    lines += [f"let bias = @{source}[dc]", "print bias > bias_0", "op", "print all > start_0"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def sweep_deck(title, circuit, header, netlist, source, nominal, biases, steps=40):
    """Deck that sweeps the netlist's bias from the nominal to the lowest and to the highest point."""
    lines = [*deck_head(title, header, netlist), '.include "start_nominal.spice"', *circuit, ".control",
             "set num_threads=1", "set filetype=ascii"]
    for name, end in (("down", min(biases)), ("up", max(biases))):
        if end != nominal:
            lines += [f"dc {source} {nominal:.9g} {end:.9g} {(end - nominal) / steps:.9g}", f"write sweep_{name}.raw"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def read_raw(path):
    """The sweep values and each node voltage of an ASCII raw file of one DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"the sweep {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise StartError(f"{path} is not an ASCII raw file of ngspice") from None
    if len(numbers) != points * (count + 1):
        raise StartError(f"{path} holds {len(numbers)} numbers, not {points} points of {count} values")
    try:
        table = [[float(numbers[point * (count + 1) + 1 + k]) for point in range(points)] for k in range(count)]
    except ValueError:
        raise StartError(f"{path} holds a value that is not a number") from None
    names = [name[2:-1] if name.lower().startswith("v(") else name for name in names]
    return table[0], {name.lower(): values for name, values in zip(names[1:], table[1:])
                      if "#" not in name and not name.lower().startswith("i(")}


def interpolate(sweeps, bias):
    """Node voltages at one bias, between the two nearest points of the sweep that holds it."""
    for axis, voltages in sweeps:
        low, high = min(axis), max(axis)
        if low <= bias <= high:
            order = sorted(range(len(axis)), key=axis.__getitem__)
            xs = [axis[k] for k in order]
            above = next(k for k, x in enumerate(xs) if x >= bias)
            below = max(above - 1, 0)
            span = xs[above] - xs[below]
            weight = (bias - xs[below]) / span if span else 0.0
            return {name: values[order[below]] + weight * (values[order[above]] - values[order[below]])
                    for name, values in voltages.items()}
    raise StartError(f"no sweep reaches the bias {bias:.6g}")


def read_start(path):
    """Node voltages of one start run, by net name; currents and device-internal nodes are left out."""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"the schematic's operating point {path} is missing")
    voltages = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise StartError(f"{path}: cannot read '{line.strip()}'")
        name, text = match.groups()
        # skip currents, and nodes inside the kit's device subcircuits (a part of all digits), which
        # ngspice cannot read back in a .nodeset with a parameter
        if "#" in name or any(part.isdigit() for part in name.split(".")):
            continue
        try:
            voltages[name.lower()] = float(text)
        except ValueError:
            raise StartError(f"{path}: {name} = {text} is not a number") from None
    if not voltages:
        raise StartError(f"{path} holds no node voltage")
    return voltages


def flat_name(name):
    """The extracted netlist's name of a schematic net: x1.n inside the cell becomes x1_n."""
    top, dot, rest = name.partition(".")
    return f"{top}.{rest.replace('.', '_')}" if dot else name


def nodesets(starts):
    """.nodeset lines for one start (key 0), in both forms of every name, or for points 1 to N.

    The points come from the netlist itself and keep its names: ngspice refuses a .nodeset whose value
    is a parameter on a net that the circuit does not have.
    """
    names = sorted(set().union(*(start.keys() for start in starts.values())))
    for key, start in starts.items():
        missing = [name for name in names if name not in start]
        if missing:
            raise StartError(f"point {key} of the schematic has no voltage for {missing[0]}")
    single = list(starts) == [0]
    lines = []
    for index, name in enumerate(names):
        if single:
            value = f"{starts[0][name]:.9g}"
        else:
            keys = sorted(starts)
            value = "".join(f"point == {key} ? {starts[key][name]:.9g} : " for key in keys[:-1])
            value = f"{{{value}{starts[keys[-1]][name]:.9g}}}"
            lines.append(f".param start_{index} = {value}")
            value = f"{{start_{index}}}"
        forms = (name, flat_name(name)) if single else (name,)
        for form in dict.fromkeys(forms):
            lines.append(f".nodeset v({form})={value}")
    return "\n".join(lines) + "\n"


def count_fallbacks(log):
    """Operating points that left Newton's steps from their start for gmin or source stepping."""
    lower = log.lower()
    dynamic = lower.count(FALLBACK)
    # With gminsteps=0 ngspice goes straight to source stepping.
    source = lower.count(SOURCE_STEPPING)
    return dynamic + (source if dynamic == 0 else 0)


def run_ngspice(deck, folder, log_name):
    (folder / f"{log_name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # Line buffering keeps ngspice's notes, such as a fallback to gmin stepping, beside the point they
    # belong to.
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{log_name}.sp"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = result.stdout
    (folder / f"{log_name}.log").write_text(log)
    if result.returncode != 0:
        raise StartError(f"ngspice exited with {result.returncode} in {folder / log_name}.log")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise StartError(f"{folder / log_name}.log: {errors[0].strip()}")
    return log


def reference(title, body, header, netlist, folder):
    """Run the deck from zero on the default solver and print its figures, for a comparison."""
    log = run_ngspice("\n".join([*deck_head(title, header, netlist), *body]) + "\n", folder, "run")
    sys.stdout.write(log)
    print(f"op_fallbacks = {count_fallbacks(log)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench for signoff from the schematic's operating point.")
    parser.add_argument("bench", help="the bench deck")
    parser.add_argument("--cell", required=True, help="the cell, whose schematic is build/spice/CELL.spice")
    parser.add_argument("--points", type=int, default=0, help="points of a bench that sets the parameter point")
    parser.add_argument("--source", default="ibias", help="the bias source that the points set")
    parser.add_argument("--klu", action="store_true", help="solve the bench's netlist with KLU")
    parser.add_argument("--reference", action="store_true",
                        help="run the deck from zero on ngspice's default solver, to compare the set-up with")
    args = parser.parse_args(argv)

    try:
        # read signoff's run
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise StartError(f"{missing[0]} is not set; run the bench through signoff")
        header, netlist, folder = (Path(os.environ[name]).resolve() for name in names)
        schematic = Path("build/spice", f"{args.cell}.spice").resolve()
        for path in (Path(args.bench), header, netlist, schematic):
            if not path.is_file():
                raise StartError(f"{path} does not exist")
        if args.points < 0:
            raise StartError("--points must not be negative")
        title, circuit, body = split_deck(Path(args.bench).read_text())
        solver = [KLU] if args.klu else []
        if args.reference:
            return reference(title, body, header, netlist, folder)

        # solve the schematic at the nominal bias
        print(f"opstart: schematic of {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}",
              file=sys.stderr)
        run_ngspice(start_deck(title, circuit, header, schematic, args.points, args.source), folder, "start")
        nominal = read_start(folder / "start_0")
        swept = 0
        if not args.points:
            (folder / "start.spice").write_text(nodesets({0: nominal}))
        else:
            # Sweep the netlist itself from the nominal bias outwards, each step from the one before,
            # and start every point from the sweep's voltages at its bias.
            biases = [read_start(folder / f"bias_{key}")["bias"] for key in range(0, args.points + 1)]
            (folder / "start_nominal.spice").write_text(nodesets({0: nominal}))
            print(f"opstart: {args.cell} swept from the nominal bias to {args.points} points", file=sys.stderr)
            sweep_log = run_ngspice(sweep_deck(title, circuit, header, netlist, args.source, biases[0],
                                                  biases[1:]), folder, "sweep")
            swept = count_fallbacks(sweep_log)
            sweeps = [read_raw(folder / f"sweep_{name}.raw") for name in ("down", "up")
                      if (folder / f"sweep_{name}.raw").is_file()]
            if not sweeps:
                raise StartError("the sweep wrote no raw file")
            # every net of the schematic, in the netlist's own names
            wanted = {flat_name(name) for name in nominal} | set(nominal)
            starts = {}
            for key, bias in enumerate(biases[1:], start=1):
                voltages = interpolate(sweeps, bias)
                starts[key] = {name: value for name, value in voltages.items() if name in wanted}
            (folder / "start.spice").write_text(nodesets(starts))

        # run the bench from that start
        def bench_deck(solver):
            return "\n".join([*deck_head(title, header, netlist, solver), '.include "start.spice"', *body]) + "\n"
        # KLU found a wrong operating point on one schematic after its gmin stepping failed, and none
        # on another, so a KLU run that fails or leaves Newton's steps from its start is run again on
        # the default solver.
        retried = 0
        try:
            log = run_ngspice(bench_deck(solver), folder, "run")
            fell_back = solver and count_fallbacks(log)
        except StartError:
            if not solver:
                raise
            fell_back = True
        if fell_back:
            (folder / "run.log").rename(folder / "run_klu.log")
            print("opstart: the bench under KLU failed or left Newton's steps, so it runs again on the "
                  "default solver", file=sys.stderr)
            log = run_ngspice(bench_deck([]), folder, "run")
            retried = 1
    except (StartError, OSError) as error:
        print(f"opstart: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(log)
    print(f"op_fallbacks = {swept + count_fallbacks(log)}")
    if args.klu:
        print(f"klu_retries = {retried}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
