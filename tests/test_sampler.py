import math

import numpy
import pytest

from benches import measure, sampler


def sequence(components, rate, count, frequency=20.0, offset=0.3):
    """count samples at rate of a sum of (harmonic, amplitude, phase) of frequency."""
    time = numpy.arange(count) / rate
    return offset + sum(amplitude * numpy.sin(2 * math.pi * harmonic * frequency * time + phase)
                        for harmonic, amplitude, phase in components)


def test_aliased_harmonics_are_read_where_they_land():
    # at 250 S/s the seventh harmonic, 140 Hz, aliases to 110 Hz
    third, seventh = 0.1 * 10 ** (-50 / 20), 0.1 * 10 ** (-60 / 20)
    samples = sequence([(1, 0.1, 0.4), (3, third, 1.2), (7, seventh, -0.5)], 250.0, 25)
    amplitudes = measure.sampled_harmonics(samples, 250.0, 20.0)
    assert amplitudes[1] == pytest.approx(0.1, rel=1e-9)
    assert amplitudes[3] == pytest.approx(third, rel=1e-9)
    assert amplitudes[7] == pytest.approx(seventh, rel=1e-9)
    assert amplitudes[2] == pytest.approx(0, abs=1e-12)
    expected = 10 * math.log10(10 ** -5 + 10 ** -6)
    assert measure.sampled_thd_db(samples, 250.0, 20.0) == pytest.approx(expected, abs=1e-6)


def test_each_rate_of_the_bench_gives_each_harmonic_a_bin_of_its_own():
    assert measure.sampled_bins(25, 250.0, 20.0, range(2, 10)) == {1: 2, 2: 4, 3: 6, 4: 8, 5: 10, 6: 12, 7: 11, 8: 9, 9: 7}
    assert measure.sampled_bins(50, 1000.0, 20.0, range(2, 10)) == {k: k for k in range(1, 10)}
    for rate, periods in sampler.PERIODS.items():
        measure.sampled_bins(round(periods * rate / sampler.FREQUENCY), rate, sampler.FREQUENCY, sampler.HARMONICS)


def test_records_without_whole_periods_or_with_shared_bins_fail():
    for count, rate in ((12, 250.0), (13, 250.0), (24, 250.0)):
        with pytest.raises(measure.MeasurementError, match="whole number"):
            measure.sampled_bins(count, rate, 20.0, range(2, 10))
    with pytest.raises(measure.MeasurementError, match="share a bin"):
        measure.sampled_bins(25, 500.0, 20.0, range(2, 14))
    with pytest.raises(measure.MeasurementError, match="half"):
        measure.sampled_bins(10, 200.0, 20.0, range(2, 10))
    with pytest.raises(measure.MeasurementError, match="too short"):
        measure.sampled_bins(2, 40.0, 20.0, range(2, 3))


def test_garbled_samples_fail():
    samples = sequence([(1, 0.1, 0.0)], 1000.0, 50)
    broken = samples.copy()
    broken[7] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.sampled_harmonics(broken, 1000.0, 20.0)
    with pytest.raises(measure.MeasurementError):
        measure.sampled_harmonics(samples.reshape(5, 10), 1000.0, 20.0)
    with pytest.raises(measure.MeasurementError):
        measure.sampled_harmonics([], 1000.0, 20.0)
    with pytest.raises(measure.MeasurementError, match="no tone"):
        measure.sampled_thd_db(numpy.full(50, 0.5), 1000.0, 20.0)


def test_values_are_read_between_uneven_points():
    time = numpy.array([0.0, 1e-6, 3e-6, 3.5e-6, 10e-6])
    signal = 0.5 - 2e3 * time
    values = measure.values_at(time, signal, [0.5e-6, 3.2e-6, 10e-6])
    assert values == pytest.approx(0.5 - 2e3 * numpy.array([0.5e-6, 3.2e-6, 10e-6]), abs=1e-12)


def test_instants_outside_the_record_or_out_of_order_fail():
    time = numpy.linspace(0, 1e-3, 101)
    signal = numpy.sin(time)
    with pytest.raises(measure.MeasurementError, match="does not hold"):
        measure.values_at(time, signal, [0.5e-3, 1.01e-3])
    with pytest.raises(measure.MeasurementError, match="rise"):
        measure.values_at(time, signal, [0.6e-3, 0.5e-3])
    broken = signal.copy()
    broken[3] = numpy.inf
    with pytest.raises(measure.MeasurementError):
        measure.values_at(time, broken, [0.5e-3])
    with pytest.raises(measure.MeasurementError):
        measure.values_at(time, signal[:-1], [0.5e-3])


