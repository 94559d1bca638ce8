import ast
import operator
import re
from pathlib import Path

import numpy

from .ota import ModelError

PERIMETER = 40e-18  # F/um, CJSW of the kit's cmim_core model
FIRST_ORDER = 3.6e-6  # 1/K, TC1
SECOND_ORDER = 2e-9  # 1/K^2, TC2
NOMINAL_TEMPERATURE = 27.0
NODE_VOLTAGE = 0.5  # V, the common mode that the loops hold every node of the filter at
# the kit's n-well to substrate diode ddnwpsub with no spacing to a deep well (xd = 0): capacitance at
# zero bias, built-in voltage and grading of its bottom (per um2), sides (per um) and corners (per rectangle)
WELL_BOTTOM = (70.13e-18, 0.3357, 0.3874)
WELL_SIDES = (471.3008e-18, 0.6372219, 0.2842892)
WELL_CORNERS = (389.8354e-18 * 14.4, 0.51, 0.3029153)
CORNER_LIBRARY = re.compile(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(f|p|n|u|m|k)?", text.strip().lower())
    if not found:
        raise ModelError(f"'{text}' is not a number")
    return float(found[1]) * SUFFIXES[found[2] or ""]


def arithmetic(text):
    """The value of a product or sum of plain numbers, as the kit writes its corner parameters."""
    operations = {ast.Mult: operator.mul, ast.Add: operator.add, ast.Sub: operator.sub, ast.Div: operator.truediv}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in operations:
            return operations[type(node.op)](value(node.left), value(node.right))
        raise ModelError(f"'{text}' is not plain arithmetic")

    try:
        return value(ast.parse(text.strip(), mode="eval").body)
    except SyntaxError:
        raise ModelError(f"'{text}' is not plain arithmetic") from None


def area_density(header):
    """cap_carea in F/um2 of the corner that the run's header selects from the kit's cornerCAP.lib."""
    found = CORNER_LIBRARY.search(Path(header).read_text())
    if not found:
        raise ModelError(f"{header} selects no section of cornerCAP.lib")
    library, section = Path(found[1]), found[2]
    if not library.is_file():
        raise ModelError(f"{library} is missing")
    text = library.read_text()
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ModelError(f"{library} has no section {section}")
    parameter = re.search(r"^\.param\s+cap_carea\s*=\s*(.+)$", body[1], re.IGNORECASE | re.MULTILINE)
    if not parameter:
        raise ModelError(f"section {section} of {library} sets no cap_carea")
    return arithmetic(parameter[1])


def subcircuit(text, name):
    """The element lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.split("$")[0])
    inside, body, ports = False, [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:]]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise ModelError(f"no whole subcircuit {name}")


def mim(words):
    """(plus, minus, capacitance in F at 1.5 fF/um2) of a cap_cmim instance line, with the area and perimeter apart."""
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 3 or nodes[-1] != "cap_cmim" or not {"w", "l"} <= set(parameters):
        raise ModelError(f"'{' '.join(words)}' is not a cap_cmim with w and l")
    width, length = number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6
    return nodes[0], nodes[1], width * length, 2 * (width + length)


def node_capacitance(netlist, cell, code, density, temperature, balance=1e-3):
    """(grounded per side, floating between the sides) in F of one integrating array at a trim code.

    A selected trim unit returns its plate to vcm, which is a signal ground, as does every net of the array
    but p, n and the plates of the deselected units, which float. The floating plates are eliminated from the
    array's capacitance matrix, so a deselected unit adds what its plate's parasitics give it and nothing
    without them. Parasitic capacitors are those of an extraction, and the schematic has none. The two sides
    may differ by the fraction balance of a side's differential capacitance, and their mean is returned.
    """
    ports, body = subcircuit(Path(netlist).read_text(), cell)
    if ports[:2] != ["p", "n"]:
        raise ModelError(f"{cell} does not begin with the ports p and n")
    scale = 1 + FIRST_ORDER * (temperature - NOMINAL_TEMPERATURE) + SECOND_ORDER * (temperature - NOMINAL_TEMPERATURE) ** 2

    def node(net):
        plate = re.fullmatch(r"plate_[pn](\d+)", net)
        if net in ("p", "n") or plate and not code >> int(plate[1]) & 1:
            return net
        return None

    capacitors, found = [], 0
    for words in body:
        lowered = [word.lower() for word in words]
        if "cap_cmim" in lowered:
            plus, minus, area, perimeter = mim(words)
            capacitors.append((plus, minus, (density * area + PERIMETER * perimeter) * scale))
            found += 1
        elif lowered[0].startswith("c") and len(words) >= 4:
            capacitors.append((lowered[1], lowered[2], number(words[3])))
    if not found:
        raise ModelError(f"{cell} holds no cap_cmim")

    # capacitance matrix of p, n and the floating plates, every other net at signal ground
    names = ["p", "n"]
    for plus, minus, _ in capacitors:
        names += [net for net in (node(plus), node(minus)) if net and net not in names]
    index = {name: number for number, name in enumerate(names)}
    matrix = numpy.zeros((len(names), len(names)))
    for plus, minus, value in capacitors:
        ends = [index[net] for net in (node(plus), node(minus)) if net]
        for end in ends:
            matrix[end, end] += value
        if len(ends) == 2 and ends[0] != ends[1]:
            matrix[ends[0], ends[1]] -= value
            matrix[ends[1], ends[0]] -= value
        elif len(ends) == 2:
            matrix[ends[0], ends[0]] -= 2 * value
    if numpy.any(numpy.diag(matrix)[2:] <= 0):
        raise ModelError(f"a floating plate of {cell} has no capacitance")
    reduced = matrix[:2, :2] - matrix[:2, 2:] @ numpy.linalg.solve(matrix[2:, 2:], matrix[2:, :2])

    grounded = reduced.sum(axis=1)
    floating = -(reduced[0, 1] + reduced[1, 0]) / 2
    if abs(grounded[0] - grounded[1]) > balance * (grounded.mean() + 2 * floating):
        raise ModelError(f"{cell} is not symmetric: {grounded[0]:.6g} F on p against {grounded[1]:.6g} F on n")
    return float(grounded.mean()), float(floating)


def well_junction(width, length, islands, voltage):
    """Capacitance in F of the kit's ddnwpsub over islands rectangles of width by length um, reverse biased by voltage.

    The diode's model varies with temperature by about 3% from 0 to 70 C, which is left out here.
    """
    if min(width, length, islands) <= 0:
        raise ModelError(f"a well of {islands} islands of {width} by {length} um has no area")
    if voltage < 0:
        raise ModelError(f"the well junction is forward biased by {-voltage:.3g} V")
    sizes = ((WELL_BOTTOM, width * length), (WELL_SIDES, 2 * (width + length)), (WELL_CORNERS, 1.0))
    return sum(islands * size * zero / (1 + voltage / potential) ** grading for (zero, potential, grading), size in sizes)


def well(words, voltage):
    """(node, capacitance in F) of a ddnwpsub instance line from a well to vss."""
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 3 or nodes[-1] != "ddnwpsub" or not {"w", "l"} <= set(parameters):
        raise ModelError(f"'{' '.join(words)}' is not a ddnwpsub with w and l")
    if nodes[1] != "vss":
        raise ModelError(f"the well {words[0]} does not go to vss")
    width, length = number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6
    return nodes[0], well_junction(width, length, number(parameters.get("mf", "1")), voltage)


def wire_capacitance(loads_netlist, voltage=NODE_VOLTAGE, cells=("routes", "wells")):
    """{node: F} to vss and {(node, node): F} between two nodes, of the route loads and the input wells' junctions."""
    text = Path(loads_netlist).read_text()
    loads = {}
    for cell in cells:
        ports, body = subcircuit(text, cell)
        for words in body:
            if words[0].lower().startswith("c") and len(words) >= 4:
                ends = tuple(sorted(word.lower() for word in words[1:3]))
                key = ends[1] if ends[0] == "vss" else ends[0] if ends[1] == "vss" else ends
                value = number(words[3])
            elif words[0].lower().startswith("x"):
                key, value = well(words, voltage)
            else:
                raise ModelError(f"'{' '.join(words)}' in {cell} is neither a capacitor nor a well")
            loads[key] = loads.get(key, 0.0) + value
    return loads
