import dataclasses
import re
from pathlib import Path

import numpy

from . import measure

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
RAILS = {"vdd", "vss"}
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
WELL_PINS = {"inp", "inn"}
GROUND = "0"


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    instances: tuple  # (name, nodes, model)


@dataclasses.dataclass(frozen=True)
class Device:
    """A MOS of the cells with its terminals named as top-level nodes of the bench."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    saturated: bool
    bulk_driven: bool


def read_netlist(text, origin="netlist"):
    """The subcircuits of a SPICE text, and the instances outside any subcircuit, all in lower case.

    Only subcircuit instances (x lines) are kept, since every device of the cells is one of the kit's subcircuits.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasurementError(f"{origin} line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    subcircuits, top, current = {}, [], None
    for number, line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise measure.MeasurementError(f"{origin} line {number} opens a subcircuit inside {current[0]}")
            if len(words) < 2:
                raise measure.MeasurementError(f"{origin} line {number} names no subcircuit")
            current = (words[1], tuple(word for word in words[2:] if "=" not in word and word != "params:"), [])
        elif words[0] == ".ends":
            if current is None:
                raise measure.MeasurementError(f"{origin} line {number} ends a subcircuit that was not opened")
            name, ports, instances = current
            if name in subcircuits:
                raise measure.MeasurementError(f"{origin} defines {name} twice")
            subcircuits[name] = Subcircuit(ports, tuple(instances))
            current = None
        elif words[0].startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                raise measure.MeasurementError(f"{origin} line {number}: instance {words[0]} has no nodes or no model")
            instance = (words[0], tuple(terminals[:-1]), terminals[-1])
            (top if current is None else current[2]).append(instance)
    if current is not None:
        raise measure.MeasurementError(f"{origin} never ends the subcircuit {current[0]}")
    return subcircuits, top


def devices(netlists, top_text, cells):
    """Every sg13_lv MOS in the subcircuits named in cells, reached from the instances of top_text.

    netlists are (text, origin) pairs. Every such MOS is meant to be saturated except the upper device of a
    diode-connected self-cascode (drain on gate, source off the rails), which works at the diode's small VDS,
    and a dummy (drain on source), which carries no current.
    The pMOS whose bulk is the cell's pin inp or inn is bulk-driven, with that pin as its well.
    """
    subcircuits = {}
    for text, origin in netlists:
        found, _ = read_netlist(text, origin)
        if twice := set(found) & set(subcircuits):
            raise measure.MeasurementError(f"{origin} defines {' '.join(sorted(twice))} again")
        subcircuits |= found
    if missing := [cell for cell in cells if cell not in subcircuits]:
        raise measure.MeasurementError(f"no subcircuit {' '.join(missing)} among {' '.join(sorted(subcircuits))}")
    _, top = read_netlist(top_text, "bench")

    found = []

    def walk(path, model, outer):
        subcircuit = subcircuits[model]
        for name, nodes, inner in subcircuit.instances:
            here = {node: outer[node] if node in outer else GROUND if node == GROUND else f"{path}.{node}" for node in nodes}
            if inner in subcircuits:
                child = subcircuits[inner]
                if len(child.ports) != len(nodes):
                    raise measure.MeasurementError(f"{path}.{name} has {len(nodes)} nodes, and {inner} {len(child.ports)} pins")
                walk(f"{path}.{name}", inner, {port: here[node] for port, node in zip(child.ports, nodes)})
            elif inner in MOS and model in cells:
                if len(nodes) != 4:
                    raise measure.MeasurementError(f"{path}.{name} has {len(nodes)} nodes, not drain, gate, source and bulk")
                drain, gate, source, bulk = nodes
                upper = drain == gate and source not in RAILS
                dummy = drain == source
                well = MOS[inner] == "p" and bulk in WELL_PINS and bulk in subcircuit.ports
                found.append(Device(f"{path}.{name}", MOS[inner], *(here[node] for node in nodes), not (upper or dummy), well))

    for name, nodes, model in top:
        if model in subcircuits:
            ports = subcircuits[model].ports
            if len(ports) != len(nodes):
                raise measure.MeasurementError(f"{name} has {len(nodes)} nodes, and {model} {len(ports)} pins")
            walk(name, model, dict(zip(ports, nodes)))
    if not any(device.saturated for device in found):
        raise measure.MeasurementError(f"the bench reaches no sg13_lv MOS in {' '.join(cells)}")
    return found


def cell_devices(root, circuit_text, cells=("ota", "bias"), levels=("durabiquad", "loads")):
    """devices() of the filter's schematic cells as the bench instantiates them, read from the project's files."""
    paths = [Path(root) / "cells" / f"{name}.spice" for name in (*levels, *cells)]
    for path in paths:
        if not path.is_file():
            raise measure.MeasurementError(f"{path} is missing")
    return devices([(path.read_text(), path.name) for path in paths], circuit_text, cells)


def probes(found):
    """The nodes that headroom and forward_voltage read."""
    nodes = []
    for device in found:
        if device.saturated:
            nodes += [device.drain, device.source]
        if device.bulk_driven:
            nodes += [device.source, device.bulk]
    return [node for node in dict.fromkeys(nodes) if node != GROUND]


def _voltage(traces, node):
    if node == GROUND:
        return 0.0
    if node not in traces:
        raise measure.MeasurementError(f"there is no trace of {node}")
    trace = numpy.asarray(traces[node], dtype=float)
    if trace.ndim != 1 or len(trace) == 0 or not numpy.all(numpy.isfinite(trace)):
        raise measure.MeasurementError(f"the trace of {node} is empty or holds nan or inf")
    return trace


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def headroom(found, traces, temperature):
    """The smallest drain-source voltage over 4 kT/q of the saturated devices over the traces, and its device."""
    limit = 4 * thermal_voltage(temperature)
    worst = None
    for device in found:
        if device.saturated:
            difference = _voltage(traces, device.drain) - _voltage(traces, device.source)
            ratio = float(numpy.min(difference if device.kind == "n" else -difference)) / limit
            if worst is None or ratio < worst[0]:
                worst = (ratio, device.name)
    if worst is None:
        raise measure.MeasurementError("there is no device meant to be saturated")
    return worst


def forward_voltage(found, traces):
    """The largest voltage from a bulk-driven pMOS's source to its well over the traces, and its device."""
    worst = None
    for device in found:
        if device.bulk_driven:
            value = float(numpy.max(_voltage(traces, device.source) - _voltage(traces, device.bulk)))
            if worst is None or value > worst[0]:
                worst = (value, device.name)
    if worst is None:
        raise measure.MeasurementError("there is no bulk-driven device")
    return worst
