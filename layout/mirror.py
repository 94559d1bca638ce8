import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# The p and n halves of the OTA are drawn as mirror images, so every coupling of a net in the extracted
# netlist should equal the coupling of its mirror to the mirror of the other net. The mirror exchanges
# p and n, and for the split tails and sources also pairs 1 and 2, since the small device of pair 1
# sits on inp and that of pair 2 on inn (source1p mirrors source2n).
NAME = re.compile(r"(in|out|sen|drain|mirror|sink|copy|source|tail|cm_tail)([12]?)([pn]?)(_tap)?")
SWAP = {"1": "2", "2": "1", "p": "n", "n": "p", "": ""}
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}

# Couplings below FLOOR are compared by their absolute difference, within ABSOLUTE.
TOLERANCE = 0.02
FLOOR = 0.1e-15
ABSOLUTE = 2e-18


class NetlistError(Exception):
    pass


def mirror(net):
    match = NAME.fullmatch(net)
    if not match:
        return net
    stem, pair, side, tap = match.groups()
    return stem + SWAP[pair] + SWAP[side] + (tap or "")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text}")
    number, unit = match.groups()
    return float(number) * SCALE.get(unit[:1].lower(), 1.0)


def couplings(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    total = defaultdict(float)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and words[1] != words[2]:
            total[frozenset(words[1:3])] += value(words[3])
    if not total:
        raise NetlistError(f"{path} holds no capacitor")
    return total


def table(total, net):
    """Each net coupled to NET or to its mirror, with both couplings."""
    other = mirror(net)
    if other == net:
        raise NetlistError(f"{net} has no mirror")
    partners = set()
    for pair in total:
        if net in pair:
            partners |= pair - {net}
        if other in pair:
            partners |= {mirror(x) for x in pair - {other}}
    rows = []
    for partner in sorted(partners):
        own = total.get(frozenset((net, partner)), 0.0)
        image = total.get(frozenset((other, mirror(partner))), 0.0)
        rows.append((partner, own, image))
    return rows


def matched(own, image):
    if max(own, image) < FLOOR:
        return abs(own - image) <= ABSOLUTE
    return abs(own - image) <= TOLERANCE * max(own, image)


def main():
    parser = argparse.ArgumentParser(description="couplings of a net against their mirrors in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--net", default="inp")
    args = parser.parse_args()
    try:
        rows = table(couplings(args.netlist), args.net)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    other = mirror(args.net)
    print(f"{args.net + ' to':<24} {'fF':>9}   {other + ' to':<24} {'fF':>9} {'difference':>11}")
    missed = 0
    for partner, own, image in rows:
        if max(own, image) < FLOOR:
            difference = f"{(own - image) * 1e18:8.1f} aF"
        else:
            difference = f"{100 * (own - image) / max(own, image):9.2f} %"
        mark = "" if matched(own, image) else "  missed"
        missed += not matched(own, image)
        print(f"{partner:<24} {own * 1e15:9.4f}   {mirror(partner):<24} {image * 1e15:9.4f} {difference:>11}{mark}")
    print(f"{len(rows) - missed} matched, {missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
