import math

import numpy
import pytest

from benches import loop, measure


def sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return numpy.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def two_pole_loop(frequency, dc_gain=200.0, first=2.0, second=4e3):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_negative_feedback_keeps_its_margin():
    frequency = sweep(0.1, 1e6, 40)
    expected = 180 - 90 - math.degrees(math.atan(400 / 4e3))
    assert loop.margin(frequency, two_pole_loop(frequency)) == pytest.approx(expected, abs=0.5)


def test_positive_feedback_loses_180_degrees():
    frequency = sweep(0.1, 1e6, 40)
    expected = -90 - math.degrees(math.atan(400 / 4e3))
    assert loop.margin(frequency, -two_pole_loop(frequency)) == pytest.approx(expected, abs=0.5)


def test_a_dead_or_garbled_loop_fails():
    frequency = sweep(0.1, 1e6, 40)
    with pytest.raises(measure.MeasurementError, match="no loop"):
        loop.margin(frequency, two_pole_loop(frequency, dc_gain=1e-3))
    with pytest.raises(measure.MeasurementError, match="no loop"):
        loop.margin(frequency, -two_pole_loop(frequency, dc_gain=1e-3))
    garbled = two_pole_loop(frequency)
    garbled[0] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        loop.margin(frequency, garbled)


def test_margins_of_each_named_loop(tmp_path):
    frequency = sweep(0.1, 1e6, 40)
    good, bad = two_pole_loop(frequency), -two_pole_loop(frequency, second=400.0)
    names = ["frequency"]
    columns = [frequency]
    for label, gain in (("a", good), ("b", bad)):
        # outputs at -gain/2 each against a sense drive of 1 on each side
        for net, value in ((f"outp{label}", -gain), (f"outn{label}", -gain), (f"sensep{label}", numpy.ones_like(gain)),
                           (f"sensen{label}", numpy.ones_like(gain))):
            names += [f"v({net})", f"v({net})"]
            columns += [value.real, value.imag]
    path = tmp_path / "loops.txt"
    rows = numpy.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")

    loops = [(label, (f"outp{label}", f"outn{label}"), (f"sensep{label}", f"sensen{label}")) for label in ("b", "a")]
    found = dict(loop.margins(path, loops))
    assert found["a"] == pytest.approx(180 - 90 - math.degrees(math.atan(400 / 4e3)), abs=0.5)
    assert found["b"] < 0


def test_margins_refuse_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="not written"):
        loop.margins(tmp_path / "absent.txt", [("a", ("outpa", "outna"), ("sensepa", "sensena"))])


def test_report_prints_each_group_under_its_figure(tmp_path, monkeypatch, capsys):
    frequency = sweep(0.1, 1e6, 40)
    gains = {"a": two_pole_loop(frequency), "b": two_pole_loop(frequency, second=1e3)}
    names, columns = ["frequency"], [frequency]
    for label, gain in gains.items():
        for net, value in ((f"outp{label}", -gain), (f"outn{label}", -gain), (f"sensep{label}", numpy.ones_like(gain)),
                           (f"sensen{label}", numpy.ones_like(gain))):
            names += [f"v({net})", f"v({net})"]
            columns += [value.real, value.imag]
    rows = numpy.column_stack(columns)
    (tmp_path / "bench.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def group(label):
        return [(label, (f"outp{label}", f"outn{label}"), (f"sensep{label}", f"sensen{label}"))]

    loop.report("bench", group("a"), [("pm_open_deg", group("b"))])
    printed = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert [line.split(" = ")[0] for line in printed] == ["pm_deg", "pm_open_deg"]
    assert float(printed[0].split(" = ")[1]) == pytest.approx(180 - 90 - math.degrees(math.atan(400 / 4e3)), abs=0.5)
    assert float(printed[1].split(" = ")[1]) < float(printed[0].split(" = ")[1]) - 10

    with pytest.raises(SystemExit, match="no vector"):
        loop.report("bench", group("a"), [("pm_open_deg", group("c"))])
