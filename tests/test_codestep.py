import math

import numpy
import pytest

from benches import codestep, measure, spice

STEP = 1e-3
TIME = numpy.concatenate((numpy.linspace(0, STEP, 101), STEP + numpy.arange(1, 3001) * 1e-6))
LEVEL = 0.5


def decay(size, tau, start=STEP, time=TIME):
    """A departure of size at start that decays with time constant tau, nothing before start."""
    later = time > start
    result = numpy.zeros_like(time)
    result[later] = size * numpy.exp(-(time[later] - start) / tau)
    return result


def traces(x=0.0, y=0.0, vcm=None, plate=None):
    """A record of every node of the bench at rest, plus the departures given. x and y are added to the positive
    side and taken from the negative one, vcm and plate to every side."""
    found = {node: numpy.full_like(TIME, LEVEL) for node in (*codestep.NODES, *codestep.PLATES)}
    found["vcm"] = found["vcm"] + (decay(0.1, 50e-6) if vcm is None else vcm)
    for positive, negative, common in (("xfilter.xp", "xfilter.xn", -0.03), ("outp", "outn", -0.02)):
        found[positive] = found[positive] + decay(common, 80e-6)
        found[negative] = found[negative] + decay(common, 80e-6)
    found["xfilter.xp"] = found["xfilter.xp"] + x
    found["xfilter.xn"] = found["xfilter.xn"] - x
    found["outp"] = found["outp"] + y
    found["outn"] = found["outn"] - y
    if plate is not None:
        found[codestep.PLATES[5]] = found[codestep.PLATES[5]] + plate
    return found


def test_an_exponential_settles_at_its_time_constant():
    found = codestep.departure(TIME, LEVEL + decay(0.1, 50e-6), STEP, codestep.REST)
    assert found.before == pytest.approx(LEVEL, abs=1e-12)
    assert found.peak == pytest.approx(0.1, rel=0.03)
    assert found.settled[0] == pytest.approx(50e-6 * math.log(100), rel=1e-3)
    assert found.settled[1] == pytest.approx(50e-6 * math.log(10), rel=1e-3)


def test_a_dip_keeps_its_sign_and_a_small_one_stays_within_its_band():
    found = codestep.departure(TIME, LEVEL + decay(-0.005, 20e-6), STEP, codestep.REST)
    assert found.peak == pytest.approx(-0.005, rel=0.06)
    assert found.settled[0] == pytest.approx(20e-6 * math.log(5), rel=1e-3)
    assert found.settled[1] == 0


def test_the_largest_departure_and_the_last_exit_win_in_either_order():
    small, large = decay(0.005, 40e-6), decay(-0.008, 40e-6, STEP + 500e-6)
    found = codestep.departure(TIME, LEVEL + small + large, STEP, codestep.REST)
    assert found.peak == pytest.approx(-0.008, rel=0.03)
    assert found.settled[0] == pytest.approx(500e-6 + 40e-6 * math.log(8), rel=1e-3)

    large, small = decay(-0.008, 40e-6), decay(0.005, 40e-6, STEP + 500e-6)
    found = codestep.departure(TIME, LEVEL + small + large, STEP, codestep.REST)
    assert found.peak == pytest.approx(-0.008, rel=0.03)
    assert found.settled[0] == pytest.approx(500e-6 + 40e-6 * math.log(5), rel=1e-3)


def test_a_node_that_moves_before_the_step_fails():
    early = decay(0.1, 50e-6, 0.6e-3)
    with pytest.raises(measure.MeasurementError, match="at rest"):
        codestep.departure(TIME, LEVEL + early, STEP, codestep.REST)
    ramp = LEVEL + 0.5e-3 * TIME / STEP
    with pytest.raises(measure.MeasurementError, match="at rest"):
        codestep.departure(TIME, ramp, STEP, codestep.REST)


def test_a_node_that_settles_late_or_never_fails():
    with pytest.raises(measure.MeasurementError, match="past half"):
        codestep.departure(TIME, LEVEL + decay(0.1, 400e-6), STEP, codestep.REST)
    with pytest.raises(measure.MeasurementError, match="still more than"):
        codestep.departure(TIME, LEVEL + 0.002 * (TIME > STEP), STEP, codestep.REST)


