import dataclasses
import math
import sys

import numpy

from . import headroom, measure, spice, trim

FREQUENCY = 20.0
OUTPUT_SWING = 0.2
SETTLING = 20e-3
HALF_PERIODS = 2

# The full-level record spans two periods, as the half-level one does. Against four, at the three corners and
# the circuits of commit 49dc00d, THD moved by 0.002, 0.022 and 0.007 dB (tt, slow_cold, fast_hot), the floor
# by at most 0.02 uV, and the ripple, common-mode, headroom and well figures by less than their last digit.
PERIODS = 2
HARMONICS = range(2, 10)
FLOOR_MARGIN_DB = 10.0
SWING_TOLERANCE = 0.1
NODES = {"x": ("xfilter.xp", "xfilter.xn"), "y": ("outp", "outn")}

# The solver leaves a floor of about reltol times the 0.5 V node level, 2.7 uV at the lowpass bench's
# reltol of 1e-5, so these transients run ten times tighter. abstol is 1e-14, about a twentieth of the
# OTA's third-harmonic current at typical. At 1e-15 Newton takes 11 iterations a time point with the
# extracted OTA against 2.6, which thirteen THD jobs a CI run cannot afford. The floor check below shows
# what is left.
OPTIONS = "reltol=1e-6 abstol=1e-14 vntol=1e-9 chgtol=1e-18 method=gear"


class FloorError(Exception):
    pass


def numerical_floor(full, half):
    """The floor under harmonics 2 to 9, summed in power, and (harmonic, floor) of the largest.

    full and half are peak amplitudes by harmonic, index 1 the fundamental. A circuit's harmonic k grows with the
    drive at power k or more, so halving the drive lowers it by at least 6k dB, while a solver floor stays put.
    With the drive ratio r, a circuit part C and a floor F adding in power, full^2 = C^2 + F^2 and
    half^2 = C^2 r^2k + F^2, which gives F for each harmonic. A circuit harmonic whose terms cancel in part at
    full level falls by less than 6k dB as well, so F bounds the solver's floor from above.
    """
    if len(full) <= max(HARMONICS) or len(half) <= max(HARMONICS):
        raise measure.MeasurementError("a spectrum lacks harmonics up to the ninth")
    top = max(HARMONICS) + 1
    if not all(math.isfinite(value) and value >= 0 for value in [*full[:top], *half[:top]]):
        raise measure.MeasurementError("a spectrum holds a negative, nan or inf amplitude")
    if full[1] <= 0 or half[1] <= 0 or half[1] >= full[1]:
        raise measure.MeasurementError(f"the fundamental is {half[1]:.4g} V at half level against {full[1]:.4g} V at full level")

    ratio = half[1] / full[1]
    floors = {}
    for harmonic in HARMONICS:
        circuit = full[harmonic] * ratio**harmonic
        floors[harmonic] = math.sqrt(max(half[harmonic] ** 2 - circuit**2, 0.0) / (1 - ratio ** (2 * harmonic)))
    worst = max(floors, key=lambda harmonic: (floors[harmonic], -harmonic))
    return math.sqrt(sum(value**2 for value in floors.values())), (worst, floors[worst])


def trusted(full, half):
    """The floor and its largest harmonic, where the floor lies at least FLOOR_MARGIN_DB below the full-level
    harmonics, so that it moves THD by less than 0.5 dB. Raises FloorError otherwise."""
    floor, (harmonic, largest) = numerical_floor(full, half)
    distortion = math.sqrt(sum(full[index] ** 2 for index in HARMONICS))
    if distortion <= 0:
        raise measure.MeasurementError("the full-level harmonics are exactly zero, which no simulation gives")
    if floor > distortion * 10 ** (-FLOOR_MARGIN_DB / 20):
        table = ", ".join(f"H{index} {1e6 * full[index]:.3g} to {1e6 * half[index]:.3g} uV" for index in HARMONICS)
        raise FloorError(f"the harmonics do not fall with the drive as a circuit's must ({table}), which leaves a floor of "
                         f"{1e6 * floor:.3g} uV against {1e6 * distortion:.3g} uV of distortion, less than "
                         f"{FLOOR_MARGIN_DB:g} dB below it")
    return floor, (harmonic, largest)


