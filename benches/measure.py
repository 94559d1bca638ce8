import math
from pathlib import Path

import numpy

HALF_POWER_DB = -10 * math.log10(2)


class MeasurementError(Exception):
    pass


def read_wrdata(path, falling=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name, and comes back complex. The scale must rise from row to
    row, or fall where falling is set (a dc sweep with a negative step).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} ends in the middle of a line")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two rows of data")

    header, rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise MeasurementError(f"{path} has no line of vector names")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has rows of another width than its {len(header)} names")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a word where a number belongs") from None
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path} holds nan or inf")

    columns, index = {}, 0
    while index < len(header):
        name = header[index].lower()
        if name in columns:
            raise MeasurementError(f"{path} names {name} twice")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1

    steps = numpy.diff(table[:, 0])
    if not numpy.all(-steps > 0 if falling else steps > 0):
        raise MeasurementError(f"{path}: its scale {header[0]} does not {'fall' if falling else 'rise'} from row to row")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} among {', '.join(columns)}") from None


def spectrum(time, signal, frequency, start, periods, points_per_period=2000):
    """Peak amplitude of each harmonic of frequency, index 0 the mean, from whole periods after start.

    The record is resampled on a uniform grid, so that every harmonic lands on one bin of a plain transform.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if isinstance(periods, bool) or not isinstance(periods, (int, numpy.integer)) or periods < 2:
        raise MeasurementError(f"a spectrum takes a whole number of at least 2 periods, not {periods}")
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and signal need the same length, and at least two points")
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasurementError("time does not rise from point to point")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise MeasurementError("the record holds nan or inf")

    period = 1 / frequency
    end = start + periods * period
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the record from {time[0]:g} s to {time[-1]:g} s does not cover {start:g} s to {end:g} s")
    largest_step = numpy.max(numpy.diff(time[(time >= start) & (time <= end)]), initial=0)
    if largest_step > period / 100:
        raise MeasurementError(f"a step of {largest_step:g} s is too coarse for {frequency:g} Hz")

    count = periods * points_per_period
    grid = start + numpy.arange(count) * (periods * period / count)
    uniform = resample(time, signal, grid)
    bins = numpy.fft.rfft(uniform) / count
    amplitudes = 2 * numpy.abs(bins[::periods])
    amplitudes[0] /= 2
    return amplitudes


def resample(time, signal, grid):
    """Cubic interpolation through the four nearest points of an uneven grid.

    Straight lines between 25 us steps would shave 0.5% off a 1.5 kHz tone, where cubics lose less than 1e-4.
    """
    if len(time) < 4:
        raise MeasurementError("a record of fewer than four points can't be resampled")
    first = numpy.clip(numpy.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    stencil = first[:, None] + numpy.arange(4)
    points, values = time[stencil], signal[stencil]
    result = numpy.zeros(len(grid))
    for index in range(4):
        weight = numpy.ones(len(grid))
        for other in range(4):
            if other != index:
                weight *= (grid - points[:, other]) / (points[:, index] - points[:, other])
        result += weight * values[:, index]
    return result


def tone_amplitude(time, signal, frequency, start, periods, tone):
    """Peak amplitude of a tone that is a whole harmonic of frequency."""
    harmonic = tone / frequency
    if abs(harmonic - round(harmonic)) > 1e-9 or round(harmonic) < 1:
        raise MeasurementError(f"{tone:g} Hz is not a whole harmonic of {frequency:g} Hz")
    amplitudes = spectrum(time, signal, frequency, start, periods)
    if round(harmonic) >= len(amplitudes):
        raise MeasurementError(f"{tone:g} Hz lies above the resampled record's band")
    return amplitudes[round(harmonic)]


def tone_ratio_db(time, signal, frequency, start, periods, numerator, denominator):
    """The tone at numerator over the tone at denominator, both whole harmonics of frequency, in dB."""
    upper = tone_amplitude(time, signal, frequency, start, periods, numerator)
    lower = tone_amplitude(time, signal, frequency, start, periods, denominator)
    if lower <= 0 or upper <= 0:
        raise MeasurementError("a tone of the ratio is absent")
    return 20 * math.log10(upper / lower)


def thd_db(time, signal, frequency, start, periods, harmonics=range(2, 10)):
    amplitudes = spectrum(time, signal, frequency, start, periods)
    if max(harmonics) >= len(amplitudes):
        raise MeasurementError("the highest harmonic lies above the resampled record's band")
    return distortion_db(amplitudes, frequency, harmonics)


def distortion_db(amplitudes, frequency, harmonics):
    """THD in dB of peak amplitudes indexed by harmonic, the fundamental at 1."""
    if amplitudes[1] <= 0:
        raise MeasurementError(f"there is no tone at {frequency:g} Hz")
    distortion = math.sqrt(sum(amplitudes[harmonic] ** 2 for harmonic in harmonics))
    if distortion <= 0:
        raise MeasurementError("the harmonics are exactly zero, which no simulation gives")
    return 20 * math.log10(distortion / amplitudes[1])


def gain_at(frequency, response, at):
    """Magnitude of a complex response at one frequency, interpolated in log frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    return float(numpy.interp(math.log10(at), numpy.log10(frequency), numpy.abs(response)))


