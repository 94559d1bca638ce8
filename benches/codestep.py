import dataclasses
import os
import sys
from pathlib import Path

import numpy

from . import measure, powerup, spice

SETTLING = 2e-3
AFTER = 3e-3
EDGE = 1e-9
BANDS = (1e-3, 10e-3)
DRIVER = "sg13g2_inv_1"
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# The edges hold the solver to short steps for about 100 us after the step. Records with a largest step of
# 2, 5, 10 and 20 us at fast_hot gave the same common-mode figures within 0.3%, and records at reltol 1e-6
# moved them by less than 0.2%. Just after each edge the steps fall to about 1 fs, which 12 digits of a time
# of milliseconds no longer tell apart.
STEP = "20u"
DIGITS = 15

# from code, to code, name of the record
STEPS = ((7, 8, "up"), (8, 7, "down"))

# Over the last half of the settling interval a common mode or a plate may move by REST. A plate behind its
# off switches settles with a time constant of about half a second, so a plate that the operating point left
# off its rest would show here. A differential voltage at rest wanders by the solver's floor, 7 uV over 5 ms
# at fast_hot at reltol 1e-5 and 10 uV over 10 ms at 1e-6, so its glitch is read over a span as long as that
# half and printed with its wander there, which may reach DIFFERENTIAL_REST.
REST = 0.1e-3
DIFFERENTIAL_REST = 10e-6

ARRAYS = ("xfilter.xcore.xcap_x", "xfilter.xcore.xcap_y")
PLATES = tuple(f"{array}.plate_{side}{bit}" for array in ARRAYS for side in "pn" for bit in (3, 2, 1, 0))
NODES = ("vcm", "xfilter.xp", "xfilter.xn", "outp", "outn")


@dataclasses.dataclass(frozen=True)
class Departure:
    before: float  # V, at the step
    moved: float  # V, largest distance from before over the second half of the settling interval
    peak: float  # V, signed largest departure from before after the step
    settled: tuple  # s from the step until it stays within each band of before


def drivers(first, second, supply, step, cells):
    """The kit's inverters on the four trim pins, each behind its pin's wire, their inputs stepping at step from
    the complement of code first to that of code second."""
    lines = [f'.include "{cells}"']
    for bit, pin in zip((3, 2, 1, 0), powerup.PINS):
        before, after = (0 if code >> bit & 1 else supply for code in (first, second))
        lines += [f"vdrive{bit} drive{bit} 0 pwl(0 {before:.6g} {step:.9g} {before:.6g} {step + EDGE:.9g} {after:.6g})",
                  f"xdriver{bit} {pin} drive{bit} vdd 0 {DRIVER}",
                  f"cwire{pin} {pin} 0 {powerup.PIN_WIRE}"]
    return lines


