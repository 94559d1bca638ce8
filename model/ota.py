import dataclasses
from pathlib import Path

import numpy

from .polynomial import FitError, Polynomial, grid, held_out

VOLTAGES = ("inp", "inn", "outp", "outn")
CURRENTS = ("outp_current", "outn_current", "inp_current", "inn_current")
VARIABLES = ("inp - inn", "(inp + inn) / 2", "outp - outn", "(outp + outn) / 2")
DEGREES = (13, 2, 28, 4)
HIGHER_OUTPUT_DEGREE = 34
LARGEST_RESIDUAL = 1e-12
LARGEST_SCATTER = 0.1e-12
LARGEST_HELD_OUT = 0.2e-12
CONCENTRATION = 3.0

# The two differences are held out one level at a time. The common-mode variables are fitted through
# every level they take (3 and 5 at degrees 2 and 4), so none of their levels can be left out, and a step
# along them shows in the misfit at the points fitted.
HELD_OUT = (0, 2)
OUTPUT_DIFFERENCE = 2


class ModelError(Exception):
    pass


def read_table(path, names=VOLTAGES + CURRENTS):
    """The named columns of a whitespace table with a line of names. Lines that start with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the table {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise ModelError(f"the table {path} holds no rows")
    header, rows = lines[0], lines[1:]
    if missing := [name for name in names if name not in header]:
        raise ModelError(f"the table {path} has no column {', '.join(missing)}")
    for number, row in enumerate(rows, 1):
        if len(row) != len(header):
            raise ModelError(f"row {number} of the table {path} has {len(row)} fields, not {len(header)}")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"the table {path} holds a word where a number belongs") from None
    if not numpy.all(numpy.isfinite(table)):
        raise ModelError(f"the table {path} holds nan or inf")
    return {name: table[:, header.index(name)] for name in names}


def coordinates(inp, inn, outp, outn):
    """The fit's variables: differential and common-mode input, differential and common-mode output."""
    inp, inn, outp, outn = (numpy.asarray(value, dtype=float) for value in (inp, inn, outp, outn))
    return numpy.stack([inp - inn, (inp + inn) / 2, outp - outn, (outp + outn) / 2], axis=-1)


