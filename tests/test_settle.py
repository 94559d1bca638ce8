import numpy
import pytest

from benches import measure, settle

VCM = 0.5
TIME = numpy.linspace(0, 30e-3, 3001)


def records(latched=(), common=VCM, tau=1e-3):
    """Every start decays from its rail to a state 2 mV either side of common, with time constant tau."""
    found = {}
    for name, *_ in settle.STARTS:
        traces = {}
        for node, sign in (("xp", 1), ("xn", -1), ("outp", 1), ("outn", -1)):
            end = common + sign * 0.002
            begin = 1.0 if name.startswith("high") else 0.0
            if name in latched:
                trace = numpy.full_like(TIME, begin)
            elif name.startswith("op"):
                trace = numpy.full_like(TIME, end)
            else:
                trace = end + (begin - end) * numpy.exp(-TIME / tau)
            traces[node] = trace
        found[name] = (TIME, traces)
    return found


def by_name(found):
    return {name: (settled, common) for name, settled, common in found}


def test_a_clean_start_settles_in_the_time_constant():
    length, found = settle.figures(records(), VCM)
    assert length == pytest.approx(30e-3)
    starts = by_name(found)
    assert starts["high15"][0] == pytest.approx(1e-3 * numpy.log(0.498 / 0.01), rel=0.01)
    assert starts["low0"][0] == pytest.approx(1e-3 * numpy.log(0.502 / 0.01), rel=0.01)
    for name in ("ramp0", "high0", "low15"):
        assert starts[name][1] == pytest.approx(0, abs=1e-9)


def test_a_start_latched_at_the_rail_never_settles():
    starts = by_name(settle.figures(records(latched=("high15",)), VCM)[1])
    assert starts["high15"][0] is None
    assert starts["high15"][1] == pytest.approx(0.5)
    assert starts["high0"][0] is not None


def test_a_filter_that_settles_away_from_the_reference_shows_its_error():
    # Every start reaches the same wrong state, so settling alone would pass it.
    for name, settled, common in settle.figures(records(common=0.4), VCM)[1]:
        assert common == pytest.approx(0.1, rel=1e-6)
        if not name.startswith("op"):
            assert settled is not None


def test_the_error_has_no_sign_to_hide_behind():
    low = settle.figures(records(common=0.45), VCM)[1]
    high = settle.figures(records(common=0.55), VCM)[1]
    assert [common for *_, common in low] == pytest.approx([common for *_, common in high])
    assert low[0][2] == pytest.approx(0.05, rel=1e-6)


def test_a_missing_start_node_or_length_fails():
    found = records()
    del found["low15"]
    with pytest.raises(measure.MeasurementError, match="low15"):
        settle.figures(found, VCM)

    found = records()
    del found["ramp0"][1]["outn"]
    with pytest.raises(measure.MeasurementError, match="outn"):
        settle.figures(found, VCM)

    found = records()
    found["high0"] = (TIME[:1500], {node: trace[:1500] for node, trace in found["high0"][1].items()})
    with pytest.raises(measure.MeasurementError, match="different times"):
        settle.figures(found, VCM)
