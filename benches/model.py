import math
import sys

from model.capacitors import area_density, node_capacitance, number, wire_capacitance
from model.filter import Filter, Nodes
from model.ota import ModelError, Ota, noise_density

from . import characterise, measure, spice, thd, trim

FREQUENCY = thd.FREQUENCY
LEVEL = thd.OUTPUT_SWING

# The model is periodic once settled, so four periods give its THD and ripple as twenty did: at the held code of
# each corner of the CI run of commit fb41e40, 20, 4 and 2 periods gave the same THD to 1e-4 dB and the same
# 40 Hz ripple to 1e-5 mV.
RECORD_PERIODS = 4
# The full-swing search's records span two periods. Against four, the full swing came out the same to 1e-10 at
# each corner of the same run.
SEARCH_PERIODS = 2
FULL_SWING_THD_DB = -46.0
SEARCH_START = 0.3
SEARCH_FACTOR = 1.15
SEARCH_STEPS = 4
COMMON_HARMONICS = (2, 4, 6)


def fitted_ota(setup):
    """The OTA of this corner, fitted to its dc sweeps and given its lag and terminal capacitances."""
    sweep = characterise.sweep(setup)
    admittance = characterise.admittance(setup)
    return Ota.from_table(sweep, admittance=admittance)


SIGNALS = {"x": ("xp", "xn"), "y": ("outp", "outn"), "input": ("inp", "inn")}


def route_loads(loads):
    """{node: (grounded per side, floating)} of the route loads, the mean of the two sides.

    A coupling to a net that holds still (vss, vcm, ibias and the bias currents) counts as grounded. The
    couplings between nodes, below a femtofarad in the drawn top, are left out, since the model's nodes
    load only their own sides.
    """
    signals = {net for pair in SIGNALS.values() for net in pair}
    found = {}
    for name in ("x", "y"):
        sides = []
        for net in SIGNALS[name]:
            sides.append(sum(value for key, value in loads.items()
                             if (key == net) or (isinstance(key, tuple) and net in key and not set(key) & (signals - {net}))))
        found[name] = (sum(sides) / 2, loads.get(tuple(sorted(SIGNALS[name])), 0.0))
    return found


def built_filter(setup, ota, code):
    """The model filter with the capacitance of the trim code, read from the netlist at the run's capacitor corner."""
    density = area_density(setup.header)
    wires = route_loads(wire_capacitance(setup.loads, setup.vcm))
    load = number(spice.LOAD_CAPACITANCE)
    grounded_x, floating_x = node_capacitance(setup.netlist, "cap_x", code, density, setup.temperature)
    grounded_y, floating_y = node_capacitance(setup.netlist, "cap_y", code, density, setup.temperature)
    nodes = Nodes(grounded_x + wires["x"][0], floating_x + wires["x"][1],
                  grounded_y + wires["y"][0] + load, floating_y + wires["y"][1])
    return Filter(ota, nodes, setup.vcm, setup.temperature, number(spice.INPUT_RESISTANCE))


def thd_at(filter, level, periods=SEARCH_PERIODS):
    """(output level reached, THD in dB) of the model for a source set from the linear gain."""
    amplitude = level / 2 / abs(filter.response([FREQUENCY])[0])
    record = filter.record(amplitude, FREQUENCY, periods)
    return 2 * record.spectrum(record.output)[1], record.thd_db()


def full_swing(filter):
    """The largest 20 Hz differential output, peak to peak, whose THD is FULL_SWING_THD_DB, and whether it was found.

    The level steps up until THD passes the limit, then the crossing is narrowed by interpolating THD in dB
    against log level. A level that takes the model out of the OTA's sweep is halved in log towards the last
    level inside. Where the limit is still not passed, the last level inside is returned with found False, so
    the figure is a lower bound. The level reached differs from the level asked for by the error of the linear
    gain, so the narrowing can ask for the same level again and again. Levels within a part in a million of one
    another, far below the figure's printed digits, are run once.
    """
    known = {}

    def measured(level):
        key = float(f"{level:.6g}")
        if key not in known:
            known[key] = thd_at(filter, level)
        return known[key]

    below = measured(SEARCH_START)
    if below[1] > FULL_SWING_THD_DB:
        raise ModelError(f"THD is {below[1]:.2f} dB already at {SEARCH_START:g} Vpp")
    level, outside = SEARCH_START, None
    while True:
        level = below[0] * SEARCH_FACTOR if outside is None else math.sqrt(below[0] * outside)
        try:
            above = measured(level)
        except ModelError:
            if outside is not None and outside / below[0] < 1 + 1e-2:
                return below[0], False
            outside = level
            continue
        if above[1] > FULL_SWING_THD_DB:
            break
        below = above

    for _ in range(SEARCH_STEPS):
        share = (FULL_SWING_THD_DB - below[1]) / (above[1] - below[1])
        guess = math.exp(math.log(below[0]) + share * math.log(above[0] / below[0]))
        point = measured(guess)
        if abs(point[1] - FULL_SWING_THD_DB) < 0.05:
            return point[0], True
        if point[1] > FULL_SWING_THD_DB:
            above = point
        else:
            below = point
    share = (FULL_SWING_THD_DB - below[1]) / (above[1] - below[1])
    return math.exp(math.log(below[0]) + share * math.log(above[0] / below[0])), True


