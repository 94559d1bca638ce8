import argparse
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


def search_control(supply, target=TARGET_HZ, codes=CODES, name="search"):
    """ngspice control lines that run the binary search of nearest_code in one deck, and the two codes it ends on.

    Each code's response goes to NAME_codeN.txt. The deck steers the search with its own measure of the -3 dB
    frequency, interpolated in linear frequency, while the choice is made from the files with measure.f3db.
    The two agree except where a code lies within a fraction of a hertz of the target.
    """
    bits = codes.bit_length() - 1
    if codes != 1 << bits:
        raise SearchError(f"a search over {codes} codes needs a power of two")

    def measured():
        lines = []
        for bit in reversed(range(bits)):
            lines.append(f"let level = {supply:.6g} * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))")
            lines.append(f"alter vtrim{bit} dc = $&level")
        lines += ["ac dec 50 1 10k", f"wrdata {name}_code{{$&code}}.txt v(outp) v(outn) v(sourcep) v(sourcen)",
                  "let gain = mag((v(outp) - v(outn)) / (v(sourcep) - v(sourcen)))", "let edge = gain[0] / sqrt(2)",
                  "meas ac f3db when gain = $&edge fall = 1", "let known[code] = 1"]
        return ["  " + line for line in lines]

    # Scalars made before the first analysis live in the constants plot, which destroy all keeps. The measure
    # lives in the plot of its analysis, so it is read before that plot is destroyed.
    lines = ["let low = 0", f"let high = {codes - 1}", "let code = 0", "let level = 0", f"let known = vector({codes}) * 0"]
    lines += ["while high - low > 1", "  let code = floor((low + high) / 2)", *measured(),
              f"  if f3db >= {target:.9g}", "    let low = code", "  else", "    let high = code", "  end", "  destroy all", "end"]
    for end in ("low", "high"):
        lines += [f"if known[{end}] = 0", f"  let code = {end}", *measured(), "  destroy all", "end"]
    return lines


def searched(setup, name="search"):
    """{code: -3 dB frequency} of the codes that the search in one deck ran, at 1.0 V and 27 C."""
    for old in setup.folder.glob(f"{name}_code*.txt"):
        old.unlink()
    circuit_text = spice.circuit(setup.vcm, 0, SEARCH_SUPPLY, SEARCH_TEMPERATURE, switched=True, top=setup.top)
    text = spice.deck(setup, f"trim search of {setup} at {SEARCH_SUPPLY:g} V, {SEARCH_TEMPERATURE:g} C", circuit_text,
                      SEARCH_TEMPERATURE, search_control(SEARCH_SUPPLY, name=name))
    spice.run(setup.folder, name, text, SEARCH_TEMPERATURE, [])

    found = {}
    for path in setup.folder.glob(f"{name}_code*.txt"):
        code = int(path.stem.removeprefix(f"{name}_code"))
        found[code] = measure.f3db(*spice.read_response(path))
    if not found:
        raise SearchError(f"the search deck wrote no response; see {name}.log")
    return found


def single(setup, code):
    """The -3 dB frequency of one code at 1.0 V and 27 C, in a deck of its own."""
    frequency, response = spice.ac_response(setup, code, SEARCH_SUPPLY, SEARCH_TEMPERATURE, f"single_code{code:02d}")
    return measure.f3db(frequency, response)


def choose_code(setup):
    """The code for this process corner, searched at 1.0 V and 27 C whatever the run's supply and temperature.

    The codes come from one deck. A code that the deck's search did not run, because its measure steered
    another way than measure.f3db would, gets a deck of its own.
    """
    found = searched(setup)

    def f3db_of(code):
        if code not in found:
            found[code] = single(setup, code)
        return found[code]

    code, _ = nearest_code(f3db_of)
    return code


def main():
    parser = argparse.ArgumentParser(description="Trim search at 1.0 V and 27 C, then the response at the held code.")
    parser.add_argument("--top", default=spice.LOADED, help="the filter's cell, an extracted top where the netlist holds one")
    arguments = parser.parse_args()
    try:
        setup = spice.setup(top=arguments.top)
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
