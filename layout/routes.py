import argparse
import re
import sys
from pathlib import Path

# ports of the routes subcircuit in cells/loads.spice, the nets that the top's routes join
NETS = ("inp", "inn", "outp", "outn", "xp", "xn", "vcm", "ibias", "ib_in", "ib_fb", "ib_fwd", "ib_q", "vss")

# nets that hold still at signal frequencies, to which a route's coupling counts as a load to ground
QUIET = ("vss", "vdd")

VALUE = re.compile(r"^([0-9.eE+-]+)([fpa]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}


class RouteError(Exception):
    pass


def body(text, top):
    """The element lines of the top's subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    raise RouteError(f"no whole subcircuit {top}")


def capacitance(text):
    found = VALUE.match(text)
    if not found:
        raise RouteError(f"'{text}' is not a capacitance")
    return float(found[1]) * SCALE[found[2]]


def routes(text, top="durabiquad"):
    """{(net, net): F} of the top's own capacitors between the route nets, to vss for everything else.

    A net of a leaf (named leaf/net) or of the supplies holds still, so a route's coupling to it counts as a
    load to vss. Couplings between two route nets stay as they are.
    """
    found = {}
    for line in body(text, top):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise RouteError(f"'{line}' is no capacitor")
        ends = []
        for net in words[1:3]:
            if net in NETS:
                ends.append(net)
            elif "/" in net or net in QUIET:
                ends.append("vss")
            else:
                raise RouteError(f"{net} is no route of the top, no leaf's net and no supply")
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends, key=NETS.index))
        found[key] = found.get(key, 0.0) + capacitance(words[3])
    if not found:
        raise RouteError(f"{top} holds no capacitor")
    return found


def main():
    parser = argparse.ArgumentParser(description="The route capacitances of an extracted top, as SPICE lines.")
    parser.add_argument("netlist")
    parser.add_argument("--run", required=True, help="the run that made the netlist, named in each line's comment")
    parser.add_argument("--least", type=float, default=0.01e-15, help="couplings below this many F are left out")
    arguments = parser.parse_args()
    found = routes(Path(arguments.netlist).read_text())
    for (first, second), value in sorted(found.items(), key=lambda item: -item[1]):
        if value >= arguments.least:
            print(f"c{first}_{second} {first} {second} {value * 1e15:.3f}f $ {arguments.run}")

    # Where a route covers a leaf, Magic takes the leaf's shielded capacitance back at the top as a
    # negative capacitor. The leaves' own extractions keep theirs, so these are left out and named.
    for (first, second), value in sorted(found.items()):
        if value < 0:
            print(f"* {first} to {second} {value * 1e15:.3f} fF, a correction of the leaves' own, left out")
    small = [value for value in found.values() if 0 <= value < arguments.least]
    print(f"* {len(small)} couplings below {arguments.least * 1e15:g} fF left out, {sum(small) * 1e15:.4f} fF in all")


if __name__ == "__main__":
    try:
        main()
    except (RouteError, OSError) as error:
        sys.exit(f"routes: {error}")
