# Guard-ring continuity check
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from .. import layout
from ..primitives.ring import KINDS, SIDES

# Neighbouring contact cuts along a side may lie at most this far apart, centre to centre
MAX_CONTACT_GAP = 1.0

# The listed sides are compared on a 1 nm grid
FRAME_GRID = 0.001


class RingListError(ValueError):
    pass


def box_region(box, dbu):
    x1, y1, x2, y2 = box
    return db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))


def read_listing(path):
    """The cell, GDS path and rings of one list, with every ring's sides checked to form a frame."""
    path = Path(path)
    try:
        listing = json.loads(path.read_text())
        cell, gds, rings = listing["cell"], listing["gds"], listing["rings"]
    except FileNotFoundError:
        raise
    except (ValueError, KeyError, TypeError) as error:
        raise RingListError(f"{path} is not a ring list: {error}") from None
    if not isinstance(rings, list) or not rings:
        raise RingListError(f"{path} lists no ring")
    for index, ring in enumerate(rings):
        where = f"{path}, ring {index}"
        if not isinstance(ring, dict) or ring.get("kind") not in KINDS or not ring.get("net"):
            raise RingListError(f"{where} needs a kind of {sorted(KINDS)} and a net")
        segments = ring.get("segments")
        if not isinstance(segments, dict) or sorted(segments) != sorted(SIDES):
            raise RingListError(f"{where} needs exactly the sides {', '.join(SIDES)}")
        for side, box in segments.items():
            if (not isinstance(box, list) or len(box) != 4
                    or not all(isinstance(value, (int, float)) for value in box)
                    or box[0] >= box[2] or box[1] >= box[3]):
                raise RingListError(f"{where} has a bad {side} side: {box}")
        encloses = ring.get("encloses")
        if not isinstance(encloses, list) or len(encloses) != 4:
            raise RingListError(f"{where} needs the box that it encloses")

        # the four sides must tile a frame with a hole in the middle
        left, right = segments["left"], segments["right"]
        bottom, top = segments["bottom"], segments["top"]
        inner = (left[2], bottom[3], right[0], top[1])
        outer = (min(box[0] for box in segments.values()), min(box[1] for box in segments.values()),
                 max(box[2] for box in segments.values()), max(box[3] for box in segments.values()))
        frame = box_region(outer, FRAME_GRID) - box_region(inner, FRAME_GRID)
        drawn = db.Region()
        for box in segments.values():
            drawn += box_region(box, FRAME_GRID)
        if inner[0] >= inner[2] or inner[1] >= inner[3] or not (frame ^ drawn).is_empty():
            raise RingListError(f"{where}: its sides do not form a closed frame")
        ring["inner"], ring["outer"] = inner, outer
    return cell, gds, rings


def closes_round(shapes, encloses):
    """True when the shapes form one loop whose hole holds the enclosed box."""
    polygons = list(shapes.each_merged())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return False
    hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    return (encloses - hole).is_empty()


def contact_gap(cuts, box, side, dbu):
    """Largest distance in um along one side between neighbouring cuts or from an end to its nearest cut."""
    x1, y1, x2, y2 = box
    vertical = side in ("left", "right")
    start, end = (y1, y2) if vertical else (x1, x2)
    centres = sorted(dbu * (cut.bbox().center().y if vertical else cut.bbox().center().x)
                     for cut in cuts.each())
    if not centres:
        return None
    points = [start] + centres + [end]
    return max(b - a for a, b in zip(points, points[1:]))


def check_ring(gds_layout, cell, ring):
    """Problems found with one listed ring; none means that it is closed."""
    dbu = gds_layout.dbu
    kind = ring["kind"]

    def get(name):
        return layout.region(gds_layout, cell, name)

    footprint = box_region(ring["outer"], dbu) - box_region(ring["inner"], dbu)
    encloses = box_region(ring["encloses"], dbu)
    activ, psd, nwell = get("activ"), get("psd"), get("nwell")
    if kind == "substrate":
        diffusion = (activ & psd) - nwell
    else:
        diffusion = (activ & nwell) - psd
    diffusion &= footprint
    metal = get("metal1") & footprint

    if diffusion.is_empty() and metal.is_empty():
        return ["missing: nothing of it is drawn"]
    problems = []
    if not closes_round(diffusion, encloses):
        problems.append(f"open: its {kind} tap diffusion does not close round the devices")
    if not closes_round(metal, encloses):
        problems.append("open: its Metal1 does not close round the devices")

    # contacts joining diffusion and metal along every side
    cuts = get("cont") & diffusion & metal
    for side in SIDES:
        side_box = ring["segments"][side]
        gap = contact_gap(cuts & box_region(side_box, dbu), side_box, side, dbu)
        if gap is None:
            problems.append(f"open: no contacts on its {side} side")
        elif gap > MAX_CONTACT_GAP + 1e-9:
            problems.append(f"open: contacts on its {side} side leave a gap of {gap:.3f} um "
                            f"(at most {MAX_CONTACT_GAP} um)")

    # the devices it guards
    gates = (activ & get("gatpoly")) + get("mim")
    if (gates & encloses).is_empty():
        problems.append("encloses no device")
    return problems


def check_listing(path, build):
    """Print and return the verdict of every ring in one list."""
    cell_name, gds, rings = read_listing(path)
    gds_layout, cell = layout.read(Path(build) / gds)
    if cell.name != cell_name:
        raise RingListError(f"{gds} holds cell {cell.name}, not {cell_name}")
    failed = 0
    for index, ring in enumerate(rings):
        problems = check_ring(gds_layout, cell, ring)
        name = f"{cell_name} ring {index} ({ring['kind']}, {ring['net']})"
        if problems:
            failed += 1
            print(f"FAIL  {name}: " + "; ".join(problems), flush=True)
        else:
            print(f"PASS  {name}: closed round its devices", flush=True)
    return len(rings), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every guard ring the generators drew is closed")
    parser.add_argument("build", nargs="?", default="build")
    args = parser.parse_args(argv)

    listings = sorted((Path(args.build) / "rings").glob("*.json"))
    if not listings:
        print(f"RING CHECK FAIL: no ring list in {Path(args.build) / 'rings'}", flush=True)
        return 1

    total = failed = 0
    for path in listings:
        print(f"ring list {path}", flush=True)
        try:
            count, bad = check_listing(path, args.build)
        except (OSError, ValueError, RuntimeError) as error:
            print(f"RING CHECK FAIL: cannot check {path}: {error}", flush=True)
            return 1
        total += count
        failed += bad
    verdict = "FAIL" if failed else "PASS"
    print(f"RING CHECK {verdict}: {total - failed} of {total} rings closed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
