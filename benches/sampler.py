import dataclasses
import math
import sys

import numpy

from . import measure, spice, trim

FREQUENCY = 20.0
OUTPUT_SWING = 0.2
HARMONICS = range(2, 10)
SETTLING = 20e-3

# 250 S/s gives 12.5 samples a period, so its record spans two periods. Each harmonic then lands in a bin of
# its own at every rate, which measure.sampled_bins checks.
PERIODS = {250.0: 2, 500.0: 1, 1000.0: 1}

# converter timing, from the start of each acquisition
FIRST = 100e-6
ACQUISITION = 20e-6
EDGE = 20e-9
READ = 1e-6
BREAK = 1e-6
CLOCK_RESISTANCE = "1k"

# The plates return 5 us after the acquisition, while the solver's steps are still short. A return 100 us
# later, after a long step, stopped the vss kind at 1000 S/s with 'timestep too small' at tt.
CONVERSION = 5e-6

# Each acquisition's edges and charge sharing take the solver a hundred steps or more, and at the lowpass
# bench's tolerances the nine records would cost about 20 CPU-minutes a corner. These settings cost about a
# third of that. At tt the harmonics of the held sequence of the kind that keeps its charge lie within about
# 1 uV of a run at the lowpass bench's tolerances, and those other than the third, which cancels in part,
# leave about 3 uV in all at half level.
OPTIONS = "reltol=3e-4 abstol=1e-13 vntol=1e-9 chgtol=1e-18 method=gear"
STEP = "100u"

# The converter's own sampling capacitor is a plain 2 pF, as the fixed load of every other bench, so that
# its figures differ from theirs only by the switching. Its type and corner belong to the converter.
SAMPLING_CAPACITANCE = spice.LOAD_CAPACITANCE


@dataclasses.dataclass(frozen=True)
class Kind:
    prefix: str
    about: str
    target: str = None  # node that the plates return to after each conversion, None where they keep their charge


# The return to vcm goes to the reference source itself, as a converter's own reference would, and not
# through the filter's vcm pin and its source resistance.
KINDS = (
    Kind("held", "keeps its charge"),
    Kind("reset_vcm", "returns its plates to vcm after each conversion", "reference"),
    Kind("reset_vss", "returns its plates to vss after each conversion", "0"),
)


@dataclasses.dataclass(frozen=True)
class Figures:
    gain: float  # dB, held fundamental over the source's
    thd: float  # dB
    lowest_cm: float  # V, node y after settling
    swing: float  # V, differential peak-to-peak of the held fundamental


def clock(name, supply, delay, width, period, inverted=False):
    """A clock with real edges, high from delay for width of every period, through the resistance of a small driver."""
    low, high = (supply, 0) if inverted else (0, supply)
    return [f"v{name} {name}_source 0 pulse({low:.6g} {high:.6g} {delay:.9g} {EDGE:g} {EDGE:g} {width - EDGE:.9g} {period:.9g})",
            f"r{name} {name}_source {name} {CLOCK_RESISTANCE}"]


def converter(kind, rate, supply):
    """The converter's sampling capacitors behind their switches, and the clocks that work them."""
    period = 1 / rate
    lines = [*clock("acquire", supply, FIRST, ACQUISITION, period), *clock("acquire_bar", supply, FIRST, ACQUISITION, period, True)]

    # sampling switches
    # Transmission gates 0.5 um long, where the lv thresholds sit below those at minimum length. They stay below
    # 75 kohm from 0.45 to 0.55 V at ss, 0.9 V and 0 C, where a gate of minimum length reaches 0.9 Mohm, so the
    # charge sharing has a time constant near 0.13 us against the 20 us acquisition.
    for side in "pn":
        lines += [f"xacquire_n{side} out{side} acquire held{side} 0 sg13_lv_nmos w=1u l=0.5u",
                  f"xacquire_p{side} out{side} acquire_bar held{side} vdd sg13_lv_pmos w=1u l=0.5u",
                  f"chold{side} held{side} 0 {SAMPLING_CAPACITANCE}"]
    if kind.target is None:
        return lines

    # return of the plates after conversion
    # The plates stay on their target until just before the next acquisition, as a converter's would. Left
    # floating there, the off sampling gates' leakage from node y lifted a plate reset to vss by 44 mV in
    # 4 ms at tt.
    delay = FIRST + ACQUISITION + EDGE + CONVERSION
    width = period - ACQUISITION - CONVERSION - BREAK - 2 * EDGE
    lines += clock("reset", supply, delay, width, period)
    if kind.target == "0":
        # An nMOS alone pulls a plate fully to vss. With its gate at the supply it is small and long, about
        # 0.1 Mohm at every corner, near the resistance of the sampling gates.
        return lines + [f"xreset_n{side} held{side} reset 0 0 sg13_lv_nmos w=0.15u l=4u" for side in "pn"]
    lines += clock("reset_bar", supply, delay, width, period, True)
    for side in "pn":
        lines += [f"xreset_n{side} held{side} reset {kind.target} 0 sg13_lv_nmos w=1u l=0.5u $ as the sampling gates",
                  f"xreset_p{side} held{side} reset_bar {kind.target} vdd sg13_lv_pmos w=1u l=0.5u"]
    return lines


