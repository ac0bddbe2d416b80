# Build every netlist and layout
import argparse
import functools
import sys
from pathlib import Path

from . import layout, magic
from .blocks import khn, khn_layout, lp4_layout, vdta_layout
from .cells import CELLS


# Blocks built from the sizing: the netlist, and the layout where it is drawn. The low-pass's netlist and
# layout come from its own section sizings, which main() reads.
BLOCKS = {"vdta": (khn.vdta, vdta_layout.draw), "khn_biquad": (khn.khn_biquad, khn_layout.draw),
          "khn_lp4": (None, None)}

# blocks handed over with a LEF abstract
LEF = {"khn_biquad", "khn_lp4"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="build netlists and layouts into build/")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--no-layout", action="store_true")
    parser.add_argument("--sizing", type=Path, default=khn.SIZING, help="sizing of the blocks and their bias")
    parser.add_argument("--lp4", type=Path, nargs=2, metavar=("HIGH_Q", "LOW_Q"),
                        help="sizings of the low-pass's sections in place of the committed ones")
    args = parser.parse_args(argv)

    names = args.cells or list(CELLS) + list(BLOCKS)
    for name in names:
        if name not in CELLS and name not in BLOCKS:
            parser.error(f"unknown cell {name}")

    # read the sizing and the block netlists made from it
    try:
        sizing = khn.load_sizing(args.sizing)
        bias = khn.bias(sizing, args.sizing)
        sections = khn.lp4_sizings(args.lp4) if "khn_lp4" in names else None
        lp4_bias = khn.lp4_bias(sections, args.lp4) if sections else None
        netlists = {name: khn.khn_lp4(sections, name) if name == "khn_lp4" else BLOCKS[name][0](sizing, name)
                    for name in names if name in BLOCKS}
    except (OSError, ValueError, KeyError) as error:
        print(f"BUILD FAIL: cannot use the sizing {args.sizing}: {error}", flush=True)
        return 1

    build = Path(args.build)
    for folder in ("spice", "rings"):
        (build / folder).mkdir(parents=True, exist_ok=True)

    (build / "spice" / "khn_bias.spice").write_text(bias)
    print(f"bias    khn_bias from {args.sizing}", flush=True)
    if lp4_bias:
        (build / "spice" / "khn_lp4_bias.spice").write_text(lp4_bias)
        print(f"bias    khn_lp4_bias from {' and '.join(str(path) for path in args.lp4 or khn.LP4_SECTIONS)}", flush=True)

        # each section alone, for the section study's extraction of the drawn sections
        for index, section in enumerate(sections, start=1):
            cell = f"khn_lp4_s{index}"
            (build / "spice" / f"{cell}.spice").write_text(khn.khn_biquad(section, cell))
            print(f"netlist {cell}", flush=True)

    for name in names:
        if name in BLOCKS:
            spice, tcl, rings = netlists[name], None, []
            drawing = BLOCKS[name][1]
            if drawing:
                tcl = functools.partial(drawing, sizing, name=name)
            if name == "khn_lp4":
                tcl = functools.partial(lp4_layout.draw, sections, name=name)
        else:
            spice, tcl, *rings = CELLS[name](name, build)
        (build / "spice" / f"{name}.spice").write_text(spice)
        print(f"netlist {name}", flush=True)
        if args.no_layout or tcl is None:
            continue
        if callable(tcl):
            tcl = tcl(build)
        if isinstance(tcl, tuple):
            tcl, *rings = tcl
        magic.draw(name, tcl, build)
        print(f"layout  {name}", flush=True)
        if name in LEF:
            magic.lef(name, build)
            print(f"lef     {name}", flush=True)

        if rings:
            layout.write_rings(build, name, rings[0])
            print(f"rings   {name}: {len(rings[0])}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