def f3db(frequency, response):
    """The first frequency where a low-pass response falls to half the power of its lowest-frequency point."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(response))
    if frequency.shape != magnitude.shape or len(frequency) < 2:
        raise MeasurementError("frequency and response need the same length, and at least two points")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep's frequencies do not rise from a positive start")
    if magnitude[0] <= 0 or not numpy.all(numpy.isfinite(magnitude)):
        raise MeasurementError("the response is zero or not finite")

    relative = 20 * numpy.log10(numpy.maximum(magnitude, 1e-300) / magnitude[0])
    below = numpy.nonzero(relative <= HALF_POWER_DB)[0]
    if len(below) == 0:
        raise MeasurementError(f"the response never falls by 3 dB up to {frequency[-1]:g} Hz")
    after = below[0]
    before = after - 1

    share = (HALF_POWER_DB - relative[before]) / (relative[after] - relative[before])
    logarithm = math.log10(frequency[before]) + share * math.log10(frequency[after] / frequency[before])
    return 10**logarithm


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high.

    Between points the power density is taken as a power of frequency, as ngspice does, so white and 1/f parts
    integrate exactly. The ends are interpolated the same way.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.abs(numpy.asarray(density)) ** 2
    if frequency.shape != power.shape or len(frequency) < 2:
        raise MeasurementError("frequency and density need the same length, and at least two points")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep's frequencies do not rise from a positive start")
    if not (numpy.all(numpy.isfinite(power)) and numpy.all(power > 0)):
        raise MeasurementError("the noise density is zero, negative or not finite somewhere")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise MeasurementError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover {low:g} Hz to {high:g} Hz")

    total = 0.0
    for index in range(len(frequency) - 1):
        left, right = max(frequency[index], low), min(frequency[index + 1], high)
        if left >= right:
            continue
        slope = math.log(power[index + 1] / power[index]) / math.log(frequency[index + 1] / frequency[index])
        scale = power[index] / frequency[index] ** slope
        if abs(slope + 1) < 1e-9:
            total += scale * math.log(right / left)
        else:
            total += scale * (right ** (slope + 1) - left ** (slope + 1)) / (slope + 1)
    return math.sqrt(total)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain, positive at low frequency, at its first unity crossing."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop_gain = numpy.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasurementError("frequency and loop gain need the same length, and at least two points")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("the sweep's frequencies do not rise from a positive start")
    if not numpy.all(numpy.isfinite(loop_gain)):
        raise MeasurementError("the loop gain is not finite somewhere")

    magnitude = numpy.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so there is no loop to judge")
    if abs(numpy.angle(loop_gain[0], deg=True)) > 45:
        raise MeasurementError(f"the loop gain starts at {numpy.angle(loop_gain[0], deg=True):.0f} degrees, so the feedback is not negative")
    below = numpy.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasurementError(f"the loop gain never falls to 1 up to {frequency[-1]:g} Hz")

    # the phase is unwrapped from the lowest frequency and read in log frequency at the crossing
    after = below[0]
    before = after - 1
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    share = math.log(magnitude[before]) / math.log(magnitude[before] / magnitude[after])
    at_crossing = phase[before] + share * (phase[after] - phase[before])

    # A loop whose broken parts are stable lags by 0 to 360 degrees at its crossing. A lead there means that the
    # break left another loop closed that is unstable on its own, and no margin read from this loop means anything.
    if not -360 <= at_crossing <= 0:
        raise MeasurementError(f"the loop gain's phase at its crossing is {at_crossing:.0f} degrees, outside -360 to 0, so the "
                               "loop cannot be judged from this break")
    return 180 + at_crossing


def settle_time(time, signal, target, band):
    """Time after which the signal stays within band of target, or None where it ends outside the band."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal need the same length, and at least two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))) or not numpy.isfinite(target):
        raise MeasurementError("the record or its target holds nan or inf")
    if not band > 0:
        raise MeasurementError(f"the band {band} is not positive")

    outside = numpy.nonzero(numpy.abs(signal - target) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return None

    # crossing into the band, between the last point outside and the next one
    error = numpy.abs(signal[last:last + 2] - target)
    share = (error[0] - band) / (error[0] - error[1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def common_mode(time, positive, negative, reference, frequency, start, periods):
    """Peak of the common mode's tone at twice frequency, and the common mode's largest distance from reference,
    both over whole periods of frequency after start. The common mode is the mean of the two sides."""
    time = numpy.asarray(time, dtype=float)
    positive = numpy.asarray(positive, dtype=float)
    negative = numpy.asarray(negative, dtype=float)
    if positive.shape != time.shape or negative.shape != time.shape:
        raise MeasurementError("time and the two sides need the same length")
    if not numpy.isfinite(reference):
        raise MeasurementError("the reference is not finite")
    common = (positive + negative) / 2
    ripple = tone_amplitude(time, common, frequency, start, periods, 2 * frequency)
    window = (time >= start) & (time <= start + periods / frequency)
    return ripple, float(numpy.max(numpy.abs(common[window] - reference)))


def values_at(time, signal, instants):
    """The signal at each instant, on a straight line between the two points around it."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    instants = numpy.asarray(instants, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and signal need the same length, and at least two points")
    if instants.ndim != 1 or len(instants) == 0:
        raise MeasurementError("there are no instants to read")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal)) and numpy.all(numpy.isfinite(instants))):
        raise MeasurementError("the record or its instants hold nan or inf")
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasurementError("time does not rise from point to point")
    if not numpy.all(numpy.diff(instants) > 0):
        raise MeasurementError("the instants do not rise one after another")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(f"the record from {time[0]:g} s to {time[-1]:g} s does not hold the instants from "
                               f"{instants[0]:g} s to {instants[-1]:g} s")
    return numpy.interp(instants, time, signal)


def sampled_bins(count, rate, frequency, harmonics):
    """{harmonic: bin} of a sequence of count samples at rate that spans whole periods of frequency.

    A harmonic above half the rate is folded to the bin that it aliases to. Every harmonic, the fundamental
    among them, must land in a bin of its own, away from the mean and from half the rate.
    """
    if count < 3:
        raise MeasurementError(f"a sequence of {count} samples is too short for a spectrum")
    if not (rate > 0 and frequency > 0 and math.isfinite(rate) and math.isfinite(frequency)):
        raise MeasurementError(f"the rate {rate} and the frequency {frequency} must be positive")
    cycles = count * frequency / rate
    if abs(cycles - round(cycles)) > 1e-9 * max(cycles, 1) or round(cycles) < 1:
        raise MeasurementError(f"{count} samples at {rate:g} S/s span {cycles:g} periods of {frequency:g} Hz, not a whole number")

    bins = {}
    for harmonic in [1, *harmonics]:
        folded = harmonic * round(cycles) % count
        folded = min(folded, count - folded)
        if folded == 0 or 2 * folded == count:
            raise MeasurementError(f"harmonic {harmonic} of {frequency:g} Hz aliases to the mean or to half of "
                                   f"{rate:g} S/s over {count} samples")
        if folded in bins.values():
            other = next(key for key, value in bins.items() if value == folded)
            raise MeasurementError(f"harmonics {other} and {harmonic} of {frequency:g} Hz share a bin over {count} "
                                   f"samples at {rate:g} S/s")
        bins[harmonic] = folded
    return bins


def sampled_harmonics(samples, rate, frequency, harmonics=range(2, 10)):
    """{harmonic: peak amplitude} of the fundamental (1) and the harmonics of frequency in a sequence sampled at
    rate over whole periods, each read from the bin that it aliases to."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError("the samples are not one sequence")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("the samples hold nan or inf")
    bins = sampled_bins(len(samples), rate, frequency, harmonics)
    transform = numpy.fft.rfft(samples) / len(samples)
    return {harmonic: float(2 * abs(transform[index])) for harmonic, index in bins.items()}


def sampled_thd_db(samples, rate, frequency, harmonics=range(2, 10)):
    return distortion_db(sampled_harmonics(samples, rate, frequency, harmonics), frequency, harmonics)


def lowest_common_mode(time, positive, negative, start):
    """The lowest mean of the two sides from start to the end of the record, and when it falls."""
    time = numpy.asarray(time, dtype=float)
    positive = numpy.asarray(positive, dtype=float)
    negative = numpy.asarray(negative, dtype=float)
    if positive.shape != time.shape or negative.shape != time.shape or time.ndim != 1:
        raise MeasurementError("time and the two sides need the same length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(positive)) and numpy.all(numpy.isfinite(negative))):
        raise MeasurementError("the record holds nan or inf")
    if len(time) < 2:
        raise MeasurementError("a record needs at least two points")
    window = numpy.nonzero(time >= start)[0]
    if start < time[0] or len(window) < 2:
        raise MeasurementError(f"the record from {time[0]:g} s to {time[-1]:g} s does not run on past {start:g} s")
    common = (positive[window] + negative[window]) / 2
    lowest = int(numpy.argmin(common))
    return float(common[lowest]), float(time[window][lowest])