@dataclasses.dataclass
class Measured:
    value: float  # THD in dB at full level
    full: numpy.ndarray  # harmonic amplitudes at full and half level
    half: numpy.ndarray
    floor: float
    harmonic: int  # the harmonic that falls least against its slope, and its floor
    largest: float
    time: numpy.ndarray  # the full-level record
    traces: dict
    devices: list


def measure_filter(setup, code):
    """THD of the filter at the held code, full and half level, with the records that the other figures need."""
    frequency, response = spice.ac_response(setup, code, setup.supply, setup.temperature, "held_code")
    amplitude = OUTPUT_SWING / 2 / measure.gain_at(frequency, response, FREQUENCY)
    devices = headroom.cell_devices(setup.root, spice.circuit(setup.vcm, code, setup.supply, setup.temperature))

    # full level, with the nodes of the headroom figures
    tone = [spice.Tone(FREQUENCY, amplitude)]
    nodes = [*NODES["x"], *NODES["y"], *headroom.probes(devices)]
    time, traces = spice.record(setup, code, tone, SETTLING + PERIODS / FREQUENCY, "full_swing", OPTIONS, nodes, held=True)
    output = traces["outp"] - traces["outn"]
    full = measure.spectrum(time, output, FREQUENCY, SETTLING, PERIODS)
    if abs(full[1] / (OUTPUT_SWING / 2) - 1) > SWING_TOLERANCE:
        raise FloorError(f"the output swing is {2000 * full[1]:.1f} mVpp, not {1000 * OUTPUT_SWING:.0f} mVpp")
    value = measure.thd_db(time, output, FREQUENCY, SETTLING, PERIODS, HARMONICS)
    if not math.isfinite(value):
        raise measure.MeasurementError("THD is not finite")

    # half level
    stop = SETTLING + HALF_PERIODS / FREQUENCY
    tone = [spice.Tone(FREQUENCY, amplitude / 2)]
    half_time, half_output, _ = spice.transient(setup, code, tone, stop, "half_swing", OPTIONS, held=True,
                                                start=spice.start_file(setup, "full_swing", ".ic"))
    half = measure.spectrum(half_time, half_output, FREQUENCY, SETTLING, HALF_PERIODS)
    floor, (harmonic, largest) = trusted(full, half)
    return Measured(value, full, half, floor, harmonic, largest, time, traces, devices)


def main():
    try:
        setup = spice.setup()
        code = trim.choose_code(setup)
        measured = measure_filter(setup, code)
        time, traces, devices = measured.time, measured.traces, measured.devices

        # common mode and headroom over the transformed record
        common = {node: measure.common_mode(time, traces[positive], traces[negative], setup.vcm, FREQUENCY, SETTLING, PERIODS)
                  for node, (positive, negative) in NODES.items()}
        window = time >= SETTLING
        kept = {node: trace[window] for node, trace in traces.items()}
        ratio, lowest = headroom.headroom(devices, kept, setup.temperature)
        forward, most = headroom.forward_voltage(devices, kept)
    except (spice.SimulationError, measure.MeasurementError, trim.SearchError, FloorError) as error:
        sys.exit(f"thd bench failed: {error}")

    full, half, harmonic, largest = measured.full, measured.half, measured.harmonic, measured.largest
    print(f"thd_db = {measured.value:.6g}")
    print(f"* code {code}, H{harmonic} falls least against its slope, {1e6 * largest:.3g} uV of it staying put "
          f"({1e6 * full[harmonic]:.3g} uV at full level, {1e6 * half[harmonic]:.3g} uV at half level)")
    print(f"floor_uv = {1e6 * measured.floor:.4g}")
    for node, (ripple, _) in common.items():
        print(f"ripple_{node}_mv = {1e3 * ripple:.4g}")
    for node, (_, distance) in common.items():
        print(f"* common mode of node {node} under signal")
        print(f"cm_error_mv = {1e3 * distance:.4g}")
    print(f"* {lowest} has the smallest VDS, {1e3 * ratio * 4 * headroom.thermal_voltage(setup.temperature):.4g} mV")
    print(f"headroom = {ratio:.4g}")
    print(f"* {most} has the largest source-to-well voltage")
    print(f"forward_mv = {1e3 * forward:.4g}")


if __name__ == "__main__":
    main()
