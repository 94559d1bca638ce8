import os
import sys
from pathlib import Path

import numpy

from . import measure

# name printed, node side, sense side
FILTER_LOOPS = [("node x, code 0", ("xpx0", "xnx0"), ("sensepx0", "sensenx0")),
                ("node x, code 15", ("xpx15", "xnx15"), ("sensepx15", "sensenx15")),
                ("node y, code 0", ("outpy0", "outny0"), ("sensepy0", "senseny0")),
                ("node y, code 15", ("outpy15", "outny15"), ("sensepy15", "senseny15"))]
OPEN_LOOPS = [("node y, code 0, converter disconnected", ("outpyopen0", "outnyopen0"), ("sensepyopen0", "sensenyopen0")),
              ("node y, code 15, converter disconnected", ("outpyopen15", "outnyopen15"), ("sensepyopen15", "sensenyopen15"))]


def margin(frequency, loop_gain):
    """Phase margin in degrees. A loop that feeds back positively at low frequency has 180 degrees more lag
    than the same loop inverted, so it gets that loop's margin less 180 and prints negative."""
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    if len(loop_gain) and numpy.isfinite(loop_gain[0]) and loop_gain[0].real < 0:
        return measure.phase_margin(frequency, -loop_gain) - 180
    return measure.phase_margin(frequency, loop_gain)


def margins(path, loops):
    """Phase margin of each common-mode loop, from an injection run's wrdata file."""
    columns = measure.read_wrdata(path)
    frequency = measure.column(columns, "frequency").real
    found = []
    for name, node, sense in loops:
        node_side = sum(measure.column(columns, f"v({net})") for net in node)
        sense_side = sum(measure.column(columns, f"v({net})") for net in sense)
        found.append((name, margin(frequency, -node_side / sense_side)))
    return found


def report(bench, loops, others=()):
    """Print each loop's margin as pm_deg, then each loop of others, a list of (figure, loops), as its figure."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    groups = [("pm_deg", loops), *others]
    try:
        found = [(figure, margins(folder / f"{bench}.txt", group)) for figure, group in groups]
    except measure.MeasurementError as error:
        sys.exit(f"{bench} bench failed: {error}")
    for figure, group in found:
        for name, value in group:
            print(f"* {name}")
            print(f"{figure} = {value:.4g}")


if __name__ == "__main__":
    report("cmloop", FILTER_LOOPS, [("pm_open_deg", OPEN_LOOPS)])
