import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONTACT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# rule, layer, its name, width and run above which the space applies, and the space, in um
WIDE_RULES = (
    ("m1_e", (8, 0), "Metal1", 0.3, 1.0, 0.22),
    ("m1_f", (8, 0), "Metal1", 10.0, 10.0, 0.6),
    ("m2_e", (10, 0), "Metal2", 0.39, 1.0, 0.24),
    ("m2_f", (10, 0), "Metal2", 10.0, 10.0, 0.6),
    ("m3_e", (30, 0), "Metal3", 0.39, 1.0, 0.24),
    ("m3_f", (30, 0), "Metal3", 10.0, 10.0, 0.6),
    ("m4_e", (50, 0), "Metal4", 0.39, 1.0, 0.24),
    ("m4_f", (50, 0), "Metal4", 10.0, 10.0, 0.6),
    ("m5_e", (67, 0), "Metal5", 0.39, 1.0, 0.24),
    ("m5_f", (67, 0), "Metal5", 10.0, 10.0, 0.6),
    ("tm2_br", (134, 0), "TopMetal2", 5.0, 50.0, 5.0),
)

# Spaces are searched up to this many times the required space. A wide line with nothing nearer
# is reported at the search limit, which is a true lower bound of its space.
SEARCH = 10

# LU.b, in um
TIE_DISTANCE = 20.0

# A circle of this many sides bounds the tie distance from above, within 0.03%.
SIDES = 128


class RuleError(Exception):
    pass


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if cell_name not in tops:
        raise RuleError(f"{path} has no top cell {cell_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(cell_name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * side / SIDES)),
                       round(radius * math.sin(2 * math.pi * side / SIDES))) for side in range(SIDES)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    reach = ties.minkowski_sum(circle(radius)) if radius else ties
    return nplus - reach


def tie_distance(layout, cell):
    """Largest distance in um from a point of N+ outside the wells to the nearest substrate tie, and where."""
    # N+ is Activ without pSD or nSD:block, and a tie is Activ under pSD, both outside NWell and
    # PWell:block, as the kit's deck derives them. A tie here also needs a contact, which the deck
    # does not ask, because pSD Activ left floating ties nothing.
    shape = {layer: region(layout, cell, layer) for layer in (ACTIV, CONTACT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK)}
    substrate = shape[NWELL] + shape[PWELL_BLOCK]
    nplus = shape[ACTIV] - shape[PSD] - shape[NSD_BLOCK] - substrate
    ties = (shape[ACTIV] & shape[PSD]) - substrate
    ties = ties.interacting(shape[CONTACT])
    if nplus.is_empty():
        return None, "no N+ area lies outside the wells"
    if ties.is_empty():
        return None, "N+ lies outside the wells, but there is no substrate tie"

    # bisection on the radius in database units
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    left = uncovered(nplus, ties, low)
    if left.is_empty():
        return 0.0, "Every N+ area touches a tie."
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(nplus, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    where = left.bbox().center()
    return high * layout.dbu, f"The farthest N+ lies near ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f}) um."


def wide_space(layout, cell, layer, name, width, run, space):
    """Smallest space in um beside a line wider than width over a run above run, and a note."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    candidates = metal

    # an inductor's turns are no wide lines
    if name == "TopMetal2":
        candidates = metal - region(layout, cell, INDUCTOR)

    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return None, f"No {name} line is wider than {width:g} um."
    limit = round(SEARCH * space / dbu)

    # Shielding is off because the edges of a wide line, which lie on the metal too, would
    # otherwise hide it from the line beside it, and two wide lines would never be measured.
    pairs = metal.separation_check(wide, limit, shielded=False, min_projection=round(run / dbu) + 1)
    if pairs.is_empty():
        return limit * dbu, f"Nothing lies within {limit * dbu:g} um of a wide {name} line."
    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    where = nearest.bbox().center()
    return nearest.distance() * dbu, f"The smallest lies near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um."


def judge(path, cell_name):
    """Measures one GDS and returns its report lines and the rules that it missed."""
    layout, cell = read(path, cell_name)

    # Everything is measured before anything is printed, so that a crash leaves no figures. A rule with
    # nothing to measure (no wide line on its layer) does not apply and prints n/a as a comment, so that a
    # rule met in one file of several is judged on that file alone. N+ with no tie at all is a miss.
    lines, missed, counts = [f"# {path}, top cell {cell_name}"], [], {"met": 0, "missed": 0, "not applicable": 0}
    distance, note = tie_distance(layout, cell)
    lines.append(f"# lub, at most {TIE_DISTANCE:g} um from a tie. {note}")
    if distance is None and note.startswith("no N+"):
        lines.append("# lub_um = n/a")
        counts["not applicable"] += 1
    elif distance is None or distance > TIE_DISTANCE:
        lines.append(f"lub_um = {'missing' if distance is None else f'{distance:.4f}'}")
        missed.append("lub")
    else:
        lines.append(f"lub_um = {distance:.4f}")
        counts["met"] += 1
    for rule, layer, name, width, run, space in WIDE_RULES:
        found, note = wide_space(layout, cell, layer, name, width, run, space)
        lines.append(f"# {rule}, at least {space:g} um beside a {name} line wider than {width:g} um over a run above {run:g} um. {note}")
        if found is None:
            lines.append(f"# wide_space_{rule}_um = n/a")
            counts["not applicable"] += 1
        else:
            lines.append(f"wide_space_{rule}_um = {found:.4f}")
            if found < space:
                missed.append(rule)
            else:
                counts["met"] += 1
    counts["missed"] = len(missed)
    lines.append("# " + ", ".join(f"{count} {word}" for word, count in counts.items()))
    return lines, [f"{rule} missed in {path}" for rule in missed]


def main():
    parser = argparse.ArgumentParser(description="Latch-up tie distance and wide-line spaces of GDS files, judged.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", nargs="+", help="top cell of each GDS, in the same order; by default the file's name")
    arguments = parser.parse_args()
    cells = arguments.cell or [Path(path).stem for path in arguments.gds]
    if len(cells) != len(arguments.gds):
        raise RuleError(f"{len(arguments.gds)} GDS files but {len(cells)} top cells")

    # Every file is measured before anything is printed, for the same reason.
    reports = [judge(path, cell) for path, cell in zip(arguments.gds, cells)]
    print("\n".join(line for lines, _ in reports for line in lines))
    missed = [rule for _, rules in reports for rule in rules]
    if missed:
        print(f"rules: {'; '.join(missed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"rules: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(3)