def instants(rate):
    """The end of each judged acquisition, once its switches are open, and the stop time of the record."""
    period = 1 / rate
    count = PERIODS[rate] * rate / FREQUENCY
    if abs(count - round(count)) > 1e-9:
        raise measure.MeasurementError(f"{PERIODS[rate]} periods of {FREQUENCY:g} Hz hold {count:g} samples at {rate:g} S/s")
    first = math.ceil((SETTLING - FIRST) * rate - 1e-9)
    ends = FIRST + ACQUISITION + EDGE + READ + period * numpy.arange(first, first + round(count))
    return ends, float(ends[-1] + READ)


def figures(time, traces, ends, rate):
    """Gain and THD of the differential voltage held at the end of each acquisition, and the lowest common mode
    of node y after settling."""
    if missing := [node for node in ("heldp", "heldn", "sourcep", "sourcen", "outp", "outn") if node not in traces]:
        raise measure.MeasurementError(f"the record has no trace of {' '.join(missing)}")
    held = measure.values_at(time, traces["heldp"] - traces["heldn"], ends)
    source = measure.values_at(time, traces["sourcep"] - traces["sourcen"], ends)
    output = measure.sampled_harmonics(held, rate, FREQUENCY, HARMONICS)
    driven = measure.sampled_harmonics(source, rate, FREQUENCY, HARMONICS)[1]
    if driven <= 0 or output[1] <= 0:
        raise measure.MeasurementError(f"the {FREQUENCY:g} Hz tone is absent")
    thd = measure.sampled_thd_db(held, rate, FREQUENCY, HARMONICS)
    lowest, _ = measure.lowest_common_mode(time, traces["outp"], traces["outn"], SETTLING)
    return Figures(20 * math.log10(output[1] / driven), thd, lowest, 2 * output[1])


def run(setup, code, kind, rate, amplitude, options=OPTIONS, name=None):
    """One kind at one rate, in a run of its own."""
    ends, stop = instants(rate)
    name = name or f"{kind.prefix}_{rate:g}"
    time, traces = spice.record(setup, code, [spice.Tone(FREQUENCY, amplitude)], stop, name, options, ["heldp", "heldn"],
                                loads=False, added=converter(kind, rate, setup.supply), step=STEP)
    return figures(time, traces, ends, rate)


def main():
    wanted = sys.argv[1:] or [kind.prefix for kind in KINDS]
    if unknown := [name for name in wanted if name not in {kind.prefix for kind in KINDS}]:
        sys.exit(f"sampler bench failed: no kind of sampler is called {', '.join(unknown)}")
    kinds = [kind for kind in KINDS if kind.prefix in wanted]
    try:
        setup = spice.setup()
        code = trim.choose_code(setup)
        frequency, response = spice.ac_response(setup, code, setup.supply, setup.temperature, "held_code")
        amplitude = OUTPUT_SWING / 2 / measure.gain_at(frequency, response, FREQUENCY)
        found = {(kind, rate): run(setup, code, kind, rate, amplitude) for kind in kinds for rate in PERIODS}
    except (spice.SimulationError, measure.MeasurementError, trim.SearchError) as error:
        sys.exit(f"sampler bench failed: {error}")

    print(f"* code {code}, {2000 * amplitude:.1f} mVpp differential at the source for 200 mVpp with the fixed load")
    for (kind, rate), result in found.items():
        print(f"* sampler that {kind.about}, {rate:g} S/s, {1000 * result.swing:.1f} mVpp held")
        print(f"{kind.prefix}_gain_db = {result.gain:.6g}")
        print(f"{kind.prefix}_thd_db = {result.thd:.6g}")
        print(f"{kind.prefix}_cm_low_mv = {1e3 * result.lowest_cm:.5g}")


if __name__ == "__main__":
    main()
