import math
import sys

from . import measure, spice, trim

FREQUENCY = 20.0
OUTPUT_SWING = 0.2
SETTLING_PERIODS = 1
PERIODS = 4
SMALLEST_FALL_DB = 5.0
SWING_TOLERANCE = 0.1


class FloorError(Exception):
    pass


def distortion(setup, code, amplitude, name):
    """THD of the differential output for a differential input of this peak amplitude, and the output's peak."""
    start = SETTLING_PERIODS / FREQUENCY
    stop = (SETTLING_PERIODS + PERIODS) / FREQUENCY
    time, output, _ = spice.transient(setup, code, [spice.Tone(FREQUENCY, amplitude)], stop, name)
    peak = measure.tone_amplitude(time, output, FREQUENCY, start, PERIODS, FREQUENCY)
    return measure.thd_db(time, output, FREQUENCY, start, PERIODS), peak


def main():
    try:
        setup = spice.setup()
        code = trim.choose_code(setup)
        frequency, response = spice.ac_response(setup, code, setup.supply, setup.temperature, "held_code")
        amplitude = OUTPUT_SWING / 2 / measure.gain_at(frequency, response, FREQUENCY)

        full, peak = distortion(setup, code, amplitude, "full_swing")
        if abs(2 * peak / OUTPUT_SWING - 1) > SWING_TOLERANCE:
            raise FloorError(f"the output swing is {2000 * peak:.1f} mVpp, not {1000 * OUTPUT_SWING:.0f} mVpp")

        # Solver error shows as THD that does not fall with the level, so a run at half the level checks the first.
        half, _ = distortion(setup, code, amplitude / 2, "half_swing")
        if half > full - SMALLEST_FALL_DB:
            raise FloorError(f"THD is {full:.1f} dB at full swing and {half:.1f} dB at half swing, a fall of less than "
                             f"{SMALLEST_FALL_DB:g} dB, so a numerical floor is suspected")
    except (spice.SimulationError, measure.MeasurementError, trim.SearchError, FloorError) as error:
        sys.exit(f"thd bench failed: {error}")
    if not math.isfinite(full):
        sys.exit("thd bench failed: THD is not finite")
    print(f"thd_db = {full:.6g}")


if __name__ == "__main__":
    main()
