import argparse
import sys
from pathlib import Path

# ports of the routes subcircuit in cells/loads.spice, the nets that the top's routes join
NETS = ("inp", "inn", "outp", "outn", "xp", "xn", "vcm", "ibias", "ib_in", "ib_fb", "ib_fwd", "ib_q", "vss")

# nets whose couplings to each other the routes subcircuit keeps, every other coupling counting as a load to vss
SIGNALS = ("inp", "inn", "outp", "outn", "xp", "xn")

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class RouteError(Exception):
    pass


def lines_of(text, name):
    """The ports and element lines of one subcircuit, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.split("$")[0])
    ports, body = None, []
    for line in joined:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
        elif ports is not None and words[:1] == [".ends"]:
            return ports, body
        elif ports is not None and words and not words[0].startswith("*"):
            body.append(words)
    raise RouteError(f"no whole subcircuit {name}")


def value(text):
    number = text.rstrip("afpnum")
    try:
        return float(number) * SUFFIXES[text[len(number):]]
    except (ValueError, KeyError):
        raise RouteError(f"'{text}' is not a capacitance") from None


def capacitors(text, name):
    """{(net, net): F} of the capacitors of one subcircuit, each pair in sorted order."""
    found = {}
    for words in lines_of(text, name)[1]:
        if words[0].startswith("c"):
            if len(words) < 4:
                raise RouteError(f"'{' '.join(words)}' in {name} is no capacitor")
            key = tuple(sorted(words[1:3]))
            found[key] = found.get(key, 0.0) + value(words[3])
    return found


def leaves(schematic, cells):
    """(cell, {port: net of the top}) of every leaf instance below the top durabiquad of the schematic."""
    found = []

    # The flat extraction names a net of an instance x1 below the top x1_net, as the walk does.
    def walk(path, name, nets):
        ports, body = lines_of(schematic, name)
        here = dict(zip(ports, nets))
        for words in body:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, pins = nodes[-1], [here.get(node, f"{path}{node}") for node in nodes[:-1]]
            if model in cells:
                found.append((model, dict(zip(cells[model][0], pins))))
            else:
                walk(f"{path}{words[0]}_", model, pins)

    ports, _ = lines_of(schematic, "durabiquad")
    walk("", "durabiquad", ports)
    return found


def routes(top, schematic, extracted):
    """{(net, net): F} that the top's routes add to the extracted leaves, the rest of a net's total to vss.

    The flat extraction of the top holds every capacitor of every net, and each leaf's own extraction those
    of its part of the nets, so the difference is what the routes add. A capacitor within a leaf between two
    of its pins that the top joins into one net is no load and is left out of both.
    """
    flat = capacitors(top, "durabiquad")
    instances = leaves(schematic, {name: lines_of(text, name) for name, text in extracted.items()})
    own = {name: capacitors(text, name) for name, text in extracted.items()}

    def total(pairs, net_of):
        sums, couplings = {}, {}
        for (first, second), capacitance in pairs.items():
            ends = (net_of(first), net_of(second))
            if ends[0] == ends[1]:
                continue
            for end in ends:
                sums[end] = sums.get(end, 0.0) + capacitance
            if set(ends) <= set(SIGNALS):
                key = tuple(sorted(ends))
                couplings[key] = couplings.get(key, 0.0) + capacitance
        return sums, couplings

    flat_sums, flat_couplings = total(flat, lambda net: net)
    leaf_sums, leaf_couplings = {}, {}
    for number, (cell, pins) in enumerate(instances):
        sums, couplings = total(own[cell], lambda net: pins.get(net, f"leaf{number}/{net}"))
        for net, capacitance in sums.items():
            leaf_sums[net] = leaf_sums.get(net, 0.0) + capacitance
        for key, capacitance in couplings.items():
            leaf_couplings[key] = leaf_couplings.get(key, 0.0) + capacitance

    found = {}
    for key, capacitance in flat_couplings.items():
        found[key] = capacitance - leaf_couplings.get(key, 0.0)
    for net in NETS:
        if net == "vss":
            continue
        if net not in flat_sums:
            raise RouteError(f"the extracted top has no capacitor on {net}")
        coupled = sum(capacitance for key, capacitance in found.items() if net in key)
        found[(net, "vss")] = flat_sums[net] - leaf_sums.get(net, 0.0) - coupled
    return found


def main():
    parser = argparse.ArgumentParser(description="The route capacitances of the extracted top, as SPICE lines.")
    parser.add_argument("--top", default="build/extracted/durabiquad.spice")
    parser.add_argument("--schematic", default="cells/durabiquad.spice")
    parser.add_argument("--run", required=True, help="the run that made the netlists, named in each line's comment")
    parser.add_argument("--least", type=float, default=0.01e-15, help="couplings below this many F are left out")
    arguments = parser.parse_args()
    extracted = {name: Path(f"build/extracted/{name}.spice").read_text() for name in ("ota", "bias", "cap_x", "cap_y")}
    found = routes(Path(arguments.top).read_text(), Path(arguments.schematic).read_text(), extracted)
    for (first, second), capacitance in sorted(found.items(), key=lambda item: -item[1]):
        if capacitance >= arguments.least:
            print(f"c{first}_{second} {first} {second} {capacitance * 1e15:.3f}f $ {arguments.run}")
    for (first, second), capacitance in sorted(found.items()):
        if capacitance < 0:
            raise RouteError(f"the routes take {-capacitance * 1e15:.3f} fF from {first} to {second}")
    small = [capacitance for capacitance in found.values() if capacitance < arguments.least]
    print(f"* {len(small)} couplings below {arguments.least * 1e15:g} fF left out, {sum(small) * 1e15:.4f} fF in all")


if __name__ == "__main__":
    try:
        main()
    except (RouteError, OSError) as error:
        sys.exit(f"routes: {error}")