def transistor_common_mode(measured):
    """Peaks of the common mode of x and y at the harmonics in COMMON_HARMONICS, from the transistor record."""
    found = {}
    for node, (positive, negative) in thd.NODES.items():
        common = (measured.traces[positive] + measured.traces[negative]) / 2
        spectrum = measure.spectrum(measured.time, common, FREQUENCY, thd.SETTLING, thd.PERIODS)
        found[node] = [spectrum[harmonic] for harmonic in COMMON_HARMONICS]
    return found


def ratio_db(modelled, simulated):
    """modelled over simulated in dB, for two amplitudes that must both be positive and finite."""
    if not (math.isfinite(modelled) and math.isfinite(simulated) and modelled > 0 and simulated > 0):
        raise measure.MeasurementError(f"a ripple of {modelled:.4g} V against {simulated:.4g} V has no ratio")
    return 20 * math.log10(modelled / simulated)


def main():
    try:
        setup = spice.setup()
        code = trim.choose_code(setup)

        # model
        ota = fitted_ota(setup)
        filter = built_filter(setup, ota, code)
        noise, _, _ = filter.output_noise(*noise_density(characterise.noise(setup)))
        record = filter.at_level(LEVEL, FREQUENCY, RECORD_PERIODS)
        model_thd = record.thd_db()
        model_common = {node: [record.common_mode(node)[harmonic] for harmonic in COMMON_HARMONICS] for node in ("x", "y")}

        # transistors, the same run as the thd bench
        measured = thd.measure_filter(setup, code)
        transistor_common = transistor_common_mode(measured)
        ratios = {node: ratio_db(model_common[node][0], transistor_common[node][0]) for node in ("x", "y")}

        swing, found = full_swing(filter)
    except (spice.SimulationError, measure.MeasurementError, trim.SearchError, thd.FloorError, ModelError) as error:
        sys.exit(f"model bench failed: {error}")

    print(f"* code {code}; OTA fitted at degrees {', '.join(map(str, ota.currents.degrees))} misses its sweep by at most "
          f"{1e12 * max(ota.residual[:2]):.3g} pA, "
          f"{1e12 * max(ota.scatter[:2]):.3g} pA rms; lag {1e6 * ota.dynamics.lag:.1f} us, lead {1e6 * ota.dynamics.lead:.1f} us")
    print(f"gm_ns = {1e9 * ota.transconductance(setup.vcm):.5g}")
    print(f"f3db_hz = {filter.f3db():.5g}")

    print("* common mode of x and y, peak at 40, 80 and 120 Hz, model against transistors (mV)")
    for node in ("x", "y"):
        for harmonic, modelled, simulated in zip(COMMON_HARMONICS, model_common[node], transistor_common[node]):
            print(f"* node {node} {harmonic * FREQUENCY:5g} Hz {1e3 * modelled:9.4f} {1e3 * simulated:9.4f}")
        print(f"ripple_{node}_mv = {1e3 * model_common[node][0]:.4g}")
        print(f"ripple_{node}_transistor_mv = {1e3 * transistor_common[node][0]:.4g}")
        print(f"* node {node}, 40 Hz ripple of the model over the transistors'")
        print(f"ripple_ratio_db = {ratios[node]:.4g}")

    print(f"* THD at {1000 * LEVEL:g} mVpp and {FREQUENCY:g} Hz: model over {RECORD_PERIODS} periods, transistors with "
          f"a floor of {1e6 * measured.floor:.3g} uV")
    print(f"thd_db = {model_thd:.6g}")
    print(f"transistor_thd_db = {measured.value:.6g}")
    print(f"thd_delta_db = {model_thd - measured.value:.4g}")

    print(f"vn_uvrms = {1e6 * noise:.5g}")
    if not found:
        print(f"* the model left the OTA's sweep before THD reached {FULL_SWING_THD_DB:g} dB, so full swing and dynamic range are lower bounds")
    print(f"full_swing_mvpp = {1e3 * swing:.5g}")
    print(f"dr_db = {20 * math.log10(swing / 2 / math.sqrt(2) / noise):.4g}")


if __name__ == "__main__":
    main()
