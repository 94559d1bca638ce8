import sys

import numpy

from . import measure, settle, spice

RAMP = 100e-6
HOLD = 10e-6
RELEASE = 2e-3
EDGE = 1e-6
OVERDRIVE = 0.4
STEP = "20u"
STOP = 30e-3


def circuit(setup, code, ramps, rail):
    """The filter at one code, driven and loaded as in the other benches. The bias current ramps with the supply."""
    supply = f"pwl(0 0 {RAMP:g} {setup.supply:.6g})" if ramps else f"{setup.supply:.6g}"
    current = spice.bias_current(setup.temperature)
    bias = f"pwl(0 0 {RAMP:g} {current:.6e})" if ramps else f"{current:.6e}"
    lines = [
        "xcore inp inn outp outn xp xn xp xn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd 0 durabiquad_core_loaded",
        "",
        f"vsupply vdd 0 {supply}",
        f"vreference reference 0 {setup.vcm:.6g}",
        f"rreference reference vcm {spice.REFERENCE_RESISTANCE}",
        f"ibias vdd ibias {bias}",
        f"vcommon common 0 {setup.vcm:.6g}",
        f"rinputp common inp {spice.INPUT_RESISTANCE}",
        f"rinputn common inn {spice.INPUT_RESISTANCE}",
        f"cloadp outp 0 {spice.LOAD_CAPACITANCE}",
        f"cloadn outn 0 {spice.LOAD_CAPACITANCE}",
    ]
    for bit in (3, 2, 1, 0):
        lines.append(f"rtrim{bit} trim{bit} {'vdd' if code >> bit & 1 else '0'} {spice.TRIM_RESISTANCE}")

    # hold devices
    # A kit device pulls each integrating node to the rail from the operating point on, and lets go at the
    # release. The operating point with the nodes already at a rail does not converge, and .ic cannot
    # stand in, since it only pulls the nodes toward the rail while the well junctions hold them off it.
    if rail is not None:
        # The gate turns off 0.4 V beyond the rail. At ff and 70 C an lv device with its gate on the rail
        # leaks more than the common-mode loop can source, and holds the node near 0.2 V by itself.
        on, off = (setup.supply, -OVERDRIVE) if rail == "vss" else (0, setup.supply + OVERDRIVE)
        kind = "nmos" if rail == "vss" else "pmos"
        supply_node = "0" if rail == "vss" else "vdd"
        edges = [(0, off), (HOLD, off), (HOLD + EDGE, on), (RELEASE, on), (RELEASE + EDGE, off)]
        lines.append("vhold hold 0 pwl(" + " ".join(f"{time:g} {value:.6g}" for time, value in edges) + ")")
        for node in settle.NODES:
            lines.append(f"xhold{node} {node} hold {supply_node} {supply_node} sg13_lv_{kind} w=0.3u l=1u")
    return "\n".join(lines)


def record(setup, name, code, ramps, rail):
    """Time and the integrating nodes' voltages of one start, each start in a run of its own.

    In one deck with all starts the unpowered copies of the ramp starts stop the operating point from
    converging, and ngspice falls back to a transient operating point that starts every copy off its state.
    """
    nodes = " ".join(f"v({node})" for node in settle.NODES)
    # A ramp starts from every node at 0 V, the state of a chip without supply. ngspice cannot solve that
    # operating point, since nearly every node then floats, so the ramp starts skip it.
    start = " uic" if ramps else ""
    begin = RELEASE + EDGE if rail else 0.0
    control = [f"save {' '.join(settle.NODES)}", f"tran {STEP} {spice.stop_text(begin + STOP)} 0 {STEP}{start}", f"wrdata {name}.txt {nodes}"]
    text = spice.deck(setup, f"start-up {name} of {setup}, {setup.supply:g} V, {setup.temperature:g} C",
                      circuit(setup, code, ramps, rail), setup.temperature, control, "method=gear reltol=1e-4")
    spice.run(setup.folder, name, text, setup.temperature, [f"{name}.txt"])

    columns = measure.read_wrdata(setup.folder / f"{name}.txt")
    time = measure.column(columns, "time")
    spice.check_end(time, begin + STOP, f"{name}.txt")

    # time from the release
    kept = time >= begin - 1e-12
    return numpy.maximum(time[kept] - begin, 0.0), {node: measure.column(columns, f"v({node})")[kept] for node in settle.NODES}


def main():
    try:
        setup = spice.setup()
        records = {name: record(setup, name, code, ramps, rail) for name, code, ramps, rail in settle.STARTS}
        length, found = settle.figures(records, setup.vcm)
    except (spice.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"startup bench failed: {error}")
    for name, settled, common in found:
        print(f"* start {name}" + (", still outside the band at the end of the record" if settled is None else ""))
        if not name.startswith("op"):
            print(f"settle_ms = {1e3 * (length if settled is None else settled):.4g}")
        print(f"cm_error_mv = {1e3 * common:.4g}")


if __name__ == "__main__":
    main()