def test_a_glitch_is_read_over_its_span_and_the_wander_before_it():
    wander = 2e-6 * numpy.sin(2 * math.pi * TIME / 1e-3)
    glitch = decay(-4e-6, 30e-6) + decay(20e-6, 30e-6, STEP + 0.8e-3)
    found = codestep.departure(TIME, wander + glitch, STEP, codestep.DIFFERENTIAL_REST, (), 0.5e-3)
    assert found.peak == pytest.approx(-4e-6, rel=0.05)
    assert found.moved == pytest.approx(2e-6, rel=0.01)
    assert found.settled == ()
    with pytest.raises(measure.MeasurementError, match="at rest"):
        codestep.departure(TIME, 6 * wander + glitch, STEP, codestep.DIFFERENTIAL_REST, (), 0.5e-3)
    with pytest.raises(measure.MeasurementError, match="before the"):
        codestep.departure(TIME, wander + glitch, STEP, codestep.DIFFERENTIAL_REST, (), 4e-3)


def test_a_missing_or_garbled_record_fails():
    signal = LEVEL + decay(0.1, 50e-6)
    broken = signal.copy()
    broken[200] = numpy.nan
    with pytest.raises(measure.MeasurementError, match="nan"):
        codestep.departure(TIME, broken, STEP, codestep.REST)
    with pytest.raises(measure.MeasurementError, match="same length"):
        codestep.departure(TIME, signal[:-1], STEP, codestep.REST)
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        codestep.departure(TIME[::-1], signal, STEP, codestep.REST)
    with pytest.raises(measure.MeasurementError, match="does not hold the step"):
        codestep.departure(TIME, signal, 5e-3, codestep.REST)
    found = traces()
    del found["outn"]
    with pytest.raises(measure.MeasurementError, match="outn"):
        codestep.figures(TIME, found, STEP)


def test_common_modes_and_differences_come_from_the_right_nodes():
    found = codestep.figures(TIME, traces(x=decay(4e-6, 30e-6), y=decay(-9e-6, 30e-6)), STEP)
    assert found["vcm"].peak == pytest.approx(0.1, rel=0.03)
    assert found["x_cm"].peak == pytest.approx(-0.03, rel=0.03)
    assert found["y_cm"].peak == pytest.approx(-0.02, rel=0.03)
    assert found["x_cm"].settled[0] == pytest.approx(80e-6 * math.log(30), rel=1e-3)
    assert found["x_diff"].peak == pytest.approx(8e-6, rel=0.05)
    assert found["y_diff"].peak == pytest.approx(-18e-6, rel=0.05)
    assert found["x_diff"].settled == ()
    assert found["x_diff"].moved == pytest.approx(0, abs=1e-12)


def test_a_plate_off_its_rest_fails():
    with pytest.raises(measure.MeasurementError, match=codestep.PLATES[5]):
        codestep.figures(TIME, traces(plate=1e-3 * TIME / STEP), STEP)


def test_the_inverters_drive_the_complement_of_each_code():
    lines = codestep.drivers(7, 8, 1.1, STEP, "cells.spice")
    sources = {line.split()[0]: line for line in lines if line.startswith("vdrive")}
    for bit, before, after in ((3, 1.1, 0), (2, 0, 1.1), (1, 0, 1.1), (0, 0, 1.1)):
        values = [float(word) for word in sources[f"vdrive{bit}"].split("pwl(")[1].rstrip(")").split()]
        assert values[1::2] == [before, before, after]
        assert values[2] == pytest.approx(STEP) and values[4] == pytest.approx(STEP + codestep.EDGE)
    for bit, pin in zip((3, 2, 1, 0), ("trim3", "trim2", "trim1", "trim0")):
        assert f"xdriver{bit} {pin} drive{bit} vdd 0 sg13g2_inv_1" in lines
        assert any(line.split()[:3] == [f"cwire{pin}", pin, "0"] for line in lines)


def test_the_trim_pins_are_left_to_the_drivers():
    driven = spice.circuit(0.5, 7, 1.0, 27.0, pins=False)
    assert not [line for line in driven.splitlines() if line.startswith("rtrim")]
    assert len([line for line in spice.circuit(0.5, 7, 1.0, 27.0).splitlines() if line.startswith("rtrim")]) == 4
