from pathlib import Path

import numpy
import pytest

from benches import measure, powerup, spice

TIME = numpy.linspace(0, 20e-3, 4001)
SUPPLY = 1.0


def supply_current(level=0.3e-6, ripple=0.02e-6):
    """A start that rises to level within 1 ms and then carries a 1 kHz ripple, negative as the source sees it."""
    rise = 1 - numpy.exp(-TIME / 0.2e-3)
    return -(level * rise + ripple * numpy.sin(2 * numpy.pi * 1e3 * TIME))


def pins(trim3=0.0, trim2=0.0, trim1=0.0, trim0=0.0):
    """Each pin starts at 20 mV and settles exponentially to its level."""
    levels = {"trim3": trim3, "trim2": trim2, "trim1": trim1, "trim0": trim0}
    return {pin: level + (0.02 - level) * numpy.exp(-TIME / 1e-3) for pin, level in levels.items()}


def test_settled_current_and_code_zero():
    current, code, highest = powerup.figures(TIME, supply_current(), pins(), SUPPLY)
    assert current == pytest.approx(0.3e-6, rel=1e-3)
    assert code == 0
    assert highest == pytest.approx(0.0, abs=1e-9)


def test_bits_are_read_in_order_at_half_the_supply():
    _, code, highest = powerup.figures(TIME, supply_current(), pins(trim3=0.9, trim2=0.01, trim1=0.6, trim0=0.0), SUPPLY)
    assert code == 0b1010
    assert highest == pytest.approx(0.9)
    _, code, _ = powerup.figures(TIME, supply_current(), pins(trim3=0.49, trim2=0.51), SUPPLY)
    assert code == 0b0100


def test_the_highest_pin_is_found_wherever_it_is():
    _, _, first = powerup.figures(TIME, supply_current(), pins(trim3=0.03, trim0=0.01), SUPPLY)
    _, _, last = powerup.figures(TIME, supply_current(), pins(trim3=0.01, trim0=0.03), SUPPLY)
    assert first == pytest.approx(0.03)
    assert last == pytest.approx(0.03)


def test_a_current_into_the_supply_fails():
    with pytest.raises(measure.MeasurementError, match="not a positive current"):
        powerup.figures(TIME, -supply_current(), pins(), SUPPLY)


def test_a_current_still_moving_fails():
    stepped = supply_current() - 0.3e-6 * (TIME > 12e-3)
    with pytest.raises(measure.MeasurementError, match="moved"):
        powerup.figures(TIME, stepped, pins(), SUPPLY)


def test_a_missing_or_garbled_record_fails():
    found = pins()
    del found["trim1"]
    with pytest.raises(measure.MeasurementError, match="trim1"):
        powerup.figures(TIME, supply_current(), found, SUPPLY)
    garbled = supply_current()
    garbled[100] = numpy.nan
    with pytest.raises(measure.MeasurementError, match="nan"):
        powerup.figures(TIME, garbled, pins(), SUPPLY)
    with pytest.raises(measure.MeasurementError, match="shorter"):
        short = TIME < 8e-3
        powerup.figures(TIME[short], supply_current()[short], {pin: value[short] for pin, value in pins().items()}, SUPPLY)
    with pytest.raises(measure.MeasurementError, match="same length"):
        powerup.figures(TIME, supply_current()[:-1], pins(), SUPPLY)


def test_the_trim_pins_are_left_open():
    setup = spice.Setup("tt", "tt", 1.0, 27.0, 0.5, "", Path("header"), Path("netlist"), Path("."), Path("."))
    for pin in powerup.PINS:
        lines = [line.split() for line in powerup.circuit(setup).splitlines() if pin in line.split()]
        assert [words[0] for words in lines] == ["xfilter", f"cwire{pin}"]
        assert lines[1][2] == "0"
