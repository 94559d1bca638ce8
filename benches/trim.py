import math
import sys

from . import measure, spice

TARGET_HZ = 150.0
SEARCH_SUPPLY = 1.0
SEARCH_TEMPERATURE = 27.0
CODES = 16
TABLE_HZ = (1, 20, 50, 100, 150, 200, 300, 500, 1000, 1500, 3000, 10000)


class SearchError(Exception):
    pass


def nearest_code(f3db_of, target=TARGET_HZ, codes=CODES):
    """The code whose -3 dB frequency is nearest the target, and every frequency measured on the way.

    The capacitance grows with the code, so the frequency falls with it. A binary search brackets the target
    between two neighbouring codes, and the nearer of the two wins (the lower code on a tie).
    """
    known = {}

    def measured(code):
        if code not in known:
            known[code] = f3db_of(code)
        return known[code]

    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if measured(middle) >= target:
            low = middle
        else:
            high = middle
    measured(low)
    measured(high)

    # the search holds only if the frequency falls with the code
    ordered = sorted(known)
    if any(known[lower] <= known[upper] for lower, upper in zip(ordered, ordered[1:])):
        table = ", ".join(f"code {code} at {known[code]:.4g} Hz" for code in ordered)
        raise SearchError(f"the -3 dB frequency does not fall as the code rises ({table})")

    best = min((low, high), key=lambda code: (abs(known[code] - target), code))
    return best, known


def choose_code(setup):
    """The code for this process corner, searched at 1.0 V and 27 C whatever the run's supply and temperature."""

    def f3db_of(code):
        frequency, response = spice.ac_response(setup, code, SEARCH_SUPPLY, SEARCH_TEMPERATURE, f"search_code{code:02d}")
        return measure.f3db(frequency, response)

    code, _ = nearest_code(f3db_of)
    return code


def main():
    try:
        setup = spice.setup()
        code = choose_code(setup)
        frequency, response = spice.ac_response(setup, code, setup.supply, setup.temperature, "held_code")
        value = measure.f3db(frequency, response)
    except (spice.SimulationError, measure.MeasurementError, SearchError) as error:
        sys.exit(f"trim bench failed: {error}")
    print(f"f3db_hz = {value:.6g}")
    print(f"code = {code}")
    print(f"* response at code {code}, {setup.supply:g} V, {setup.temperature:g} C")
    for point in TABLE_HZ:
        print(f"* {point:>6g} Hz {20 * math.log10(measure.gain_at(frequency, response, point)):8.2f} dB")


if __name__ == "__main__":
    main()