def test_the_lowest_common_mode_is_found_in_either_order():
    time = numpy.linspace(0, 10e-3, 1001)
    early = 0.5 - 0.2 * (numpy.abs(time - 3e-3) < 5e-6)
    late = 0.5 - 0.1 * (numpy.abs(time - 7e-3) < 5e-6)
    for positive, negative in ((early, late), (late, early)):
        lowest, when = measure.lowest_common_mode(time, positive, negative, 1e-3)
        assert lowest == pytest.approx(0.4) and when == pytest.approx(3e-3)

    # a dip before the start does not count
    lowest, when = measure.lowest_common_mode(time, early, late, 5e-3)
    assert lowest == pytest.approx(0.45) and when == pytest.approx(7e-3)
    with pytest.raises(measure.MeasurementError):
        measure.lowest_common_mode(time, early, late, 11e-3)
    with pytest.raises(measure.MeasurementError):
        measure.lowest_common_mode(time, early[:-1], late, 1e-3)


def test_acquisition_ends_span_whole_periods_after_settling():
    for rate, periods in sampler.PERIODS.items():
        ends, stop = sampler.instants(rate)
        assert len(ends) == round(periods * rate / sampler.FREQUENCY)
        assert numpy.diff(ends) == pytest.approx(1 / rate)
        assert sampler.SETTLING <= ends[0] - sampler.ACQUISITION < sampler.SETTLING + 1 / rate
        assert stop > ends[-1]


def converter_record(rate, gain=0.9, third=1e-3, dip=0.15):
    """A record as a run would write it: the source, a held voltage that follows it at gain with a third
    harmonic from the acquisition on, and node y with one common-mode dip after settling."""
    ends, stop = sampler.instants(rate)
    time = numpy.unique(numpy.concatenate([numpy.linspace(0, stop, 20001), ends - 0.5e-6, ends + 0.5e-6]))
    phase = 2 * math.pi * sampler.FREQUENCY * time
    source = 0.1 * numpy.sin(phase)
    held = gain * source + third * numpy.sin(3 * phase)
    common = 0.5 - dip * (numpy.abs(time - ends[3]) < 2e-6)
    traces = {"sourcep": 0.5 + source / 2, "sourcen": 0.5 - source / 2, "heldp": 0.5 + held / 2, "heldn": 0.5 - held / 2,
              "outp": common + held / 2, "outn": common - held / 2}
    return time, traces, ends


def test_the_held_sequence_gives_gain_thd_and_lowest_common_mode():
    for rate in sampler.PERIODS:
        time, traces, ends = converter_record(rate)
        found = sampler.figures(time, traces, ends, rate)
        assert found.gain == pytest.approx(20 * math.log10(0.9), abs=1e-4)
        assert found.thd == pytest.approx(20 * math.log10(1e-3 / 0.09), abs=1e-3)
        assert found.swing == pytest.approx(0.18, rel=1e-4)
        assert found.lowest_cm == pytest.approx(0.35, abs=1e-3)

    # a held voltage above the source gives a gain above 0 dB
    time, traces, ends = converter_record(250.0, gain=1.1)
    assert sampler.figures(time, traces, ends, 250.0).gain == pytest.approx(20 * math.log10(1.1), abs=1e-4)


def test_a_record_that_stops_early_or_lacks_a_node_fails():
    time, traces, ends = converter_record(500.0)
    kept = time < ends[-1] - 1e-4
    with pytest.raises(measure.MeasurementError, match="does not hold"):
        sampler.figures(time[kept], {node: trace[kept] for node, trace in traces.items()}, ends, 500.0)
    del traces["heldn"]
    with pytest.raises(measure.MeasurementError, match="heldn"):
        sampler.figures(time, traces, ends, 500.0)


def test_only_the_resetting_kinds_return_their_plates():
    for kind in sampler.KINDS:
        lines = "\n".join(sampler.converter(kind, 500.0, 1.0))
        assert lines.count("xacquire_") == 4 and lines.count("chold") == 2
        if kind.target is None:
            assert "reset" not in lines
        else:
            assert f"xreset_np heldp reset {kind.target} 0 sg13_lv_nmos" in lines
            assert ("reset_bar" in lines) == (kind.target != "0")
            assert ("xreset_pp" in lines) == (kind.target != "0")