def _judged_fit(points, values, levels, table, degrees, largest_residual, largest_scatter, path):
    """The fit of the four currents with its largest and rms misfit, or ModelError where the fit misses its sweep.

    The fit is a Chebyshev series in each variable. On equally spaced levels a series of a degree close to the
    number of levels passes near every point fitted, a step at one level included, and oscillates between the
    levels next to the ends. The sweep's output levels are therefore Chebyshev-Lobatto points, and the fit is
    judged three ways:
      at the points fitted, over the inner half of both common-mode ranges: at most largest_residual, and
      largest_scatter in rms;
      at each level of the input and of the output difference, left out in turn and predicted by the fit to the
      other levels, over the same half: at most LARGEST_HELD_OUT in rms;
      at each level of the output difference, left out in turn, at the centre of both common-mode ranges:
      its rms misfit over sqrt(1 + g^2), for the gain g from noise on the other levels to its prediction, at
      most CONCENTRATION times the median level's.
    The common-mode ranges reach past where the filter runs, to keep a full-swing search inside the sweep. The
    loop saturates at their ends in shapes that no polynomial of modest degree follows, and away from their
    centre it carries correction currents of a nanoampere or more, whose misfit would hide a step.
    """
    try:
        fit = Polynomial.on_grid(levels, table, degrees)
    except FitError as error:
        raise ModelError(f"the sweep {path} can't be fitted: {error}") from None
    described = f"at degrees {', '.join(map(str, degrees))}"

    # points fitted
    scaled = numpy.abs(fit.scaled(points))
    misfit = numpy.abs(fit(points) - values)[(scaled[:, 1] <= 0.5 + 1e-9) & (scaled[:, 3] <= 0.5 + 1e-9)]
    residual = numpy.max(misfit, axis=0)
    scatter = numpy.sqrt(numpy.mean(misfit**2, axis=0))
    for worst, limit, kind in ((residual, largest_residual, "at most"), (scatter, largest_scatter, "in rms")):
        if numpy.any(worst > limit):
            current = CURRENTS[int(numpy.argmax(worst / limit))]
            raise ModelError(f"the fit of {current} misses the sweep {path} by {numpy.max(worst):.3g} A {kind}, more than "
                             f"{limit:.3g} A {described}, so the sweep stepped or the degrees are too low")

    # levels left out
    inner = numpy.ix_(*[numpy.ones(len(found), bool) if axis in HELD_OUT else _inner(found) for axis, found in enumerate(levels)])
    centre = tuple(len(found) // 2 if axis not in HELD_OUT else slice(None) for axis, found in enumerate(levels))
    for axis in HELD_OUT:
        try:
            predicted, gain = held_out(levels, table, degrees, axis)
        except FitError as error:
            raise ModelError(f"the sweep {path} can't be judged {described}: {error}") from None
        missed = (predicted - table)[inner]
        spread = numpy.sqrt(numpy.mean(missed.reshape(-1, table.shape[-1]) ** 2, axis=0))
        if numpy.any(spread > LARGEST_HELD_OUT):
            current = CURRENTS[int(numpy.argmax(spread))]
            raise ModelError(f"the fit of {current} {described} misses the levels of {VARIABLES[axis]} that it was not fitted to "
                             f"by {numpy.max(spread):.3g} A in rms, more than {LARGEST_HELD_OUT:.3g} A, so the sweep stepped or "
                             f"its levels are too few for the degree")
        if axis != OUTPUT_DIFFERENCE:
            continue
        at_centre = numpy.moveaxis((predicted - table)[centre], 1, 0)
        by_level = numpy.sqrt(numpy.mean(at_centre**2, axis=1)) / numpy.sqrt(1 + gain**2)[:, None]
        typical = numpy.median(by_level, axis=0)
        # A level missed by less than a tenth of the scatter bound is no step, however small the median.
        for current, (column, median) in enumerate(zip(by_level.T, typical)):
            worst = int(numpy.argmax(column))
            if column[worst] > CONCENTRATION * median and column[worst] > LARGEST_SCATTER / 10:
                raise ModelError(f"the fit of {CURRENTS[current]} {described} misses the level {VARIABLES[axis]} = "
                                 f"{levels[axis][worst]:.4g} V of the sweep {path}, left out, {column[worst] / median:.3g} times "
                                 f"as far as the median level, so the sweep stepped there")
    return fit, residual, scatter


def _inner(found):
    """Which levels lie in the inner half of their range."""
    middle, half = (found[0] + found[-1]) / 2, (found[-1] - found[0]) / 2
    return numpy.abs(found - middle) <= (0.5 + 1e-9) * half


@dataclasses.dataclass
class Ota:
    """One OTA with its common-mode loop closed on its own outputs, as four currents of its four terminal voltages.

    The output currents flow from the OTA into the output nodes, and the input currents from the input nodes
    into the OTA's wells.
    """

    currents: Polynomial
    residual: numpy.ndarray  # largest misfit of each current at the points fitted, over the inner half of the common-mode ranges, A
    scatter: numpy.ndarray  # rms misfit over the same points, A
    dynamics: "Dynamics | None" = None

    @classmethod
    def from_table(cls, path, degrees=DEGREES, largest_residual=LARGEST_RESIDUAL, largest_scatter=LARGEST_SCATTER, admittance=None,
                   higher_output_degree=HIGHER_OUTPUT_DEGREE):
        """The OTA fitted to a sweep table.

        An OTA far off balance bends more along its output difference than a balanced one. Where the fit misses
        its sweep, it is tried once more with higher_output_degree in that variable, judged the same way, and the
        sweep is refused only when that fit misses as well or the grid has too few output levels to leave one out
        at that degree.
        """
        columns = read_table(path)
        points = coordinates(*(columns[name] for name in VOLTAGES))
        values = numpy.stack([columns[name] for name in CURRENTS], axis=1)
        try:
            levels, table = grid(points, values)
        except FitError as error:
            raise ModelError(f"the sweep {path} can't be fitted: {error}") from None
        try:
            fit, residual, scatter = _judged_fit(points, values, levels, table, degrees, largest_residual, largest_scatter, path)
        except ModelError as first:
            higher = (*degrees[:2], higher_output_degree, *degrees[3:])
            if higher_output_degree <= degrees[2] or len(levels[OUTPUT_DIFFERENCE]) < higher_output_degree + 2:
                raise
            try:
                fit, residual, scatter = _judged_fit(points, values, levels, table, higher, largest_residual, largest_scatter, path)
            except ModelError as second:
                raise ModelError(f"{first}; at degree {higher_output_degree} in {VARIABLES[OUTPUT_DIFFERENCE]}, {second}") from None
        return cls(fit, residual, scatter, Dynamics.from_table(admittance) if admittance else None)

    def __call__(self, inp, inn, outp, outn):
        """Currents at each point, as an array of points by (outp, outn, inp, inn)."""
        points = coordinates(inp, inn, outp, outn).reshape(-1, 4)
        if not self.currents.inside(points):
            scaled = numpy.abs(self.currents.scaled(points)).max(axis=0)
            worst = int(numpy.argmax(scaled))
            raise ModelError(f"the model left the range of the OTA's sweep in {VARIABLES[worst]}, by {scaled[worst]:.3g} times its "
                             "half-width; the level is too high for it")
        return self.currents(points)

    def differential(self, amplitude, reference, points=64):
        """Harmonics of the differential output current, outp - outn, for a differential input sine of the given
        peak with both outputs and the input common mode held at reference. Index 1 is the fundamental."""
        phase = 2 * numpy.pi * numpy.arange(points) / points
        drive = amplitude * numpy.sin(phase)
        currents = self(reference + drive / 2, reference - drive / 2, reference + 0 * drive, reference + 0 * drive)
        output = currents[:, 0] - currents[:, 1]
        bins = numpy.fft.rfft(output) / points
        harmonics = 2 * bins
        harmonics[0] /= 2
        return harmonics

    def transconductance(self, reference):
        """Gm, the slope of outp - outn against inp - inn at rest with the outputs held at reference."""
        rest = coordinates(reference, reference, reference, reference)[None, :]
        slope = self.currents.derivative(rest, 0)[0]
        return float(slope[0] - slope[1])


ADMITTANCE_BAND = (1.0, 300.0)


@dataclasses.dataclass(frozen=True)
class Dynamics:
    """What the dc sweep can't hold: the lag of the OTA's inner poles and its terminal capacitances.

    The inputs reach the fitted currents through G(s) = (1 + s lead) / (1 + s lag), fitted to the differential
    transconductance from 1 to 300 Hz. Far below the poles this is a delay, which passes through the static
    nonlinearity unchanged, so it may stand before it. Capacitances are per terminal to ground, for a
    differential drive.
    """

    lag: float
    lead: float
    input_capacitance: float
    output_capacitance: float

    @classmethod
    def from_table(cls, path, band=ADMITTANCE_BAND):
        names = ["frequency"] + [f"{drive}_{terminal}_{part}" for drive in ("input", "output")
                                 for terminal in ("outp", "outn", "inp", "inn") for part in ("real", "imaginary")]
        columns = read_table(path, names)
        frequency = columns["frequency"]
        if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1]:
            raise ModelError(f"the admittance {path} does not cover {band[0]:g} to {band[1]:g} Hz")
        value = {key: columns[f"{key}_real"] + 1j * columns[f"{key}_imaginary"]
                 for key in [f"{drive}_{terminal}" for drive in ("input", "output") for terminal in ("outp", "outn", "inp", "inn")]}
        omega = 2 * numpy.pi * frequency
        kept = (frequency >= band[0]) & (frequency <= band[1])

        # (1 + s lead) / (1 + s lag) = G, so G + s lag G - s lead = 1, linear in lag and lead
        transconductance = value["input_outp"] - value["input_outn"]
        gain = transconductance[kept] / transconductance[0].real
        s = 1j * omega[kept]
        matrix = numpy.stack([s * gain, -s], axis=1)
        right = 1 - gain
        solution, *_ = numpy.linalg.lstsq(numpy.concatenate([matrix.real, matrix.imag]), numpy.concatenate([right.real, right.imag]),
                                          rcond=None)
        lag, lead = solution
        if not lag > 0 or not abs(lead) < lag:
            raise ModelError(f"the OTA's transconductance in {path} is not a lag (pole {lag:.3g} s, zero {lead:.3g} s)")

        # A drive of 1 V differential puts plus and minus 0.5 V on the terminals, so the difference of their
        # currents is j omega C. An output's capacitance draws its current out of the node that the OTA feeds.
        low = numpy.argmin(numpy.abs(frequency - 10.0))
        input_capacitance = ((value["input_inp"] - value["input_inn"]).imag / omega)[low]
        output_capacitance = (-(value["output_outp"] - value["output_outn"]).imag / omega)[low]
        if not input_capacitance > 0 or not output_capacitance > 0:
            raise ModelError(f"the OTA's terminal capacitance in {path} is not positive")
        return cls(float(lag), float(lead), float(input_capacitance), float(output_capacitance))


def noise_density(path):
    """(frequency, density of outp - outn in A/rtHz) of one OTA, from its noise table."""
    columns = read_table(path, ("frequency", "current_density"))
    frequency, density = columns["frequency"], columns["current_density"]
    if len(frequency) < 2 or not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise ModelError(f"the frequencies of {path} do not rise from a positive start")
    if not numpy.all(density > 0):
        raise ModelError(f"the noise table {path} holds a density that is not positive")
    return frequency, density