def departure(time, signal, step, rest, bands=BANDS, span=None):
    """The value of signal at step, its signed largest departure from that value after step, and the time from
    step after which it stays within each band of it.

    The signal must stay within rest of its value at step over the second half of the record before step, and
    each time must fall within the first half of the record after step, or the figures are refused. The peak
    is read over span after step, or to the end where span is None.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or len(time) < 2:
        raise measure.MeasurementError("time and signal need the same length, and at least two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise measure.MeasurementError("the record holds nan or inf")
    if not numpy.all(numpy.diff(time) > 0):
        raise measure.MeasurementError("time does not rise from point to point")
    if not time[0] < step < time[-1]:
        raise measure.MeasurementError(f"the record from {time[0]:g} s to {time[-1]:g} s does not hold the step at {step:g} s")
    end = time[-1] if span is None else step + span
    if end > time[-1]:
        raise measure.MeasurementError(f"the record ends at {time[-1]:g} s, before the {span:g} s after the step that it must hold")

    # rest before the step
    before = float(numpy.interp(step, time, signal))
    settling = (time >= (time[0] + step) / 2) & (time <= step)
    moved = float(numpy.max(numpy.abs(signal[settling] - before)))
    if moved > rest:
        raise measure.MeasurementError(f"the signal moves by {moved:.4g} V over the end of the settling interval, more "
                                       f"than the {rest:g} V of a node at rest")

    # departure after it
    later = time > step
    after, trace = numpy.concatenate(([step], time[later])), numpy.concatenate(([before], signal[later]))
    window = after <= end
    peak = trace[window][numpy.argmax(numpy.abs(trace[window] - before))] - before
    settled = []
    for band in bands:
        found = measure.settle_time(after, trace, before, band)
        if found is None:
            raise measure.MeasurementError(f"the signal is still more than {band:g} V off its value before the step at the end")
        if found - step > (time[-1] - step) / 2:
            raise measure.MeasurementError(f"the signal settles within {band:g} V only {found - step:.4g} s after the step, past "
                                           f"half of the {time[-1] - step:.4g} s recorded")
        settled.append(found - step)
    return Departure(before, moved, float(peak), tuple(settled))


def figures(time, traces, step):
    """{name: Departure} of vcm and the common modes of x and y, each within BANDS, and of the differential
    voltages of x and y, from a record of {node: voltage} that holds NODES and PLATES. Each plate must be at
    rest before the step."""
    if missing := [node for node in (*NODES, *PLATES) if node not in traces]:
        raise measure.MeasurementError(f"the record has no trace of {' '.join(missing)}")
    for plate in PLATES:
        try:
            departure(time, traces[plate], step, REST, ())
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{plate}: {error}") from None

    x, y = (traces["xfilter.xp"], traces["xfilter.xn"]), (traces["outp"], traces["outn"])
    common = {"vcm": traces["vcm"], "x_cm": (x[0] + x[1]) / 2, "y_cm": (y[0] + y[1]) / 2}
    differential = {"x_diff": x[0] - x[1], "y_diff": y[0] - y[1]}
    span = (step - time[0]) / 2
    found = {}
    for signals, arguments in ((common, (REST, BANDS)), (differential, (DIFFERENTIAL_REST, (), span))):
        for name, signal in signals.items():
            try:
                found[name] = departure(time, signal, step, *arguments)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"{name}: {error}") from None
    return found


def record(setup, first, second, name, cells):
    """Time and {node: voltage} of a step from code first to code second at SETTLING, from the operating point at
    code first."""
    return spice.record(setup, first, (), SETTLING + AFTER, name, nodes=(*NODES, *PLATES), step=STEP, pins=False,
                        added=drivers(first, second, setup.supply, SETTLING, cells), digits=DIGITS)


def standard_cells():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / CELLS
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing, so the trim pins have no driver")
    return path


def main():
    try:
        setup = spice.setup()
        cells = standard_cells()
        found = {}
        for first, second, name in STEPS:
            time, traces = record(setup, first, second, name, cells)
            found[first, second] = figures(time, traces, SETTLING)
    except (spice.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"codestep bench failed: {error}")

    span = 1e3 * SETTLING / 2
    for (first, second), departures in found.items():
        print(f"* code {first} to {second}, each pin driven by {DRIVER}")
        for name in ("vcm", "x_cm", "y_cm"):
            print(f"* {name} at {1e3 * departures[name].before:.5g} mV before the step")
            print(f"{name}_peak_mv = {1e3 * departures[name].peak:.4g}")
            for band, settled in zip(BANDS, departures[name].settled):
                if settled == 0:
                    print(f"* {name} stays within {1e3 * band:g} mV")
                print(f"{name}_settle_{1e3 * band:g}mv_us = {1e6 * settled:.4g}")
        for name in ("x", "y"):
            print(f"* differential voltage of {name}, peak over {span:g} ms after the step and wander over {span:g} ms before it")
            print(f"{name}_glitch_uv = {1e6 * departures[f'{name}_diff'].peak:.4g}")
            print(f"{name}_wander_uv = {1e6 * departures[f'{name}_diff'].moved:.4g}")


if __name__ == "__main__":
    main()
