import math
from pathlib import Path

import numpy
import pytest

from benches import measure

CASES = Path(__file__).parent / "cases"


def record(components, frequency=20.0, periods=5, seed=1):
    """A sum of (harmonic, amplitude, phase) on an uneven time grid, as a transient writes it."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(5e-6, 25e-6, int(periods / frequency / 5e-6))
    time = numpy.concatenate([[0], numpy.cumsum(steps)])
    time = time[time <= periods / frequency]
    time = numpy.append(time, periods / frequency)
    signal = 0.3 + sum(amplitude * numpy.sin(2 * math.pi * harmonic * frequency * time + phase)
                       for harmonic, amplitude, phase in components)
    return time, signal


def butterworth(frequency, corner=150.0, gain=1.0):
    s = 1j * frequency / corner
    return gain / (s * s + math.sqrt(2) * s + 1)


def sweep(start=1.0, stop=10e3, per_decade=50):
    count = math.floor(per_decade * math.log10(stop / start) + 1e-9)
    return start * 10 ** (numpy.arange(count + 1) / per_decade)


def test_thd_of_a_known_third_harmonic():
    time, signal = record([(1, 0.1, 0.0), (3, 0.1 * 10 ** (-50 / 20), 0.7)])
    assert measure.thd_db(time, signal, 20.0, 0.05, 4) == pytest.approx(-50, abs=0.1)


def test_thd_adds_harmonics_in_power_and_stops_at_the_ninth():
    second, ninth = 10 ** (-50 / 20), 10 ** (-56 / 20)
    time, signal = record([(1, 1.0, 0.0), (2, second, 0.3), (9, ninth, 1.1), (10, 0.1, 0.0)])
    expected = 10 * math.log10(second**2 + ninth**2)
    assert measure.thd_db(time, signal, 20.0, 0.05, 4) == pytest.approx(expected, abs=0.1)


def test_spectrum_refuses_a_fraction_of_a_period_or_too_few():
    time, signal = record([(1, 0.1, 0.0)])
    for periods in (2.5, 3.0, 1):
        with pytest.raises(measure.MeasurementError):
            measure.thd_db(time, signal, 20.0, 0.05, periods)


def test_spectrum_refuses_a_record_that_is_too_short():
    time, signal = record([(1, 0.1, 0.0), (3, 0.001, 0.0)], periods=3)
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        measure.thd_db(time, signal, 20.0, 0.05, 3)
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        measure.thd_db(time, signal, 20.0, -0.01, 2)


def test_spectrum_refuses_a_coarse_or_broken_record():
    time = numpy.linspace(0, 0.25, 200)
    with pytest.raises(measure.MeasurementError, match="too coarse"):
        measure.thd_db(time, numpy.sin(2 * math.pi * 20 * time), 20.0, 0.05, 4)
    time, signal = record([(1, 0.1, 0.0)])
    signal[100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.thd_db(time, signal, 20.0, 0.05, 4)


def test_tone_amplitude_is_the_peak():
    time, signal = record([(1, 0.05, 0.2), (75, 0.0005, 0.9)])
    assert measure.tone_amplitude(time, signal, 20.0, 0.05, 4, 20.0) == pytest.approx(0.05, rel=1e-4)
    assert measure.tone_amplitude(time, signal, 20.0, 0.05, 4, 1500.0) == pytest.approx(0.0005, rel=1e-4)


def test_tone_ratio_has_its_sign():
    time, signal = record([(1, 0.05, 0.2), (75, 0.0005, 0.9)])
    assert measure.tone_ratio_db(time, signal, 20.0, 0.05, 4, 20.0, 1500.0) == pytest.approx(40, abs=0.05)
    assert measure.tone_ratio_db(time, signal, 20.0, 0.05, 4, 1500.0, 20.0) == pytest.approx(-40, abs=0.05)
    with pytest.raises(measure.MeasurementError, match="whole harmonic"):
        measure.tone_amplitude(time, signal, 20.0, 0.05, 4, 1510.0)


def test_f3db_of_a_butterworth_response():
    frequency = sweep()
    assert measure.f3db(frequency, butterworth(frequency)) == pytest.approx(150, abs=0.5)
    assert measure.f3db(frequency, butterworth(frequency, 140, gain=0.7)) == pytest.approx(140, abs=0.5)


def test_f3db_is_the_falling_edge_of_a_first_order_response():
    frequency = sweep()
    first_order = 1 / (1 + 1j * frequency / 100)
    assert measure.f3db(frequency, first_order) == pytest.approx(100, abs=0.5)
    with pytest.raises(measure.MeasurementError):
        measure.f3db(frequency, 1 - first_order)


def test_f3db_refuses_a_response_that_never_falls():
    frequency = sweep(stop=100)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.f3db(frequency, butterworth(frequency))


def test_gain_at_one_frequency():
    frequency = sweep()
    expected = 1 / math.sqrt(1 + (20 / 150) ** 4)
    assert measure.gain_at(frequency, butterworth(frequency), 20.0) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.gain_at(frequency, butterworth(frequency), 20e3)


def test_integrated_white_and_flicker_noise():
    frequency = sweep(stop=160)
    assert frequency[-1] > 150 and not numpy.any(numpy.isclose(frequency, 150))
    white = numpy.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, white, 1, 150) == pytest.approx(10e-9 * math.sqrt(149), rel=1e-9)
    flicker = numpy.sqrt(1e-12 / frequency)
    assert measure.integrated_noise(frequency, flicker, 1, 150) == pytest.approx(math.sqrt(1e-12 * math.log(150)), rel=1e-9)


def test_integrated_noise_refuses_a_sweep_short_of_the_band():
    frequency = sweep(stop=150)
    assert frequency[-1] < 150
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        measure.integrated_noise(frequency, numpy.full_like(frequency, 10e-9), 1, 150)
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise(frequency, numpy.zeros_like(frequency), 1, 100)


def test_reading_a_complex_sweep():
    columns = measure.read_wrdata(CASES / "rc_ac.txt")
    frequency = columns["frequency"]
    assert numpy.isrealobj(frequency)
    expected = 1 / (1 + 2j * math.pi * frequency * 1e3 * 1e-6)
    assert numpy.allclose(measure.column(columns, "v(c)"), expected, rtol=1e-6)
    assert numpy.allclose(columns["v(a)"], 1)


def test_reading_a_transient():
    columns = measure.read_wrdata(CASES / "rc_tran.txt")
    assert list(columns) == ["time", "v(a)"]
    assert numpy.allclose(columns["v(a)"], numpy.sin(2 * math.pi * 100 * columns["time"]), atol=1e-9)
    with pytest.raises(measure.MeasurementError, match="no vector"):
        measure.column(columns, "v(b)")


def test_reading_refuses_a_missing_or_damaged_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="not written"):
        measure.read_wrdata(tmp_path / "absent.txt")

    text = (CASES / "rc_tran.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:-8])
    with pytest.raises(measure.MeasurementError, match="middle of a line"):
        measure.read_wrdata(tmp_path / "cut.txt")

    damaged = {
        "short_row": text.replace("\n", "\n 1.0e-3\n", 1),
        "garbled": text.replace("e-04", "e-O4", 1),
        "headless": text.split("\n", 1)[1],
        "empty": "",
        "one_row": "\n".join(text.split("\n")[:2]) + "\n",
        "unordered": "\n".join(text.split("\n")[:1] + text.split("\n")[2:4] + text.split("\n")[1:2]) + "\n",
    }
    for name, content in damaged.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(measure.MeasurementError):
            measure.read_wrdata(path)


def two_pole_loop(frequency, dc_gain=200.0, first=2.0, second=4e3):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = sweep(0.1, 1e6, 40)
    # unity gain near 400 Hz, where the second pole adds atan(400/4000) of lag
    crossing = 200 * 2.0
    expected = 180 - 90 - math.degrees(math.atan(crossing / 4e3))
    assert measure.phase_margin(frequency, two_pole_loop(frequency)) == pytest.approx(expected, abs=0.5)


def test_phase_margin_falls_as_the_second_pole_comes_down():
    frequency = sweep(0.1, 1e6, 40)
    wide = measure.phase_margin(frequency, two_pole_loop(frequency, second=4e3))
    narrow = measure.phase_margin(frequency, two_pole_loop(frequency, second=400.0))
    assert narrow < 60 < wide


def test_phase_margin_refuses_positive_feedback_and_a_missing_crossing():
    frequency = sweep(0.1, 1e6, 40)
    with pytest.raises(measure.MeasurementError, match="not negative"):
        measure.phase_margin(frequency, -two_pole_loop(frequency))
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.phase_margin(frequency[:20], two_pole_loop(frequency[:20]))
    with pytest.raises(measure.MeasurementError, match="no loop"):
        measure.phase_margin(frequency, two_pole_loop(frequency, dc_gain=0.5))


def test_phase_margin_refuses_a_lead_at_the_crossing():
    frequency = sweep(0.1, 1e6, 40)
    lead = numpy.exp(1j * numpy.radians(150 * frequency / (frequency + 1)))
    with pytest.raises(measure.MeasurementError, match="outside -360 to 0"):
        measure.phase_margin(frequency, two_pole_loop(frequency) * lead)
    slight = numpy.exp(1j * numpy.radians(60 * frequency / (frequency + 1)))
    assert measure.phase_margin(frequency, two_pole_loop(frequency) * slight) == pytest.approx(180 - 90 - 5.7 + 60, abs=1)


def test_phase_margin_refuses_garbled_input():
    frequency = sweep(0.1, 1e6, 40)
    loop = two_pole_loop(frequency)
    loop[10] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, loop)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency[::-1], two_pole_loop(frequency))


def test_settle_time_of_an_exponential():
    time = numpy.linspace(0, 30e-3, 3001)
    signal = 0.5 - 0.4 * numpy.exp(-time / 1e-3)
    # 0.4 exp(-t/tau) = 0.01 at t = tau ln 40
    assert measure.settle_time(time, signal, 0.5, 0.01) == pytest.approx(1e-3 * math.log(40), rel=1e-3)


def test_settle_time_from_above_and_below_alike():
    time = numpy.linspace(0, 30e-3, 3001)
    rising = measure.settle_time(time, 0.5 - 0.4 * numpy.exp(-time / 1e-3), 0.5, 0.01)
    falling = measure.settle_time(time, 0.5 + 0.4 * numpy.exp(-time / 1e-3), 0.5, 0.01)
    assert rising == pytest.approx(falling, rel=1e-6)


def test_settle_time_of_a_start_that_ends_elsewhere_is_none():
    time = numpy.linspace(0, 30e-3, 3001)
    latched = 0.98 - 0.01 * numpy.exp(-time / 1e-3)
    assert measure.settle_time(time, latched, 0.5, 0.01) is None


def test_settle_time_takes_the_last_excursion():
    time = numpy.linspace(0, 30e-3, 3001)
    signal = numpy.full_like(time, 0.5)
    signal[(time > 12e-3) & (time < 13e-3)] = 0.6
    assert measure.settle_time(time, signal, 0.5, 0.01) == pytest.approx(13e-3, abs=2e-5)


def test_settle_time_refuses_garbled_input():
    time = numpy.linspace(0, 30e-3, 3001)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, numpy.full(10, 0.5), 0.5, 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, numpy.full_like(time, numpy.nan), 0.5, 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, numpy.full_like(time, 0.5), 0.5, 0)


def sides(offset, ripple, differential=0.05, frequency=20.0, periods=5, seed=3):
    """Two sides of a node in antiphase, whose common mode is 0.5 V + offset + ripple at twice frequency."""
    time, _ = record([(1, 0.0, 0.0)], frequency, periods, seed)
    wave = numpy.sin(2 * math.pi * frequency * time)
    common = 0.5 + offset + ripple * numpy.sin(2 * math.pi * 2 * frequency * time + 0.4)
    return time, common + differential * wave, common - differential * wave


def test_common_mode_ripple_and_distance_of_a_known_node():
    time, positive, negative = sides(-0.003, 0.002)
    ripple, distance = measure.common_mode(time, positive, negative, 0.5, 20.0, 0.05, 4)
    assert ripple == pytest.approx(0.002, rel=1e-3)
    assert distance == pytest.approx(0.005, rel=1e-3)


def test_common_mode_distance_has_no_sign_and_takes_the_larger_side():
    for offset, expected in ((-0.003, 0.005), (0.003, 0.005), (0.001, 0.003), (-0.001, 0.003)):
        time, positive, negative = sides(offset, 0.002)
        assert measure.common_mode(time, positive, negative, 0.5, 20.0, 0.05, 4)[1] == pytest.approx(expected, rel=1e-3)
    time, positive, negative = sides(0.0, 0.0)
    assert measure.common_mode(time, positive, negative, 0.5, 20.0, 0.05, 4) == (pytest.approx(0, abs=1e-9), pytest.approx(0, abs=1e-9))


def test_common_mode_looks_only_at_the_transformed_periods():
    time, positive, negative = sides(0.0, 0.001)
    positive[time < 0.04] += 0.2
    ripple, distance = measure.common_mode(time, positive, negative, 0.5, 20.0, 0.05, 4)
    assert distance == pytest.approx(0.001, rel=1e-3)


def test_common_mode_refuses_a_missing_or_broken_side():
    time, positive, negative = sides(0.0, 0.001)
    with pytest.raises(measure.MeasurementError):
        measure.common_mode(time, positive, negative[:-10], 0.5, 20.0, 0.05, 4)
    negative[200] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.common_mode(time, positive, negative, 0.5, 20.0, 0.05, 4)
    time, positive, negative = sides(0.0, 0.001, periods=3)
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        measure.common_mode(time, positive, negative, 0.5, 20.0, 0.05, 4)
    with pytest.raises(measure.MeasurementError):
        measure.common_mode(time, positive, negative, float("nan"), 20.0, 0.05, 2)
