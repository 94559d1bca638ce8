import math
import sys

from . import measure, spice, trim

PASS_HZ = 20.0
STOP_HZ = 1500.0
AMPLITUDE = 0.05
SETTLING = 20e-3

# Two periods of the 20 Hz tone, not four: at the three corners and the circuits of commit 49dc00d the gain
# moved by less than 1e-5 dB and the stop-band figure by at most 0.002 dB.
PERIODS = 2


def figures(setup, code, name="two_tones"):
    """Passband gain at 20 Hz and the 20 Hz output over the 1.5 kHz output, both in dB, from one transient."""
    start = SETTLING
    stop = SETTLING + PERIODS / PASS_HZ
    tones = [spice.Tone(PASS_HZ, AMPLITUDE), spice.Tone(STOP_HZ, AMPLITUDE)]
    time, output, source = spice.transient(setup, code, tones, stop, name)

    passed = measure.tone_amplitude(time, output, PASS_HZ, start, PERIODS, PASS_HZ)
    driven = measure.tone_amplitude(time, source, PASS_HZ, start, PERIODS, PASS_HZ)
    if driven <= 0 or passed <= 0:
        raise measure.MeasurementError("the 20 Hz tone is absent")
    gain = 20 * math.log10(passed / driven)
    stop_band = measure.tone_ratio_db(time, output, PASS_HZ, start, PERIODS, PASS_HZ, STOP_HZ)
    return gain, stop_band


def main():
    try:
        setup = spice.setup()
        code = trim.choose_code(setup)
        gain, stop_band = figures(setup, code)
    except (spice.SimulationError, measure.MeasurementError, trim.SearchError) as error:
        sys.exit(f"lowpass bench failed: {error}")
    print(f"gain_db = {gain:.6g}")
    print(f"stop_db = {stop_band:.6g}")


if __name__ == "__main__":
    main()
