import sys

import numpy

from . import measure, spice

RAMP = 100e-6

# The ramps have a corner every 5 us, collinear, so that the solver takes its time points through them. A
# step of the 20 us maximum across the ramp left the input wells' junctions without convergence at
# slow_cold once the arrays were drawn (timestep too small at 43 us).
RAMP_CORNERS = 20
STEP = "20u"
STOP = 20e-3
WINDOW = 5e-3
SETTLED = 0.01
PINS = ("trim3", "trim2", "trim1", "trim0")
PIN_WIRE = "40f"


def ramp(level, form):
    """A pwl source from 0 to level over RAMP, with RAMP_CORNERS equal pieces."""
    points = (f"{RAMP * k / RAMP_CORNERS:.6g} {level * k / RAMP_CORNERS:{form}}" for k in range(RAMP_CORNERS + 1))
    return f"pwl({' '.join(points)})"


def circuit(setup):
    """The filter powered from a ramp with its trim pins open, driven and loaded as in the other benches."""
    current = spice.bias_current(setup.temperature)
    lines = [
        f"xfilter inp inn outp outn vcm ibias trim3 trim2 trim1 trim0 vdd 0 {spice.LOADED}",
        "",
        f"vsupply vdd 0 {ramp(setup.supply, '.6g')}",
        f"vreference reference 0 {setup.vcm:.6g}",
        f"rreference reference vcm {spice.REFERENCE_RESISTANCE}",
        f"ibias vdd ibias {ramp(current, '.6e')}",
        f"vcommon common 0 {setup.input_level:.6g}",
        f"rinputp common inp {spice.INPUT_RESISTANCE}",
        f"rinputn common inn {spice.INPUT_RESISTANCE}",
        f"cloadp outp 0 {spice.LOAD_CAPACITANCE}",
        f"cloadn outn 0 {spice.LOAD_CAPACITANCE}",
        "",
        "* open trim pins, each with its route to both arrays, about 400 um of Metal2",
    ]
    lines += [f"cwire{pin} {pin} 0 {PIN_WIRE}" for pin in PINS]
    return "\n".join(lines)


def figures(time, supply_current, pins, supply):
    """(supply current in A, code, highest pin voltage in V) at the end of a power-up record.

    supply_current is the current through the supply source, negative while it powers the circuit, and pins
    maps each trim pin to its voltage. The current is the mean over the last WINDOW, which must agree with the
    mean over the WINDOW before it within SETTLED, or the record has not settled. A pin reads 1 above half
    the supply.
    """
    time = numpy.asarray(time, dtype=float)
    supply_current = numpy.asarray(supply_current, dtype=float)
    if time.ndim != 1 or len(time) < 2 or supply_current.shape != time.shape:
        raise measure.MeasurementError("time and supply current need the same length, and at least two points")
    if missing := [pin for pin in PINS if pin not in pins]:
        raise measure.MeasurementError(f"no record of {' '.join(missing)}")
    ends = [numpy.asarray(pins[pin], dtype=float) for pin in PINS]
    if any(end.shape != time.shape for end in ends):
        raise measure.MeasurementError("a pin's record is not as long as the time")
    if not all(numpy.all(numpy.isfinite(values)) for values in (time, supply_current, *ends)):
        raise measure.MeasurementError("the record holds nan or inf")
    if not numpy.all(numpy.diff(time) > 0):
        raise measure.MeasurementError("time does not rise from point to point")
    if time[-1] - time[0] < 2 * WINDOW:
        raise measure.MeasurementError(f"the record of {time[-1] - time[0]:g} s is shorter than two windows of {WINDOW:g} s")

    last = _mean(time, -supply_current, time[-1] - WINDOW, time[-1])
    before = _mean(time, -supply_current, time[-1] - 2 * WINDOW, time[-1] - WINDOW)
    if last <= 0:
        raise measure.MeasurementError(f"the supply delivers {last:g} A at the end, not a positive current")
    if abs(last - before) > SETTLED * last:
        raise measure.MeasurementError(f"the supply current moved from {before:g} A to {last:g} A between the last two windows")

    levels = [end[-1] for end in ends]
    code = sum(1 << bit for bit, level in zip((3, 2, 1, 0), levels) if level > supply / 2)
    return last, code, max(levels)


def _mean(time, values, start, stop):
    """Time average of a piecewise linear record from start to stop."""
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = numpy.interp(grid, time, values)
    return numpy.trapezoid(samples, grid) / (stop - start)


def record(setup, name):
    """Time, supply current and pin voltages of a start from a supply ramp, every node at 0 V to begin."""
    wanted = ["i(vsupply)", *(f"v({pin})" for pin in PINS)]
    control = [f"save vsupply#branch {' '.join(PINS)}", f"tran {STEP} {spice.stop_text(STOP)} 0 {STEP} uic",
               f"wrdata {name}.txt {' '.join(wanted)}"]
    text = spice.deck(setup, f"power-up with open trim pins of {setup}, {setup.supply:g} V, {setup.temperature:g} C",
                      circuit(setup), setup.temperature, control, "method=gear reltol=1e-4")
    spice.run(setup.folder, name, text, setup.temperature, [f"{name}.txt"])

    columns = measure.read_wrdata(setup.folder / f"{name}.txt")
    time = measure.column(columns, "time")
    spice.check_end(time, STOP, f"{name}.txt")
    return time, measure.column(columns, "i(vsupply)"), {pin: measure.column(columns, f"v({pin})") for pin in PINS}


def main():
    try:
        setup = spice.setup()
        time, supply_current, pins = record(setup, "powerup")
        current, code, highest = figures(time, supply_current, pins, setup.supply)
    except (spice.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"powerup bench failed: {error}")
    print(f"idd_ua = {1e6 * current:.4g}")
    print(f"code = {code}")
    print(f"open_pin_mv = {1e3 * highest:.4g}")


if __name__ == "__main__":
    main()
